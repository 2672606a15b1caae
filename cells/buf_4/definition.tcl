# cells/buf_4/definition.tcl -- what zuloom__buf_4 is, for every stage (read
# as data by zu/cell.tcl; the format is described there and in the README).
# Pins in the order of the reference schematic's .subckt line.
summary {buffer, drive 4: the fabric's bit-line and reset-net driver}
kind combinational
pins {
    A {direction input  use signal}
    X {direction output use signal function A}
}
peer {cell sky130_fd_sc_hd__buf_4 pins {A A X X}}
stores {no {a buffer holds no state: its output is a function of A alone, so there is nothing to retain in run mode}}
figures {
    sites  {max 6}
    A->X_rise {max peer measure {delay X A combinational cell_rise}}
    A->X_fall {max peer measure {delay X A combinational cell_fall}}
    A_cap  {max peer measure {cap A}}
}
benches {
    vectors       buf_4.vectors
    function_swap {A X}
    contact       {A X}
    independent   {entries indep_buf_4.sp leakage indep_buf_4_leakage.sp}
}
