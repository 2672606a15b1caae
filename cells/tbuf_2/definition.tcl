# cells/tbuf_2/definition.tcl -- what zuloom__tbuf_2 is, for every stage
# (read as data by zu/cell.tcl; the format is described there and in the
# README).  Pins in the order of the reference schematic's .subckt line.
summary {configuration-enabled tri-state driver, drive 2: the switch box's track driver}
kind tristate
pins {
    A  {direction input  use signal}
    EN {direction input  use signal}
    Z  {direction output use signal function A three_state !EN}
}
peer {cell sky130_fd_sc_hd__ebufn_2 pins {A A EN !TE_B Z Z}}
stores {no {a driver holds no state: Z follows A while EN is high and floats while it is low}}
figures {
    sites    {max 7}
    A->Z_rise {max peer measure {delay Z A combinational cell_rise}}
    A->Z_fall {max peer measure {delay Z A combinational cell_fall}}
}
benches {
    vectors       tbuf_2.vectors
    function_swap {A EN}
    contact       {A EN Z}
    independent   {entries indep_tbuf_2.sp leakage indep_tbuf_2_leakage.sp}
}
