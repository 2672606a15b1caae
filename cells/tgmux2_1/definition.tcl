# cells/tgmux2_1/definition.tcl -- what zuloom__tgmux2_1 is, for every stage
# (read as data by zu/cell.tcl; the format is described there and in the
# README).  Pins in the order of the reference schematic's .subckt line.
summary {transmission-gate 2:1 mux with its own select inverter: the fabric's LUT tree and connection boxes}
kind combinational
pins {
    A0 {direction input  use signal}
    A1 {direction input  use signal}
    S  {direction input  use signal}
    X  {direction output use signal function {(A0&!S) | (A1&S)}}
}
peer {cell sky130_fd_sc_hd__mux2_1 pins {A0 A0 A1 A1 S S X X}}
stores {no {a mux holds no state: X is a function of A0, A1 and S}}
figures {
    sites    {max 7}
    A0->X_rise {max peer measure {delay X A0 combinational cell_rise}}
    A0->X_fall {max peer measure {delay X A0 combinational cell_fall}}
    S->X_rise  {max peer measure {delay X S combinational cell_rise}}
    S->X_fall  {max peer measure {delay X S combinational cell_fall}}
    S_cap    {max peer measure {cap S}}
}
benches {
    vectors       tgmux2_1.vectors
    function_swap {A0 A1}
    cut_inverter  S
    contact       {A0 A1 S X}
    independent   {entries indep_tgmux2_1.sp leakage indep_tgmux2_1_leakage.sp}
}
