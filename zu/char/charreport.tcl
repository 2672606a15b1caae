# zu/char/charreport.tcl -- the short figure report of a characterization run:
# each zuloom leaf beside its kit peer from the same run, and how far each
# peer, characterized here, lands from the kit's own Liberty (the
# calibration of the characterizer).  reports/char_<corner>.txt when the Liberty goes to views/,
# else beside the Liberty.
namespace eval zu::charreport {}
namespace eval zu::char {}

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

# The rows of a group's figure table, by role (each cell's lib `pins` maps
# a role to its own pin): {label unit kind spec}; kind delay {out rel type
# table}, constraint {pin rel type table}, cap role, and per kind the rest.
proc zu::charreport::rows {kind L {cell {}}} {
    set P [dict get $L pins]
    set rows {}
    switch -- $kind {
        latch {
            foreach {lab rel tn} {rise D cell_rise fall D cell_fall rise EN cell_rise fall EN cell_fall} {
                set type [expr {$rel eq "D" ? "combinational" : "rising_edge"}]
                lappend rows [list "[dict get $P $rel]->[dict get $P Q] $lab" ps table [list Q $rel $type $tn]]
            }
            lappend rows [list "[dict get $P RB]->[dict get $P Q] fall" ps table {Q RB clear cell_fall}]
            lappend rows [list "[dict get $P Q] rise transition ([dict get $P EN])" ps table {Q EN rising_edge rise_transition}]
            foreach {what v type} {setup rise setup_falling setup fall setup_falling hold rise hold_falling hold fall hold_falling} {
                lappend rows [list "$what [dict get $P D] $v" ps table [list D EN $type ${v}_constraint]]
            }
            lappend rows [list "recovery [dict get $P RB]" ps table {RB EN recovery_falling rise_constraint}]
            lappend rows [list "removal [dict get $P RB]" ps table {RB EN removal_falling rise_constraint}]
            lappend rows [list "min pulse [dict get $P EN] high" ps table {EN EN min_pulse_width rise_constraint}]
            lappend rows [list "min pulse [dict get $P RB] low" ps table {RB RB min_pulse_width fall_constraint}]
            foreach role {D EN RB} { lappend rows [list "pin cap [dict get $P $role] rise/fall" fF cap $role] }
            lappend rows [list "leakage mean (min..max)" pW leakage {}]
            set en [dict get $P EN]; set d [dict get $P D]
            lappend rows [list "$en rise writing [dict get $P Q]: supply+$en+others" fJ energy en_rise_write]
            lappend rows [list "$en fall holding [dict get $P Q]: supply+$en+others" fJ energy en_fall_hold]
            lappend rows [list "energy per write (all ports)" fJ write {}]
        }
        tristate {
            # roles are our pins: the output, its data input and enable
            set tp [zu::char::tristate::pins $cell]
            set z [dict get $tp out]; set en [dict get $tp en]; set a [lindex [dict get $tp data] 0]
            foreach dir {rise fall} { lappend rows [list "$a->$z $dir" ps table [list $z $a combinational cell_$dir]] }
            foreach dir {rise fall} { lappend rows [list "$z $dir transition ($a)" ps table [list $z $a combinational ${dir}_transition]] }
            foreach dir {rise fall} v {1 0} { lappend rows [list "$en->$z enable to $v" ps table [list $z $en three_state_enable cell_$dir]] }
            foreach dir {rise fall} v {0 1} { lappend rows [list "$en->$z disable from $v" ps table [list $z $en three_state_disable cell_$dir]] }
            foreach role [list $a $en] { lappend rows [list "pin cap $role rise/fall" fF cap $role] }
            lappend rows [list "$z capacitance (disabled)" fF outcap {}]
            lappend rows [list "leakage mean (min..max)" pW leakage {}]
            foreach {name label} [list data_rise "$a rise" data_fall "$a fall" enable_rise "$en enabling 1" enable_fall "$en enabling 0"] {
                lappend rows [list "$label: supply+source+others" fJ energy $name]
            }
        }
        clockgate {
            set clk [dict get $P CLK]; set gate [dict get $P GATE]; set gclk [dict get $P GCLK]
            foreach dir {rise fall} { lappend rows [list "$clk->$gclk $dir" ps table [list GCLK CLK combinational cell_$dir]] }
            foreach dir {rise fall} { lappend rows [list "$gclk $dir transition" ps table [list GCLK CLK combinational ${dir}_transition]] }
            foreach {what type} {setup setup_rising hold hold_rising} {
                foreach v {rise fall} { lappend rows [list "$what $gate $v" ps table [list GATE CLK $type ${v}_constraint]] }
            }
            lappend rows [list "min pulse $clk low" ps table {CLK CLK min_pulse_width fall_constraint}]
            foreach role {CLK GATE} { lappend rows [list "pin cap [dict get $P $role] rise/fall" fF cap $role] }
            lappend rows [list "leakage mean (min..max)" pW leakage {}]
            lappend rows [list "$clk cycle, $gate low: supply+$clk+others" fJ cycle closed]
            lappend rows [list "$clk cycle, $gate high: supply+$clk+others" fJ cycle open]
        }
        flipflop {
            set clk [dict get $P CLK]; set d [dict get $P D]; set rb [dict get $P RB]; set q [dict get $P Q]
            foreach dir {rise fall} { lappend rows [list "$clk->$q $dir" ps table [list Q CLK rising_edge cell_$dir]] }
            lappend rows [list "$rb->$q fall" ps table {Q RB clear cell_fall}]
            foreach dir {rise fall} { lappend rows [list "$q $dir transition ($clk)" ps table [list Q CLK rising_edge ${dir}_transition]] }
            foreach {what type} {setup setup_rising hold hold_rising} {
                foreach v {rise fall} { lappend rows [list "$what $d $v" ps table [list D CLK $type ${v}_constraint]] }
            }
            lappend rows [list "recovery $rb" ps table {RB CLK recovery_rising rise_constraint}]
            lappend rows [list "removal $rb" ps table {RB CLK removal_rising rise_constraint}]
            lappend rows [list "min pulse $clk high" ps table {CLK CLK min_pulse_width rise_constraint}]
            lappend rows [list "min pulse $clk low" ps table {CLK CLK min_pulse_width fall_constraint}]
            lappend rows [list "min pulse $rb low" ps table {RB RB min_pulse_width fall_constraint}]
            foreach role {CLK D RB} { lappend rows [list "pin cap [dict get $P $role] rise/fall" fF cap $role] }
            lappend rows [list "leakage mean (min..max)" pW leakage {}]
            lappend rows [list "$clk cycle, $d held: supply+$clk+others" fJ cycle held]
            lappend rows [list "$clk rise, $d held: supply+$clk+others" fJ energy clk_rise_held]
            lappend rows [list "$clk fall, $d held: supply+$clk+others" fJ energy clk_fall_held]
        }
        combinational {
            set arcs [lsort -index 1 [lmap key [dict keys [dict get $L tables]] {
                if {[lindex $key 3] ne "cell_rise"} continue
                set key
            }]]
            # roles: a combinational group's roles are our pins
            set rolesof {}; dict for {role pin} $P { dict set rolesof $pin $role }
            foreach key $arcs {
                lassign $key out rel type - sense
                set ro [dict get $rolesof $out]; set rr [dict get $rolesof $rel]
                # a binate input's arcs are told apart by their sense
                set tag [expr {$sense eq "" ? "" : " ([string map {_unate {}} $sense])"}]
                foreach dir {rise fall} {
                    lappend rows [list "$rr->$ro $dir$tag" ps table [concat [list $ro $rr $type cell_$dir] $sense]]
                }
                foreach dir {rise fall} {
                    lappend rows [list "$ro $dir transition ($rr$tag)" ps table [concat [list $ro $rr $type ${dir}_transition] $sense]]
                }
            }
            foreach role [lsort [dict keys [dict get $L energy]]] {
                if {$role in {slew_ns load_pf}} continue
                foreach dir {rise fall} {
                    lappend rows [list "$role $dir edge: supply+$role+others" fJ arc_energy [list $role $dir]]
                }
            }
            foreach rr [lsort -unique [lmap key $arcs {dict get $rolesof [lindex $key 1]}]] {
                lappend rows [list "pin cap $rr rise/fall" fF cap $rr]
            }
            lappend rows [list "leakage mean (min..max)" pW leakage {}]
        }
    }
    return $rows
}

# One row's value for one cell (lib L), as the report prints it.
proc zu::charreport::value {L kind spec} {
    set P [dict get $L pins]
    switch -- $kind {
        table {
            lassign $spec a b type tn sense
            set key [concat [list [dict get $P $a] [dict get $P $b] $type $tn] $sense]
            return [format %.1f [expr {1000 * [zu::charreport::at [dict get $L tables $key]]}]]
        }
        cap {
            set c [dict get $L caps [dict get $P $spec]]
            return [format "%.2f/%.2f" [expr {1000 * [dict get $c rise]}] [expr {1000 * [dict get $c fall]}]]
        }
        leakage {
            set vs [dict values [dict get $L leakage]]
            return [format "%.2f (%.2f..%.2f)" [expr {1000 * [dict get $L leakage_default]}] [expr {1000 * [tcl::mathfunc::min {*}$vs]}] [expr {1000 * [tcl::mathfunc::max {*}$vs]}]]
        }
        energy { return [zu::charreport::parts [dict get $L energy $spec]] }
        arc_energy { return [zu::charreport::parts [dict get $L energy {*}$spec]] }
        write { return [format %.2f [expr {1000 * [dict get $L energy write]}]] }
        outcap { return [format %.2f [expr {1000 * [dict get $L out_capacitance]}]] }
        cycle { return [zu::charreport::parts [dict get $L energy cycle_${spec}_parts]] }
    }
}

proc zu::charreport::parts {e} {
    return [format "%.2f%+.2f%+.2f=%.2f" [expr {1000 * [dict get $e supply]}] [expr {1000 * [dict get $e source]}] \
        [expr {1000 * [dict get $e others]}] [expr {1000 * [dict get $e total]}]]
}

proc zu::charreport::text {data} {
    set corner [dict get $data corner]
    set cells [dict get $data cells]
    set i [dict get $zu::spec::char report_point slew_index]
    set j [dict get $zu::spec::char report_point load_index]
    set t "zuloom characterization, corner $corner (model [dict get $data model], [dict get $data temp] C, [dict get $data vdd] V)\n"
    append t "Models: [zu::charreport::models $corner]\n"
    append t "Written by zu::char; one ngspice process a group (and one a group and model set of its calibration), [dict get $data transients] transients; each zuloom cell and its kit peer\n"
    append t "in a circuit of their own, extracted from their layouts the same way and simulated side by side.\n"
    dict for {n g} [dict get $data groups] {
        append t [format "  group %-10s %-14s %4d transients\n" $n [dict get $g kind] [dict get $g transients]]
    }
    dict for {full c} $cells {
        append t [format "  %-26s %s, %d transistors, sa/sb/sd added\n" $full [dict get $c source] [dict get $c devices]]
    }
    dict for {n g} [dict get $data groups] {
        lassign [dict get $g members] ours peer
        set kind [dict get $g kind]
        set LO [dict get $cells $ours lib]; set LP [dict get $cells $peer lib]
        append t "\n== $ours beside $peer ($kind) ==\n"
        set map {}
        dict for {role pin} [dict get $LO pins] {
            if {[dict get $LP pins $role] ne $pin} { lappend map "$pin=[dict get $LP pins $role]" }
        }
        if {[llength $map]} { append t "The peer's pins: [join $map {, }].\n" }
        set slew [lindex [dict get $g slews] $i]
        set load [lindex [dict get $g loads] $j]
        append t [format "Delays at input slew %.4f ns, load %.4f pF" [expr {$slew * 1e9}] [expr {$load * 1e12}]]
        if {$kind in {latch clockgate flipflop}} {
            set outpin [dict get $LO pins [expr {$kind eq "clockgate" ? "GCLK" : "Q"}]]
            append t [format "; constraints and pulse widths at %.2f ns slews, load %.4f pF;\n" \
                [expr {[lindex [dict get $g cslews] 0] * 1e9}] [expr {[dict get $g cload] * 1e12}]]
            append t "violation: [format %g [dict get $g degrade_pct]] % delay degradation (setup, recovery, pulse width), $outpin moving > [format %g [expr {100 * [dict get $zu::spec::char glitch_frac]}]] % of the supply (hold, removal).\n"
        } else {
            append t ".\n"
        }
        set rows [list [list figure $ours $peer unit] [list area [format %.2f [dict get $LO area]] [format %.2f [dict get $LP area]] um2]]
        foreach r [zu::charreport::rows $kind $LO [zu::short_name $ours]] {
            lassign $r label unit k spec
            lappend rows [list $label [zu::charreport::value $LO $k $spec] [zu::charreport::value $LP $k $spec] $unit]
        }
        append t "\n" [zu::charreport::table $rows]
        if {$kind eq "latch"} {
            set en [dict get $LO pins EN]
            append t "Enable-edge energy: the supply's, plus the $en source's (what the ideal ramp put into the pin on the rise,\n"
            append t "negative: what it took back on the fall), plus the steady other inputs' sources' (a bit line feeding a\n"
            append t "transmission gate pays on the $en edge).  A write: [dict get $LO pins D] changes, $en rises ([dict get $LO pins Q] flips) and falls; mean of writing 1 and 0.\n"
        } elseif {$kind eq "clockgate"} {
            set clk [dict get $LO pins CLK]
            append t "Clock energy: a whole $clk cycle (its rise and its fall) at the point above: the supply's, plus the $clk source's\n"
            append t "(what it put in on the rise less what it took back on the fall: the C V^2 a real driver of the pin burns, seen only\n"
            append t "on the source), plus the steady [dict get $LO pins GATE] source's.  $clk capacitance: the charge its source delivers during\n"
            append t "its ramp, the largest over the states visited.\n"
        } elseif {$kind eq "flipflop"} {
            set clk [dict get $LO pins CLK]; set d [dict get $LO pins D]; set q [dict get $LO pins Q]
            append t "Clock energy with $d held ($d equal to $q, the register in run mode): the mean of a $clk cycle with $d=$q=0 and one with\n"
            append t "$d=$q=1 at the point above: the supply's, plus the $clk source's (what it put in on the rise less what it took back\n"
            append t "on the fall: the C V^2 a real driver of the pin burns, seen only on the source), plus the steady $d and\n"
            append t "[dict get $LO pins RB] sources'; each edge's parts the mean of the two.  $clk capacitance: the charge its source delivers\n"
            append t "during its ramp, the largest over the states visited.\n"
        } else {
            append t "Edge energy: the supply's, plus the edge's own source's (what the ideal ramp put into the pin on the rise,\n"
            append t "negative: what it took back on the fall), plus the steady other inputs' sources'.\n"
        }
    }
    # calibration: every kit peer against the kit's own Liberty
    append t "\nCalibration: each kit peer, characterized here, against the kit's own Liberty ([zu::spec::corner $corner kitlib])\n"
    set all {}; set dt {}
    dict for {full c} $cells {
        if {![dict get $c kit]} continue
        append t "$full:\n"
        lassign [zu::charreport::calibration $corner $c] text errs dterrs
        append t $text
        lappend all {*}$errs
        lappend dt {*}$dterrs
    }
    append t [format "  every peer: delays, transitions and pin capacitances together: median |err| %.1f %%, worst %.1f %% over %d numbers\n" \
        [zu::charreport::median $all] [tcl::mathfunc::max {*}$all] [llength $all]]
    append t [format "  every peer: delays and transitions (the calibration gate): median |err| %.1f %% over %d numbers\n" \
        [zu::charreport::median $dt] [llength $dt]]
    # linear models of our cells
    dict for {full c} $cells {
        if {[dict get $c kit]} continue
        append t "\nLinear models of $full (in the Liberty beside each delay table):\n"
        dict for {key m} [dict get $c lib lin] {
            append t [format "  %-36s %s\n" [join $key /] [zu::lin::text $m]]
        }
    }
    return $t
}

# Which models a corner uses, in words (the README and the datasheets say
# it too).
proc zu::charreport::models {corner} {
    set c [zu::spec::corner $corner]
    set t "libs.tech/combined section [dict get $c model]"
    if {[dict exists $c scale]} {
        set s [dict get $c scale]
        append t " for constraints, power, capacitance and leakage; delays and transitions are libs.tech/[lindex [dict get $s base] 0] [lindex [dict get $s base] 1]"
        append t " times libs.tech/[lindex [dict get $s num] 0] [lindex [dict get $s num] 1] over [lindex [dict get $s den] 1], point by point, all at [dict get $c temp] C and [dict get $c vdd] V"
    } else {
        append t " for every figure"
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
    set all {}; set dt {}
    dict for {key tbl} [dict get $L tables] {
        if {[dict exists $tbl scalar]} continue
        lassign $key pin rel type tn sense
        if {[catch {zu::lib::table $kit $cell $pin $rel $type $tn $sense} ktbl]} continue
        set errs {}
        set constraint [expr {[string match *constraint $tn]}]
        foreach row [dict get $tbl values] krow [dict get $ktbl values] {
            foreach x $row y $krow {
                if {$constraint} { lappend errs [expr {abs($x - $y) * 1000}] } else { lappend errs [expr {abs($x - $y) / abs($y) * 100}] }
            }
        }
        set unit [expr {$constraint ? "ps" : "%"}]
        if {!$constraint} { lappend all {*}$errs; lappend dt {*}$errs }
        set a [zu::charreport::at $tbl]; set b [zu::charreport::at $ktbl]
        lappend rows [list "$pin/$rel $type $tn[expr {$sense eq "" ? "" : " $sense"}]" [format "%.1f %s" [zu::charreport::median $errs] $unit] \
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
    return [list $t $all $dt]
}

proc zu::charreport::median {xs} {
    set s [lsort -real $xs]
    set n [llength $s]
    if {$n == 0} { return 0 }
    if {$n % 2} { return [lindex $s [expr {$n / 2}]] }
    return [expr {([lindex $s [expr {$n / 2 - 1}]] + [lindex $s [expr {$n / 2}]]) / 2.0}]
}
