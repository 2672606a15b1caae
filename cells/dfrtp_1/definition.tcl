# cells/dfrtp_1/definition.tcl -- what zuloom__dfrtp_1 is, for every stage
# (read as data by zu/cell.tcl; the format is described there and in the
# README).  Pins in the order of the reference schematic's .subckt line.
summary {D flip-flop with asynchronous active-low reset: Q takes D on CLK's rising edge; the tile's output register}
kind flipflop
pins {
    CLK     {direction input  use clock}
    D       {direction input  use signal}
    RESET_B {direction input  use signal}
    Q       {direction output use signal}
}
roles {D D CLK CLK RB RESET_B Q Q}
peer {cell sky130_fd_sc_hd__dfrtp_1 pins {CLK CLK D D RESET_B RESET_B Q Q}}
stores {yes {the bit sits on the slave loop S -> Q -> S while CLK is low, and on the master loop M -> MB -> M while CLK is high}}
figures {
    sites       {max 18}
    CLK_cap_rise {max peer measure {cap CLK rise}}
    CLK_cap_fall {max peer measure {cap CLK fall}}
    CLK->Q_rise {max peer measure {delay Q CLK rising_edge cell_rise}}
    CLK->Q_fall {max peer measure {delay Q CLK rising_edge cell_fall}}
    CLK_cycle_held {max peer measure {energy cycle_held}}
}
benches {
    vectors       dfrtp_1.vectors
    function_swap {D CLK}
    contact       {CLK D RESET_B Q}
    independent   {entries indep_dfrtp_1.sp constraints indep_dfrtp_1_constraints.sp leakage indep_dfrtp_1_leakage.sp}
}
