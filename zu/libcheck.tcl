# zu/libcheck.tcl -- what a zuloom Liberty must be: readable by the tools that
# use it (OpenSTA, Yosys) and shaped like the kit's dlrtp_1 entry, on the
# kit's grid.  Used by tests/cell_char.test.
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

# The arcs and tables a zuloom latch entry holds (pin names of cfglat_1;
# other leaves would bring their own recipe):
#   {pin related timing_type timing_sense {tables}}
proc zu::libcheck::arcs {P} {
    set D [dict get $P D]; set EN [dict get $P EN]; set RB [dict get $P RB]; set Q [dict get $P Q]
    return [list \
        [list $Q $D combinational positive_unate {cell_rise cell_fall rise_transition fall_transition}] \
        [list $Q $EN rising_edge non_unate {cell_rise cell_fall rise_transition fall_transition}] \
        [list $Q $RB clear positive_unate {cell_fall fall_transition}] \
        [list $D $EN setup_falling {} {rise_constraint fall_constraint}] \
        [list $D $EN hold_falling {} {rise_constraint fall_constraint}] \
        [list $RB $EN recovery_falling {} {rise_constraint}] \
        [list $RB $EN removal_falling {} {rise_constraint}] \
        [list $EN $EN min_pulse_width {} {rise_constraint}] \
        [list $RB $RB min_pulse_width {} {fall_constraint}]]
}

proc zu::libcheck::shape {lib cell corner} {
    set short [string map {zuloom__ ""} $cell]
    set P [dict create]
    foreach {role pin} [dict get $zu::char::recipes $short] { dict set P $role $pin }
    set bad {}
    if {[catch {zu::lib::cell $lib $cell} c]} { return [list $c] }
    # the kit's grid at this corner
    set kit [zu::lib::kit_cell $corner $zu::char::kit_cell]
    set kd [zu::lib::table $kit $zu::char::kit_cell Q D combinational cell_rise]
    set kc [zu::lib::table $kit $zu::char::kit_cell D GATE setup_falling rise_constraint]
    foreach arc [zu::libcheck::arcs $P] {
        lassign $arc pin rel type sense tables
        set groups {}
        if {[catch {zu::lib::timing_groups $lib $cell $pin} tg]} { lappend bad $tg; continue }
        foreach t $tg {
            if {[zu::lib::attr $t related_pin {}] eq $rel && [zu::lib::attr $t timing_type {}] eq $type} { lappend groups $t }
        }
        if {[llength $groups] != 1} { lappend bad "$pin/$rel $type: [llength $groups] timing groups, want 1"; continue }
        set t [lindex $groups 0]
        if {$sense ne "" && [zu::lib::attr $t timing_sense {}] ne $sense} {
            lappend bad "$pin/$rel $type: timing_sense '[zu::lib::attr $t timing_sense {}]', want $sense"
        }
        set have [lmap g [dict get $t groups] {dict get $g type}]
        if {[lsort $have] ne [lsort $tables]} { lappend bad "$pin/$rel $type: tables {$have}, want {$tables}" }
        foreach tn $tables {
            if {$tn ni $have} continue
            set tbl [zu::lib::table $lib $cell $pin $rel $type $tn]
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
    # the latch
    set latch [zu::lib::children $c latch]
    if {[llength $latch] != 1} {
        lappend bad "no latch group"
    } else {
        set l [lindex $latch 0]
        foreach {a v} [list enable [dict get $P EN] data_in [dict get $P D] clear "![dict get $P RB]"] {
            if {[zu::lib::attr $l $a {}] ne $v} { lappend bad "latch $a is '[zu::lib::attr $l $a {}]', want '$v'" }
        }
    }
    # pins: capacitances, internal power
    foreach role {D EN RB} {
        set pin [dict get $P $role]
        foreach w {capacitance rise_capacitance fall_capacitance} {
            if {[catch {zu::lib::pin_cap $lib $cell $pin $w} v] || ![string is double -strict $v] || $v <= 0} { lappend bad "$pin $w: $v" }
        }
        foreach w {rise_power fall_power} {
            if {[catch {zu::lib::power $lib $cell $pin {} $w} m]} { lappend bad $m }
        }
    }
    foreach role {D EN RB} {
        foreach w {rise_power fall_power} {
            if {[catch {zu::lib::power $lib $cell [dict get $P Q] [dict get $P $role] $w} m]} { lappend bad $m }
        }
    }
    # leakage: every reachable state (10) and the default, their mean
    set st [zu::lib::leakage_states $lib $cell]
    if {[dict size $st] != 10} { lappend bad "[dict size $st] leakage states, want 10" }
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
