# zu/block/report.tcl -- the gates that decide `make macro` and the text of
# its short report, reports/block_<design>.txt, written from the sign-off
# summary.

# ---------------------------------------------------------------- report

# The gates that decide `make macro`: the flow corner's timing and the
# layout checks.  The other corners' timing is reported, not gated.
proc zu::block_gates {d} {
    return [list rc sdc sta_[dict get $d corner] drc_magic drc_klayout lvs merge]
}

proc zu::block_report_text {d sum} {
    set c [dict get $d corner]
    set t "Block [dict get $d name]: [dict get $d rows] [dict get $d cell] (make macro; zu/block/)\n"
    foreach corner [dict keys $zu::spec::corners] {
        set s [dict get $sum sta_$corner]
        set tag [expr {$corner eq $c ? "gate" : "reported"}]
        if {![dict get $s ran]} { append t "timing $corner ($tag): not run: [join [dict get $s faults] {; }]\n"; continue }
        append t [format "timing %s (%s): setup worst %s ns at %s; latch closing-edge margin %s ns (%s), borrow up to %s ns; hold worst %s ns; unconstrained %d, check_setup %d, violators %d; %s\n" \
            $corner $tag [lindex [dict get $s worst_other] 1] [lindex [dict get $s worst_other] 0] \
            [dict get $s latch_margin] [dict get $s latch_worst] [dict get $s latch_borrow] [dict get $s wns_min] \
            [dict get $s unconstrained] [dict get $s check_setup] [dict get $s violators] \
            [expr {[dict get $s pass] ? "met" : "NOT MET"}]]
    }
    append t [format "rc: total C %s pF\n" [join [lmap {k v} [dict get $sum rc caps] {format "%s %.4f" $k $v}] {, }]]
    append t "drc magic drc(full), flat: [dict get $sum drc_magic count] errors\n"
    append t "drc klayout sky130A_mr.drc (feol beol offgrid): [dict get $sum drc_klayout count] items, [dict get $sum drc_klayout categories] categories\n"
    append t "lvs netgen: [dict get $sum lvs final]\n"
    foreach g [zu::block_gates $d] {
        foreach f [dict get $sum $g faults] { append t "FAULT $g: $f\n" }
    }
    return $t
}
