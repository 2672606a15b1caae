# zu/block/report.tcl -- the gates that decide `make macro` and the text of
# its short report, reports/block_<design>.txt, written from the sign-off
# summary.

# ---------------------------------------------------------------- report

# The gates that decide `make macro`: the flow corner's timing and the
# layout checks.  The other corners' timing is reported, not gated.
proc zu::block_gates {d} {
    return [list rc sdc sta_[dict get $d corner] drc_magic drc_klayout lvs merge clock_walk clock_budget runmode]
}

proc zu::block_report_text {d sum} {
    set c [dict get $d corner]
    set t "Block [dict get $d name]: [dict get $d columns] columns of [dict get $d rows_per_column] [dict get $d cell], each column's word lines from its own [dict get $d gate] (make macro; zu/block/)\n"
    set ours {}; set kit {}
    foreach {cell n} [dict get $sum cells] {
        if {[string match zuloom__* $cell]} { lappend ours "$n $cell" } elseif {![string match *__fill_* $cell] && ![string match *__tap* $cell]} { lappend kit "$n $cell" }
    }
    append t "cells: [join $ours {, }]; kit: [join $kit {, }]\n"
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
    append t "clock walk (Magic extraction of the merged GDS): [dict get $sum clock_walk text]\n"
    set b [dict get $sum clock_budget]
    append t [format "clock-pin budget: ungated clock %.2f fF (Liberty pins %.2f + extracted wire %.2f), budget %s fF\n" \
        [dict get $b total_ff] [dict get $b pins_ff] [dict get $b wire_ff] [dict get $b budget_ff]]
    append t [zu::block_runmode_text [dict get $sum runmode]]
    foreach g [zu::block_gates $d] {
        foreach f [dict get $sum $g faults] { append t "FAULT $g: $f\n" }
    }
    return $t
}

# The runmode-100 lines of the report: retention, then the clock's energy
# per cycle of each column (fJ).
proc zu::block_runmode_text {rm} {
    set worst 0.0; set who ""
    foreach n [dict get $rm nodes] {
        lassign $n name level mn mx
        set v [zu::spec::corner [dict get $rm corner] vdd]
        set rail [expr {$level ? $v : 0.0}]
        set w [expr {100.0 * max(abs($mn - $rail), abs($mx - $rail)) / $v}]
        if {$w > $worst} { set worst $w; set who $name }
    }
    set n [expr {[dict get $rm cycles] + $zu::blockrun::skip}]
    set t [format "runmode-100 (%s, column %d, %d clock cycles, GATE low, bit lines toggling): every storage node %s, worst %.2f %% of VDD from its rail (%s; limit %.1f %%)\n" \
        [dict get $rm corner] [dict get $rm column] $n [expr {[dict get $rm verdict] eq "held" ? "held" : "NOT held"}] $worst $who \
        [expr {100.0 * [dict get $zu::spec::limits runmode_rail_frac]}]]
    set rows [dict get $rm rows]
    append t [format "runmode-100 clock energy per cycle (last %d cycles; wire from extraction: clock gate CLK %.2f fF, word lines %.2f fF): %s %.2f fJ (clock source %.2f + supply %.2f); %d x %s %.2f fJ (clock source %.2f + supply %.2f)\n" \
        [dict get $rm cycles] [expr {[dict get $rm wire clk] * 1e15}] [expr {[dict get $rm wire wl] * 1e15}] \
        "zuloom column (clkgate_1 + $rows cfglat_1)" [expr {[dict get $rm ours total] * 1e15}] [expr {[dict get $rm ours src] * 1e15}] [expr {[dict get $rm ours supply] * 1e15}] \
        $rows [zu::blockrun::spec kit_cell] [expr {[dict get $rm kit total] * 1e15}] [expr {[dict get $rm kit src] * 1e15}] [expr {[dict get $rm kit supply] * 1e15}]]
    return $t
}
