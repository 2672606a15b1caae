# PRE_PDN_TCL / PRE_CTS_TCL of the configuration slice: lift dont_touch from
# every instance that has it, remembering which, so that the POST hook
# (restore_dont_touch.tcl, same OpenROAD process) sets it back.  PDN's
# global_connect skips dont_touch instances (they would get no power), and
# CTS must rewire the CLK pins of the hand-placed clock gates.
set ::zu_lifted {}
foreach zu_inst [[ord::get_db_block] getInsts] {
    if {[$zu_inst isDoNotTouch]} {
        lappend ::zu_lifted $zu_inst
        $zu_inst setDoNotTouch 0
    }
}
puts "zu: lifted dont_touch from [llength $::zu_lifted] instances"
