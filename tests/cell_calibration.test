# Gate: the characterizer calibrated to the kit at every corner.  Each kit
# peer, characterized in the same run as our cells (build/char/<corner>/
# results.tcl, rebuilt by `make test`), is compared with the kit's own
# Liberty of that corner: the median |error| of every peer's delays and
# transitions together must be at most calibration_max_pct (spec.tcl limits)
# at every corner; the goal calibration_goal_pct is a figure (a miss stands
# in reports/unmet.txt).  Leakage is left out (KIT-NOTES, "Corners: which
# models the kit's Liberty follows": the models cannot reach the kit's
# hot-corner leakage; the report shows ours beside the kit cell from the
# same run).  And each of our cells' delays move across the
# corners as its peer's do: the ss/tt and ff/tt ratios of its delays at the
# report point within corner_ratio_rel of the peer's.  Each ratio is a
# figure of the cell (ratio_<corner>/<arc>): a miss stands in reports/unmet.txt
# with what was measured, and the test fails on a miss not listed or a
# listed ratio that follows.
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. zuloom.tcl]

proc cal_limit {k} { return [dict get $zu::spec::limits $k] }

# The pooled median |error| (%) of every peer's delays and transitions.
proc cal_median {corner} {
    set data [zu::char::results $corner]
    set dt {}
    dict for {full c} [dict get $data cells] {
        if {![dict get $c kit]} continue
        lassign [zu::charreport::calibration $corner $c] - - errs
        lappend dt {*}$errs
    }
    if {![llength $dt]} { error "no peer's delays in the $corner results" }
    return [list [zu::charreport::median $dt] [llength $dt]]
}

proc cal_verdict {corner median} {
    set max [cal_limit calibration_max_pct]
    if {!($median <= $max)} { error "$corner: calibration median |err| $median % is over $max %" }
    return "$corner: median |err| $median % (limit $max %)"
}

foreach corner [dict keys $zu::spec::corners] {
    test calibration-$corner "$corner: every kit peer's delays and transitions, characterized here, within calibration_max_pct of the kit's Liberty (median)" -body {
        lassign [cal_median $corner] m n
        puts "cell_calibration: $corner over $n numbers ([zu::charreport::models $corner]): [cal_verdict $corner [format %.2f $m]]"
        zu::figure calibration ${corner}_median [format %.2f $m] <= [cal_limit calibration_goal_pct]
    } -match regexp -result {^(met|unmet \(listed\))$}
}

test calibration-limits "the calibration gate: just over its limit fails, at it and just under passes" -body {
    set max [cal_limit calibration_max_pct]
    list [catch {cal_verdict ss [expr {$max * 1.002}]}] [catch {cal_verdict ss $max}] [catch {cal_verdict ss [expr {$max * 0.998}]}]
} -result {1 0 0}

# ---- corner ratios: each cell's delays follow its peer's ------------------------------
# The delay tables of each cell and its peer at the report point, every
# delay arc, at a corner.
proc cal_delays {corner full} {
    set L [dict get [zu::char::results $corner] cells $full lib]
    set out {}
    dict for {key t} [dict get $L tables] {
        if {[lindex $key 3] ni {cell_rise cell_fall}} continue
        if {![dict exists $t index_2] || [llength [dict get $t index_1]] < 7} continue
        # the key by role, so that ours and the peer's line up
        set roles {}; dict for {r p} [dict get $L pins] { dict set roles $p $r }
        set rk [lreplace $key 0 1 [dict get $roles [lindex $key 0]] [dict get $roles [lindex $key 1]]]
        dict set out $rk [zu::charreport::at $t]
    }
    return $out
}

proc cal_ratio_verdict {what ours peer} {
    set rel [cal_limit corner_ratio_rel]
    if {!(abs($ours / $peer - 1.0) <= $rel)} { error [format "%s: ours moves by %.3f, the peer by %.3f: beyond corner_ratio_rel %g" $what $ours $peer $rel] }
    return [format "%s: ours %.3f, peer %.3f" $what $ours $peer]
}

foreach c [zu::cells] {
    set full [zu::full_name $c]
    foreach corner {ss ff} {
        test calibration-ratio-$c-$corner "$c: its delays' $corner/tt ratios follow its kit peer's within corner_ratio_rel, or the miss is listed" -body {
            set peer [zu::cell::peer $c]
            set o0 [cal_delays tt $full]; set o1 [cal_delays $corner $full]
            set p0 [cal_delays tt $peer]; set p1 [cal_delays $corner $peer]
            set bad {}; set lines {}
            dict for {k v} $o0 {
                if {![dict exists $p0 $k] || abs($v) < 1e-3 || abs([dict get $p0 $k]) < 1e-3} continue
                set what "[join $k /] $corner/tt"
                set ours [expr {[dict get $o1 $k] / $v}]; set theirs [expr {[dict get $p1 $k] / [dict get $p0 $k]}]
                set ok [expr {![catch {cal_ratio_verdict $what $ours $theirs} m]}]
                # a ratio that does not follow is a figure missed: it must
                # stand in reports/unmet.txt (and go from it once it follows)
                if {[catch {zu::figure $c ratio_$corner/[join $k /] [expr {abs($ours / $theirs - 1.0)}] <= [cal_limit corner_ratio_rel]} v2]} {
                    lappend bad "$m -- $v2"
                } else {
                    lappend lines [expr {$ok ? $m : "$m -- $v2"}]
                }
            }
            puts "cell_calibration: $c:\n  [join [concat $lines $bad] "\n  "]"
            if {![llength $lines] && ![llength $bad]} { lappend bad "no delay shared with the peer" }
            join $bad \n
        } -result ""
    }
}

test calibration-ratio-limits "corner_ratio_rel: just past it fails, over and under; just inside passes" -body {
    set rel [cal_limit corner_ratio_rel]
    list [catch {cal_ratio_verdict x [expr {1.5 * (1 + 1.01 * $rel)}] 1.5}] [catch {cal_ratio_verdict x [expr {1.5 * (1 + 0.99 * $rel)}] 1.5}] \
         [catch {cal_ratio_verdict x [expr {1.5 * (1 - 1.01 * $rel)}] 1.5}] [catch {cal_ratio_verdict x [expr {1.5 * (1 - 0.99 * $rel)}] 1.5}]
} -result {1 0 1 0}

cleanupTests
