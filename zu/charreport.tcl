# zu/charreport.tcl -- the short figure report of a characterization run:
# zuloom's leaves beside the kit's dlrtp_1 from the same run, and how far our
# dlrtp_1 lands from the kit's own Liberty (the calibration of the
# characterizer).  reports/char_<corner>.txt when the Liberty goes to views/,
# else beside the Liberty.
namespace eval zu::charreport {}

proc zu::char::report_path {corner outdir} {
    if {[file normalize $outdir] eq [file normalize [file join $zu::root views]]} {
        return [file join $zu::root reports char_$corner.txt]
    }
    return [file join $outdir char_$corner.txt]
}

proc zu::char::write_report {path data} {
    file mkdir [file dirname $path]
    set f [open $path w]; puts -nonewline $f [zu::charreport::text $data]; close $f
    return $path
}

# Value of a table at the report point (2-D) or at the constraint point
# (both slews smallest) for 3x3 / 1-D tables.
proc zu::charreport::at {tbl} {
    set i [dict get $zu::spec::char report_point slew_index]
    set j [dict get $zu::spec::char report_point load_index]
    set v [dict get $tbl values]
    if {[llength [dict get $tbl index_1]] == 3 || ![dict exists $tbl index_2]} { return [lindex $v 0 0] }
    return [lindex $v $i $j]
}

proc zu::charreport::text {data} {
    set corner [dict get $data corner]
    set cells [dict get $data cells]
    set labs [dict keys $cells]
    set kitlab {}
    foreach lab $labs { if {[dict get $cells $lab kit]} { set kitlab $lab } }
    set i [dict get $zu::spec::char report_point slew_index]
    set j [dict get $zu::spec::char report_point load_index]
    set slew [lindex [dict get $data slews] $i]
    set load [lindex [dict get $data loads] $j]
    set cs [lindex [dict get $data cslews] 0]
    set t "zuloom characterization, corner $corner (model [dict get $data model], [dict get $data temp] C, [dict get $data vdd] V)\n"
    append t "Written by zu::char; one ngspice process, [dict get $data transients] transients, every cell below in each.\n"
    foreach lab $labs {
        append t [format "  %-26s %s, %d transistors, sa/sb/sd added\n" [dict get $cells $lab cell] [dict get $cells $lab source] [dict get $cells $lab devices]]
    }
    append t [format "Delays at input slew %.4f ns, load %.4f pF; constraints and pulse widths at %.2f ns slews, load %.4f pF;\n" \
        [expr {$slew * 1e9}] [expr {$load * 1e12}] [expr {$cs * 1e9}] [expr {[dict get $data cload] * 1e12}]]
    append t "violation: [format %g [dict get $data degrade_pct]] % delay degradation (setup, recovery, pulse width), Q moving > [format %g [expr {100 * [dict get $zu::spec::char glitch_frac]}]] % of the supply (hold, removal).\n\n"
    # the figures, side by side
    set rows {}
    lappend rows [list "figure" {*}[lmap lab $labs {dict get $cells $lab cell}] unit]
    lappend rows [list area {*}[lmap lab $labs {format %.2f [dict get $cells $lab lib area]}] um2]
    foreach {label rel type tn} {
        "D->Q rise"          D  combinational cell_rise
        "D->Q fall"          D  combinational cell_fall
        "WL(GATE)->Q rise"   EN rising_edge   cell_rise
        "WL(GATE)->Q fall"   EN rising_edge   cell_fall
        "RESET_B->Q fall"    RB clear         cell_fall
        "Q rise transition (WL)" EN rising_edge rise_transition
    } {
        lappend rows [list $label {*}[lmap lab $labs {
            set L [dict get $cells $lab lib]
            format %.1f [expr {1000 * [zu::charreport::at [dict get $L tables [list [dict get $L pins Q] [dict get $L pins $rel] $type $tn]]]}]
        }] ps]
    }
    foreach {label pinrole type tn} {
        "setup D rise"  D setup_falling rise_constraint   "setup D fall"  D setup_falling fall_constraint
        "hold D rise"   D hold_falling rise_constraint    "hold D fall"   D hold_falling fall_constraint
        "recovery RESET_B" RB recovery_falling rise_constraint  "removal RESET_B" RB removal_falling rise_constraint
    } {
        lappend rows [list $label {*}[lmap lab $labs {
            set L [dict get $cells $lab lib]
            format %.1f [expr {1000 * [zu::charreport::at [dict get $L tables [list [dict get $L pins $pinrole] [dict get $L pins EN] $type $tn]]]}]
        }] ps]
    }
    foreach {label role tn} {"min pulse WL high" EN rise_constraint "min pulse RESET_B low" RB fall_constraint} {
        lappend rows [list $label {*}[lmap lab $labs {
            set L [dict get $cells $lab lib]
            set p [dict get $L pins $role]
            format %.1f [expr {1000 * [zu::charreport::at [dict get $L tables [list $p $p min_pulse_width $tn]]]}]
        }] ps]
    }
    foreach role {D EN RB} {
        lappend rows [list "pin cap [string map {EN WL(GATE) RB RESET_B} $role] rise/fall" {*}[lmap lab $labs {
            set L [dict get $cells $lab lib]
            set c [dict get $L caps [dict get $L pins $role]]
            format "%.2f/%.2f" [expr {1000 * [dict get $c rise]}] [expr {1000 * [dict get $c fall]}]
        }] fF]
    }
    lappend rows [list "leakage mean (min..max)" {*}[lmap lab $labs {
        set L [dict get $cells $lab lib]
        set vs [dict values [dict get $L leakage]]
        format "%.2f (%.2f..%.2f)" [expr {1000 * [dict get $L leakage_default]}] [expr {1000 * [tcl::mathfunc::min {*}$vs]}] [expr {1000 * [tcl::mathfunc::max {*}$vs]}]
    }] pW]
    foreach {label key} {"WL rise writing Q: supply+WL+D" en_rise_write "WL fall holding Q: supply+WL+D" en_fall_hold} {
        lappend rows [list $label {*}[lmap lab $labs {
            set e [dict get $cells $lab lib energy $key]
            format "%.2f%+.2f%+.2f=%.2f" [expr {1000 * [dict get $e supply]}] [expr {1000 * [dict get $e source]}] \
                [expr {1000 * [dict get $e others]}] [expr {1000 * [dict get $e total]}]
        }] fJ]
    }
    lappend rows [list "energy per write (all ports)" {*}[lmap lab $labs {format %.2f [expr {1000 * [dict get $cells $lab lib energy write]}]}] fJ]
    append t [zu::charreport::table $rows]
    append t "Enable-edge energy: the supply's, plus the WL source's (what the ideal ramp put into the pin on the rise,\n"
    append t "negative: what it took back on the fall), plus the steady D (and RESET_B) sources' (a bit line feeding a\n"
    append t "transmission gate pays on the WL edge).  A write: D changes, WL rises (Q flips) and falls; mean of writing 1 and 0.\n"
    # calibration
    if {$kitlab ne ""} {
        append t "\nCalibration: our $kitlab ([dict get $cells $kitlab cell]) against the kit's own Liberty ([zu::spec::corner $corner kitlib])\n"
        append t [zu::charreport::calibration $corner [dict get $cells $kitlab]]
    }
    # linear models of our cells
    foreach lab $labs {
        if {[dict get $cells $lab kit]} continue
        append t "\nLinear models of [dict get $cells $lab cell] (in the Liberty beside each delay table):\n"
        dict for {key m} [dict get $cells $lab lib lin] {
            append t [format "  %-36s %s\n" [join $key /] [zu::lin::text $m]]
        }
    }
    return $t
}

proc zu::charreport::table {rows} {
    set w {}
    foreach r $rows {
        set k 0
        foreach c $r {
            if {[llength $w] <= $k} { lappend w 0 }
            lset w $k [expr {max([lindex $w $k], [string length $c])}]
            incr k
        }
    }
    set t ""
    foreach r $rows {
        set k 0
        set line "  "
        foreach c $r {
            append line [format "%-*s  " [lindex $w $k] $c]
            incr k
        }
        append t [string trimright $line] \n
    }
    return $t
}

# Per arc: relative error of every table entry of ours against the kit's,
# median and worst, and at the report point; constraints in ps (they cross 0).
proc zu::charreport::calibration {corner c} {
    set kit [zu::lib::kit_cell $corner [dict get $c cell]]
    set cell [dict get $c cell]
    set L [dict get $c lib]
    set rows [list [list arc "median |err|" "worst |err|" "at the point (ours / kit)"]]
    set all {}
    dict for {key tbl} [dict get $L tables] {
        lassign $key pin rel type tn
        if {[catch {zu::lib::table $kit $cell $pin $rel $type $tn} ktbl]} continue
        set errs {}
        set constraint [expr {[string match *constraint $tn]}]
        foreach row [dict get $tbl values] krow [dict get $ktbl values] {
            foreach x $row y $krow {
                if {$constraint} { lappend errs [expr {abs($x - $y) * 1000}] } else { lappend errs [expr {abs($x - $y) / abs($y) * 100}] }
            }
        }
        set unit [expr {$constraint ? "ps" : "%"}]
        if {!$constraint} { lappend all {*}$errs }
        set a [zu::charreport::at $tbl]; set b [zu::charreport::at $ktbl]
        lappend rows [list "$pin/$rel $type $tn" [format "%.1f %s" [zu::charreport::median $errs] $unit] \
            [format "%.1f %s" [tcl::mathfunc::max {*}$errs] $unit] [format "%.1f / %.1f ps" [expr {$a * 1000}] [expr {$b * 1000}]]]
    }
    foreach pin [dict keys [dict get $L caps]] {
        foreach w {rise fall} {
            set x [dict get $L caps $pin $w]
            set y [zu::lib::pin_cap $kit $cell $pin ${w}_capacitance]
            set e [expr {abs($x - $y) / $y * 100}]
            lappend all $e
            lappend rows [list "$pin ${w}_capacitance" [format "%.1f %%" $e] "" [format "%.2f / %.2f fF" [expr {$x * 1000}] [expr {$y * 1000}]]]
        }
    }
    set x [dict get $L leakage_default]; set y [zu::lib::leakage $kit $cell]
    lappend rows [list "cell_leakage_power" [format "%.1f %%" [expr {abs($x - $y) / $y * 100}]] "" [format "%.2f / %.2f pW" [expr {$x * 1000}] [expr {$y * 1000}]]]
    set t [zu::charreport::table $rows]
    append t [format "  delays, transitions and pin capacitances together: median |err| %.1f %%, worst %.1f %% over %d numbers\n" \
        [zu::charreport::median $all] [tcl::mathfunc::max {*}$all] [llength $all]]
    return $t
}

proc zu::charreport::median {xs} {
    set s [lsort -real $xs]
    set n [llength $s]
    if {$n == 0} { return 0 }
    if {$n % 2} { return [lindex $s [expr {$n / 2}]] }
    return [expr {([lindex $s [expr {$n / 2 - 1}]] + [lindex $s [expr {$n / 2}]]) / 2.0}]
}
