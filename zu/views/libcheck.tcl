# zu/views/libcheck.tcl -- what a zuloom Liberty must be: readable by the
# tools that use it (OpenSTA, Yosys) and each cell's entry shaped like its
# kit peer's, with the arcs of its kind, on the peer's grid.  Used by tests/cell_char.test.
#   zu::libcheck::sta path cell      -> OpenSTA's report of the cell (error if it complains)
#   zu::libcheck::yosys path         -> "" (error if Yosys complains)
#   zu::libcheck::shape lib cell corner -> {} or a list of what is missing or wrong
namespace eval zu::libcheck {}

proc zu::libcheck::sta {path cell} {
    zu::need_tool sta
    set dir [zu::build_dir tests char sta]
    set script [file join $dir [file rootname [file tail $path]].tcl]
    set f [open $script w]
    puts $f "read_liberty [file normalize $path]"
    puts $f "report_lib_cell [file rootname [file tail $path]]/$cell"
    close $f
    set rc [catch {exec sta -no_init -exit $script 2>@1} out]
    if {$rc || [regexp -line {^.*(Error|Warning).*$} $out line]} {
        error "OpenSTA on [file tail $path]: [expr {$rc ? "failed" : $line}]\n[zu::tail $out 8]"
    }
    if {![string match "*Cell $cell*" $out]} { error "OpenSTA on [file tail $path]: no cell $cell in its report\n[zu::tail $out 8]" }
    return $out
}

proc zu::libcheck::yosys {path} {
    zu::need_tool yosys
    set rc [catch {exec yosys -q -p "read_liberty -lib [file normalize $path]" 2>@1} out]
    if {$rc || [regexp -line {^.*(ERROR|Warning).*$} $out line]} {
        error "Yosys on [file tail $path]: [expr {$rc ? "failed" : $line}]\n[zu::tail $out 8]"
    }
    return ""
}

# The arcs a zuloom cell's entry holds, by its kind (zu/char/<kind>.tcl):
#   {pin related timing_type timing_sense {tables}}
proc zu::libcheck::arcs {short} {
    switch -- [zu::cell::kind $short] {
        latch { return [zu::char::latch::pin_arcs [zu::cell::roles $short]] }
        clockgate { return [zu::char::clockgate::pin_arcs [zu::cell::roles $short]] }
        flipflop { return [zu::char::flipflop::pin_arcs [zu::cell::roles $short]] }
        tristate { return [zu::char::tristate::arcs $short] }
        combinational { return [zu::char::combinational::arcs $short] }
    }
}

# The peer's grid at a corner: a delay table and, for a cell with
# constraints, a constraint table of the peer, mapped by the definition.
proc zu::libcheck::peer_grid {short corner} {
    set peer [zu::cell::peer $short]
    set kit [zu::lib::kit_cell $corner $peer]
    set kd {}; set kc {}
    foreach a [zu::libcheck::arcs $short] {
        lassign $a pin rel type sense tables
        set kpin [lindex [zu::cell::peer_pin $short $pin] 0]
        set krel [lindex [zu::cell::peer_pin $short $rel] 0]
        if {$kd eq "" && "cell_rise" in $tables} { set kd [zu::lib::table $kit $peer $kpin $krel $type cell_rise] }
        if {$kc eq "" && "rise_constraint" in $tables && $type ne "min_pulse_width"} { set kc [zu::lib::table $kit $peer $kpin $krel $type rise_constraint] }
    }
    return [list $kd $kc]
}

proc zu::libcheck::shape {lib cell corner} {
    set short [zu::short_name $cell]
    set kind [zu::cell::kind $short]
    set bad {}
    if {[catch {zu::lib::cell $lib $cell} c]} { return [list $c] }
    lassign [zu::libcheck::peer_grid $short $corner] kd kc
    foreach arc [zu::libcheck::arcs $short] {
        lassign $arc pin rel type sense tables binate
        if {$binate eq ""} { set binate 0 }
        set groups {}
        if {[catch {zu::lib::timing_groups $lib $cell $pin} tg]} { lappend bad $tg; continue }
        foreach t $tg {
            if {[zu::lib::attr $t related_pin {}] eq $rel && [zu::lib::attr $t timing_type {}] eq $type
                && (!$binate || [zu::lib::attr $t timing_sense {}] eq $sense)} { lappend groups $t }
        }
        set what "$pin/$rel $type[expr {$binate ? " $sense" : ""}]"
        if {[llength $groups] != 1} { lappend bad "$what: [llength $groups] timing groups, want 1"; continue }
        set t [lindex $groups 0]
        if {$sense ne "" && [zu::lib::attr $t timing_sense {}] ne $sense} {
            lappend bad "$pin/$rel $type: timing_sense '[zu::lib::attr $t timing_sense {}]', want $sense"
        }
        set have [lmap g [dict get $t groups] {dict get $g type}]
        if {[lsort $have] ne [lsort $tables]} { lappend bad "$pin/$rel $type: tables {$have}, want {$tables}" }
        foreach tn $tables {
            if {$tn ni $have} continue
            set tbl [zu::lib::table $lib $cell $pin $rel $type $tn [expr {$binate ? $sense : ""}]]
            # a floating output's transitions are scalars (the kit's 0)
            if {$type eq "three_state_disable" && [string match *transition $tn]} {
                if {[dict exists $tbl index_1] || [dict get $tbl values] ne {0}} { lappend bad "$what $tn: want the scalar 0" }
                continue
            }
            set want [expr {[string match *constraint $tn] ? [dict get $kc index_1] : [dict get $kd index_1]}]
            if {![zu::libcheck::same_numbers [dict get $tbl index_1] $want]} { lappend bad "$pin/$rel $type $tn: index_1 {[dict get $tbl index_1]} is not the kit's {$want}" }
            if {$type eq "min_pulse_width"} {
                if {[dict exists $tbl index_2]} { lappend bad "$pin/$rel $type $tn: a pulse width table is 1-D" }
            } else {
                set want2 [expr {[string match *constraint $tn] ? [dict get $kc index_2] : [dict get $kd index_2]}]
                if {![dict exists $tbl index_2] || ![zu::libcheck::same_numbers [dict get $tbl index_2] $want2]} {
                    lappend bad "$pin/$rel $type $tn: index_2 is not the kit's {$want2}"
                }
            }
            foreach row [dict get $tbl values] { foreach x $row { if {![string is double -strict $x]} { lappend bad "$pin/$rel $type $tn: '$x' is not a number" } } }
        }
    }
    # the storage element, or the function of each output
    if {$kind eq "latch"} {
        set P [zu::cell::roles $short]
        set latch [zu::lib::children $c latch]
        if {[llength $latch] != 1} {
            lappend bad "no latch group"
        } else {
            set l [lindex $latch 0]
            foreach {a v} [list enable [dict get $P EN] data_in [dict get $P D] clear "![dict get $P RB]"] {
                if {[zu::lib::attr $l $a {}] ne $v} { lappend bad "latch $a is '[zu::lib::attr $l $a {}]', want '$v'" }
            }
        }
    } elseif {$kind eq "flipflop"} {
        # the kit's ff group for dfrtp_1, Q its IQ, CLK the clock
        set P [zu::cell::roles $short]
        set ff [zu::lib::children $c ff]
        if {[llength $ff] != 1} {
            lappend bad "no ff group"
        } else {
            set l [lindex $ff 0]
            if {[dict get $l args] ne {IQ IQ_N}} { lappend bad "ff group over ([join [dict get $l args] ,]), want (IQ,IQ_N)" }
            foreach {a v} [list clocked_on [dict get $P CLK] next_state [dict get $P D] clear "![dict get $P RB]"] {
                if {[zu::lib::attr $l $a {}] ne $v} { lappend bad "ff $a is '[zu::lib::attr $l $a {}]', want '$v'" }
            }
        }
        if {[catch {zu::lib::attr [zu::lib::pin $lib $cell [dict get $P Q]] function {}} f] || $f ne "IQ"} { lappend bad "[dict get $P Q]: function '$f', want IQ" }
        foreach role {CLK D RB} {
            set want [expr {$role eq "CLK" ? "true" : "false"}]
            if {[catch {zu::lib::attr [zu::lib::pin $lib $cell [dict get $P $role]] clock {}} v] || $v ne $want} { lappend bad "[dict get $P $role]: clock '$v', want $want" }
        }
    } elseif {$kind eq "clockgate"} {
        set P [zu::cell::roles $short]
        if {[zu::lib::attr $c clock_gating_integrated_cell {}] ne "latch_posedge"} { lappend bad "clock_gating_integrated_cell is '[zu::lib::attr $c clock_gating_integrated_cell {}]', want latch_posedge" }
        foreach {role flag} {CLK clock_gate_clock_pin GATE clock_gate_enable_pin GCLK clock_gate_out_pin} {
            if {[catch {zu::lib::attr [zu::lib::pin $lib $cell [dict get $P $role]] $flag {}} v] || $v ne "true"} { lappend bad "[dict get $P $role]: no $flag" }
        }
        if {[catch {zu::lib::attr [zu::lib::pin $lib $cell [dict get $P GCLK]] state_function {}} f] || $f ne "([dict get $P CLK]*M0)"} { lappend bad "[dict get $P GCLK]: state_function '$f', want ([dict get $P CLK]*M0)" }
        set st [zu::lib::children $c statetable]
        if {[llength $st] != 1 || [dict get [lindex $st 0] args] ne [list "[dict get $P CLK] [dict get $P GATE]" M0]} { lappend bad "no statetable over ([dict get $P CLK] [dict get $P GATE]) -> M0" }
    } else {
        foreach o [zu::cell::outputs $short] {
            if {$kind eq "tristate"} {
                set want_ts "([zu::cell::pin $short $o three_state])"
                if {[catch {zu::lib::attr [zu::lib::pin $lib $cell $o] three_state} ts] || $ts ne $want_ts} { lappend bad "$o: three_state '$ts', want '$want_ts'" }
                if {[catch {zu::lib::attr [zu::lib::pin $lib $cell $o] capacitance} oc] || ![string is double -strict $oc] || $oc <= 0} { lappend bad "$o: no capacitance ($oc)" }
                set tp [zu::char::tristate::pins $short]
                set da [lindex [dict get $tp data] 0]
                foreach when [list $da !$da] {
                    foreach w {rise_power fall_power} {
                        if {[catch {zu::lib::power $lib $cell $o [dict get $tp en] $w $when} m]} { lappend bad $m }
                    }
                }
            }
            if {[catch {zu::lib::attr [zu::lib::pin $lib $cell $o] function} f]} { lappend bad "$o: no function"; continue }
            foreach a [zu::cell::assignments [zu::cell::inputs $short]] {
                if {[catch {zu::cell::eval_function $f $a} got] || $got != [zu::cell::eval_function [zu::cell::pin $short $o function] $a]} {
                    lappend bad "$o: function '$f' differs from the definition's at {$a}"; break
                }
            }
        }
    }
    # pins: capacitances; internal power (latch, clock gate, flip-flop: every
    # input's own and the output's per input; combinational: each output's
    # per related input)
    foreach pin [zu::cell::inputs $short] {
        foreach w {capacitance rise_capacitance fall_capacitance} {
            if {[catch {zu::lib::pin_cap $lib $cell $pin $w} v] || ![string is double -strict $v] || $v <= 0} { lappend bad "$pin $w: $v" }
        }
        if {$kind in {latch clockgate flipflop}} {
            foreach w {rise_power fall_power} {
                if {[catch {zu::lib::power $lib $cell $pin {} $w} m]} { lappend bad $m }
            }
        }
    }
    foreach arc [zu::libcheck::arcs $short] {
        lassign $arc pin rel type
        if {$pin ni [zu::cell::outputs $short]} continue
        foreach w {rise_power fall_power} {
            if {[catch {zu::lib::power $lib $cell $pin $rel $w} m]} { lappend bad $m }
        }
    }
    # leakage: every reachable state and the default, their mean
    # a latch's ten reachable states, a clock gate's six, a flip-flop's
    # twelve (the kit's for dfrtp_1), every input state of a combinational
    # cell or a tri-state driver
    switch -- $kind {
        latch     { set want 10 }
        clockgate { set want 6 }
        flipflop  { set want 12 }
        default   { set want [expr {1 << [llength [zu::cell::inputs $short]]}] }
    }
    set st [zu::lib::leakage_states $lib $cell]
    if {[dict size $st] != $want} { lappend bad "[dict size $st] leakage states, want $want" }
    if {$kind eq "flipflop"} {
        # a flip-flop's states are the kit peer's, by name (its pins
        # mapped to ours through the definition)
        set peer [zu::cell::peer $short]
        set kmap {}
        foreach p [zu::cell::inputs $short] { dict set kmap [lindex [zu::cell::peer_pin $short $p] 0] $p }
        foreach p [zu::cell::outputs $short] { dict set kmap [lindex [zu::cell::peer_pin $short $p] 0] $p }
        set kst [lmap {w v} [zu::lib::leakage_states [zu::lib::kit_cell $corner $peer] $peer] {
            join [lmap tok [split $w &] {
                set neg [string match !* $tok]; set k [string trimleft $tok !]
                string cat [expr {$neg ? "!" : ""}] [expr {[dict exists $kmap $k] ? [dict get $kmap $k] : "?$k"}]
            }] &
        }]
        foreach w [lsort $kst] { if {![dict exists $st $w]} { lappend bad "no leakage state '$w' (the kit's)" } }
        foreach w [lsort [dict keys $st]] { if {$w ni $kst} { lappend bad "leakage state '$w' is not one of the kit's" } }
    }
    set sum 0.0; foreach v [dict values $st] { set sum [expr {$sum + $v}] }
    if {[dict size $st] && abs([zu::lib::leakage $lib $cell] - $sum / [dict size $st]) > 1e-6 * $sum} {
        lappend bad "cell_leakage_power [zu::lib::leakage $lib $cell] is not the mean of the states"
    }
    # area: the layout's box (its LEF SIZE)
    set lef [file join $zu::root build cells $short $cell.lef]
    if {[file exists $lef]} {
        set a [zu::char::lef_area $lef $cell]
        if {abs([zu::lib::area $lib $cell] - $a) > 1e-6} { lappend bad "area [zu::lib::area $lib $cell], the layout's box is $a" }
    } else {
        lappend bad "no LEF $lef to check the area against"
    }
    return $bad
}

proc zu::libcheck::same_numbers {a b} {
    if {[llength $a] != [llength $b]} { return 0 }
    foreach x $a y $b { if {abs($x - $y) > 1e-9 * max(abs($y), 1e-12)} { return 0 } }
    return 1
}
