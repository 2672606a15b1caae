# POST_PDN_TCL / POST_CTS_TCL of the configuration slice: set dont_touch
# again on the instances lift_dont_touch.tcl freed in this process.
if {![info exists ::zu_lifted]} { error "zu: restore_dont_touch.tcl ran without lift_dont_touch.tcl" }
foreach zu_inst $::zu_lifted { $zu_inst setDoNotTouch 1 }
puts "zu: restored dont_touch on [llength $::zu_lifted] instances"
