# cells/cfglat_1/definition.tcl -- what zuloom__cfglat_1 is, for every stage
# (read as data by zu/cell.tcl; the format is described there and in the
# README).  Pins in the order of the reference schematic's .subckt line.
summary {configuration latch: written through a word line, asynchronous active-low clear, no clock in run mode}
kind latch
pins {
    D       {direction input  use signal}
    RESET_B {direction input  use signal}
    WL      {direction input  use signal}
    Q       {direction output use signal}
}
roles {D D EN WL RB RESET_B Q Q}
peer {cell sky130_fd_sc_hd__dlrtp_1 pins {D D WL GATE RESET_B RESET_B Q Q}}
stores {yes {the bit sits on the loop A -> XB -> Q -> A while WL is low}}
figures {
    sites {max 6}
}
benches {
    vectors       cfglat_1.vectors
    function_swap {D WL}
    contact       {D WL RESET_B Q}
    independent   {
        table        indep_wl_q_table.sp
        entries      indep_entries.sp
        constraints  indep_constraints.sp
        leakage      indep_leakage.sp
        write_energy indep_write_energy.sp
        enable_cap   energy_wl_cap.sp
    }
}
