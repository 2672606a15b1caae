# cells/clkgate_1/definition.tcl -- what zuloom__clkgate_1 is, for every stage
# (read as data by zu/cell.tcl; the format is described there and in the
# README).  Pins in the order of the reference schematic's .subckt line.
summary {latch-based clock gate: one per configuration column, so that the configuration clock stops at its CLK pin in run mode}
kind clockgate
pins {
    CLK  {direction input  use clock}
    GATE {direction input  use signal}
    GCLK {direction output use clock}
}
roles {CLK CLK GATE GATE GCLK GCLK}
peer {cell sky130_fd_sc_hd__dlclkp_1 pins {CLK CLK GATE GATE GCLK GCLK}}
stores {yes {GATE is held on the latch node while CLK is high}}
figures {
    sites       {max 10}
    CLK->GCLK_rise {max peer measure {delay GCLK CLK combinational cell_rise}}
    CLK->GCLK_fall {max peer measure {delay GCLK CLK combinational cell_fall}}
    CLK_cap     {max peer measure {cap CLK}}
    CLK_cycle_closed {max peer measure {energy cycle_closed}}
}
benches {
    vectors       clkgate_1.vectors
    function_swap {CLK GATE}
    contact       {CLK GATE GCLK}
    independent   {entries indep_clkgate_1.sp constraints indep_clkgate_1_constraints.sp leakage indep_clkgate_1_leakage.sp}
}
