# zu/block/sta.tcl -- the block's timing: the OpenSTA script of one corner
# (the final netlist, the kit's and our Liberty, the SPEF), its log read as
# numbers, and the verdict: setup, hold, each latch's closing-edge margin
# (time borrowing read, not hidden), no pin of our cell unclocked or
# unconstrained, no slew/cap/fanout/pulse-width violator.  Our latch's pins
# are reached by role (zu::cell::roles: D data, EN enable, RB clear, Q
# output), never by name.  Also a damaged copy of a Liberty for the tests,
# its delays scaled, which STA must see.

# ---------------------------------------------------------------- timing

# The part of an OpenSTA script that the block's and the tile's share, in
# sections zu::block_sta_parse reads: check_setup, worst slack both ways,
# every endpoint both ways (unconstrained ones included).
proc zu::sta_checks_text {} {
    return {
puts "ZU-BEGIN check_setup"
check_setup -verbose
puts "ZU-END check_setup"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
foreach zu_w {max min} {
    puts "ZU-BEGIN endpoints $zu_w"
    report_checks -path_delay $zu_w -group_path_count 100000 -endpoint_path_count 1 -format end -digits 4 -unconstrained
    puts "ZU-END endpoints"
}
}
}

# The OpenSTA script of one corner.  o may override libs (our Liberty
# files), sdc, spef, netlist.
proc zu::block_sta_script {d corner {o {}}} {
    set p [zu::block_paths $d]
    set o [dict merge [dict create libs [dict get $d libs $corner] sdc [dict get $p sdc] \
        spef [dict get [zu::block_spefs $d] $corner] netlist [dict get $p netlist]] $o]
    set cell [dict get $d cell]
    set s "# sign-off timing of [dict get $d name] at corner $corner (zu::block_sta_script)\n"
    append s "read_liberty [list [zu::block_kit_lib $corner]]\n"
    foreach l [dict get $o libs] { append s "read_liberty [list $l]\n" }
    append s "read_verilog [list [dict get $o netlist]]\n"
    append s "link_design [dict get $d name]\n"
    append s "read_sdc [list [dict get $o sdc]]\n"
    append s "set_propagated_clock \[all_clocks\]\n"
    append s "read_spef [list [dict get $o spef]]\n"
    append s [zu::sta_checks_text]
    append s {
puts "ZU-BEGIN violators"
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators -digits 4
puts "ZU-END violators"
}
    append s "set zu_cell [list $cell]\n"
    append s "set zu_pins [list [dict get $d pins]]\n"
    append s {
set zu_insts [get_cells -hierarchical -filter "ref_name == $zu_cell" *]
puts "ZU-LATCHES [llength $zu_insts]"
foreach zu_i $zu_insts {
    set zu_n [get_full_name $zu_i]
    foreach zu_role {D RB EN} {
        set zu_p [get_pins -of_objects $zu_i -filter "lib_pin_name == [dict get $zu_pins $zu_role]"]
        if {[llength $zu_p] != 1} { puts [list ZU-LATCH $zu_n $zu_role none none none 0]; continue }
        puts [list ZU-LATCH $zu_n $zu_role [get_full_name $zu_p] [get_property $zu_p slack_max] [get_property $zu_p slack_min] [llength [get_property $zu_p clocks]]]
    }
    set zu_d [get_pins -of_objects $zu_i -filter "lib_pin_name == [dict get $zu_pins D]"]
    puts "ZU-BEGIN latch $zu_n"
    report_checks -to $zu_d -path_delay max -format full -digits 4
    puts "ZU-END latch"
}
# Every pin of every zuloom instance: constrained (finite slack both ways)
# or carrying a clock.
foreach zu_x [get_cells -hierarchical -filter "ref_name =~ zuloom__*" *] {
    foreach zu_p [get_pins -of_objects $zu_x] {
        set zu_dir [get_property $zu_p direction]
        if {$zu_dir ni {input output tristate}} continue
        puts [list ZU-PIN [get_full_name $zu_x] [get_property $zu_x ref_name] [get_property $zu_p lib_pin_name] $zu_dir \
            [get_property $zu_p slack_max] [get_property $zu_p slack_min] [llength [get_property $zu_p clocks]]]
    }
}
# One arc of our cell, as STA computes it: proof it reads our Liberty.
set zu_i [lindex [lsort [lmap zu_x $zu_insts {get_full_name $zu_x}]] 0]
if {$zu_i ne ""} {
    puts "ZU-BEGIN arc $zu_i"
    report_dcalc -from [get_pins $zu_i/[dict get $zu_pins EN]] -to [get_pins $zu_i/[dict get $zu_pins Q]] -digits 4
    puts "ZU-END arc"
}
puts "ZU-BEGIN paths"
report_checks -path_delay max -format full_clock_expanded -digits 4 -fields {slew cap fanout}
report_checks -path_delay min -format full_clock_expanded -digits 4 -fields {slew cap fanout}
puts "ZU-END paths"
}
    return $s
}

proc zu::block_sta_run {d corner log {o {}}} {
    zu::need_tool sta
    file mkdir [file dirname $log]
    return [zu::block_tool sta [zu::block_sta_script $d $corner $o] $log]
}

# Sections "ZU-BEGIN <tag> ..." to "ZU-END" of a tool's output: list of
# {tag arg text}.
proc zu::block_sections {out} {
    set res {}
    set cur ""
    foreach line [split $out \n] {
        if {[regexp {^ZU-BEGIN (\S+) ?(.*)$} $line -> tag arg]} { set cur [list $tag $arg]; set buf {}; continue }
        if {[regexp {^ZU-END} $line] && $cur ne ""} { lappend res [list {*}$cur [join $buf \n]]; set cur ""; continue }
        if {$cur ne ""} { lappend buf $line }
    }
    return $res
}

proc zu::block_num {v} {
    if {[string is double -strict $v]} { return $v }
    return none
}

# A finite number (Tcl takes "INF", STA's unconstrained slack, as a double).
proc zu::block_finite {v} {
    return [expr {[string is double -strict $v] && ![string match -nocase *inf* $v] && ![string match -nocase *nan* $v]}]
}

# An STA log as numbers.  Keys: wns_max, wns_min (report_worst_slack),
# check_setup (its warning lines), endpoints_max / endpoints_min
# ({pin group slack}), unconstrained (endpoints in group unconstrained),
# violators (lines), latches (count), latch (name -> {D {pin max min
# clocks} RB {...} EN {...} margin m borrow b slack s}, by role), arc (the
# delays STA gives one latch's EN->Q arc, rise and fall), pins (every pin of
# every zuloom instance: {inst cell pin dir max min clocks}).
proc zu::block_sta_parse {out} {
    set r [dict create wns_max none wns_min none check_setup {} endpoints_max {} endpoints_min {} \
        unconstrained {} violators {} latches 0 latch {} arc {} pins {}]
    if {[regexp -line {^worst slack max (\S+)} $out -> v]} { dict set r wns_max [zu::block_num $v] }
    if {[regexp -line {^worst slack min (\S+)} $out -> v]} { dict set r wns_min [zu::block_num $v] }
    if {[regexp -line {^ZU-LATCHES (\d+)} $out -> n]} { dict set r latches $n }
    foreach line [split $out \n] {
        if {[string match "ZU-PIN *" $line]} {
            lassign [lrange $line 1 end] inst ref pin dir mx mn nc
            dict lappend r pins [dict create inst $inst cell $ref pin $pin dir $dir max [zu::block_num $mx] min [zu::block_num $mn] clocks $nc]
        }
        if {[string match "ZU-LATCH *" $line]} {
            lassign [lrange $line 1 end] name role pin mx mn nc
            dict set r latch $name $role [dict create pin $pin max [zu::block_num $mx] min [zu::block_num $mn] clocks $nc]
        }
    }
    foreach sec [zu::block_sections $out] {
        lassign $sec tag arg text
        switch -- $tag {
            check_setup {
                foreach l [split $text \n] { if {[string trim $l] ne ""} { dict lappend r check_setup [string trim $l] } }
            }
            endpoints {
                set group ""
                foreach l [split $text \n] {
                    if {[regexp {^(?:max|min)_delay/(?:setup|hold) group (\S+)} $l -> group]} continue
                    if {[regexp {^(\S+) \(.*\)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)\s*$} $l -> pin req act slack]
                        || [regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)\s*$} $l -> pin req act slack]} {
                        dict lappend r endpoints_$arg [list $pin $group [zu::block_num $slack]]
                        if {$group eq "unconstrained"} { dict lappend r unconstrained $pin }
                    }
                }
            }
            violators {
                foreach l [split $text \n] { if {[string match *VIOLATED* $l]} { dict lappend r violators [string trim $l] } }
            }
            latch {
                set slack none; set mx ""; set ac ""
                regexp -line {^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)} $text -> slack
                regexp -line {^max time borrow\s+(\S+)} $text -> mx
                regexp -line {^actual time borrow\s+(\S+)} $text -> ac
                set slack [zu::block_num $slack]
                if {$mx ne "" && $ac ne "" && [zu::block_finite $slack] && $slack >= 0} {
                    set margin [expr {$mx - $ac}]
                    set borrow $ac
                } else {
                    set margin $slack
                    set borrow 0.0
                }
                if {[dict exists $r latch $arg]} {
                    dict set r latch $arg margin $margin
                    dict set r latch $arg borrow $borrow
                    dict set r latch $arg slack $slack
                }
            }
            arc {
                dict set r arc [lmap {- v} [regexp -all -inline -line {^Delay = (\S+)} $text] {set v}]
            }
        }
    }
    return $r
}

# The slack floor: value >= spec's slack_min_ns passes.
proc zu::block_slack_verdict {what value} {
    set floor [zu::block_spec slack_min_ns]
    if {![zu::block_finite $value]} { error "$what: no finite slack ($value)" }
    if {$value < $floor} { error "$what: slack $value ns, below the floor $floor ns" }
    return "$what: slack $value ns (floor $floor ns)"
}

# The timing verdict on a parsed STA log: a list of faults, empty when met.
#  - worst setup over every endpoint but the latches' D (those borrow and
#    show 0), each latch's closing-edge margin, worst hold: >= the floor
#  - as many latches as the design has rows; each data (D) and clear (RB)
#    pin constrained both ways (finite setup- and hold-side slack), each
#    enable (EN) carrying a clock
#  - every pin of every zuloom instance constrained both ways (finite
#    setup- and hold-side slack through it) or reached by a clock
#  - check_setup -verbose silent, no unconstrained endpoint, no violator
# d: the design (its rows; its pins, by which each fault names a pin).
proc zu::block_timing_faults {r d} {
    set rows [dict get $d rows]
    set bad {}
    set worst [zu::block_worst_other $r]
    if {$worst eq ""} {
        lappend bad "no constrained setup endpoint besides the latches"
    } elseif {[catch {zu::block_slack_verdict "setup at [lindex $worst 0]" [lindex $worst 1]} e]} { lappend bad $e }
    foreach {k what} {wns_max "worst setup (report_worst_slack)" wns_min "worst hold"} {
        if {[catch {zu::block_slack_verdict $what [dict get $r $k]} e]} { lappend bad $e }
    }
    if {[dict get $r latches] != $rows} { lappend bad "[dict get $r latches] latches timed, the design has $rows" }
    dict for {n e} [dict get $r latch] {
        foreach role {D RB} {
            set pin [zu::block_pin $d $role]
            if {![dict exists $e $role]} { lappend bad "$n $pin: no such pin"; continue }
            foreach w {max min} {
                set v [dict get $e $role $w]
                if {![zu::block_finite $v]} { lappend bad "$n $pin: unconstrained ($w slack $v)" }
            }
        }
        if {![dict exists $e EN] || [dict get $e EN clocks] < 1} { lappend bad "$n [zu::block_pin $d EN]: no clock reaches it (unclocked)" }
        if {![dict exists $e margin]} { lappend bad "$n: no setup path to D reported"; continue }
        if {[catch {zu::block_slack_verdict "$n closing-edge margin" [dict get $e margin]} err]} { lappend bad $err }
    }
    foreach p [dict get $r pins] {
        if {[dict get $p clocks] > 0} continue
        if {![zu::block_finite [dict get $p max]] || ![zu::block_finite [dict get $p min]]} {
            lappend bad "[dict get $p inst]/[dict get $p pin] ([dict get $p cell]): unconstrained and unclocked (slack [dict get $p max] / [dict get $p min])"
        }
    }
    if {![llength [dict get $r pins]]} { lappend bad "no pin of a zuloom cell timed" }
    foreach l [dict get $r check_setup] { lappend bad "check_setup: $l" }
    foreach p [lsort -unique [dict get $r unconstrained]] { lappend bad "unconstrained endpoint $p" }
    foreach l [dict get $r violators] { lappend bad "violator: $l" }
    return $bad
}

# Smallest closing-edge margin and largest borrow over the latches.
proc zu::block_latch_extremes {r} {
    set m ""; set b ""; set who ""
    dict for {n e} [dict get $r latch] {
        if {![dict exists $e margin] || ![zu::block_finite [dict get $e margin]]} continue
        if {$m eq "" || [dict get $e margin] < $m} { set m [dict get $e margin]; set who $n }
        if {$b eq "" || [dict get $e borrow] > $b} { set b [dict get $e borrow] }
    }
    return [list $m $b $who]
}

# Worst setup slack {pin slack} over the constrained endpoints other than
# the latches' D pins (those borrow and show 0; their margin is read apart).
proc zu::block_worst_other {r} {
    set dpins {}
    dict for {n e} [dict get $r latch] { if {[dict exists $e D pin]} { lappend dpins [dict get $e D pin] } }
    set w ""
    foreach e [dict get $r endpoints_max] {
        lassign $e pin group slack
        if {$group eq "unconstrained" || $pin in $dpins} continue
        if {![zu::block_finite $slack]} { return [list $pin $slack] }
        if {$w eq "" || $slack < [lindex $w 1]} { set w [list $pin $slack] }
    }
    return $w
}

# ---------------------------------------------------------------- Liberty copies

# A damaged copy of Liberty lib, for the tests: every cell_rise and
# cell_fall table of cell multiplied by factor (STA must see the change).
proc zu::block_lib_scale {lib cell factor out} {
    set t [zu::so_slurp $lib]
    # \x7b: the group's opening brace (a literal one would upset Tcl's brace count).
    if {![regexp -indices "cell\\s*\\(\\s*\"?${cell}\"?\\s*\\)\\s*\\x7b" $t m]} { error "no cell $cell in $lib" }
    set start [lindex $m 1]
    # i: just past the group's closing brace.
    set i [expr {[zu::lib::brace_end $t $start] + 1}]
    # body: the cell group, from its opening brace to its closing one.
    set body [string range $t $start [expr {$i - 1}]]
    set new ""; set pos 0; set tables 0
    foreach {whole vals} [regexp -all -inline -indices {(?:cell_rise|cell_fall)\s*\([^)]*\)\s*\{[^\}]*?values\s*\(([^;]*)\)\s*;} $body] {
        lassign $vals a b
        append new [string range $body $pos [expr {$a - 1}]]
        set v [string range $body $a $b]
        set q 0
        foreach num [regexp -all -inline -indices {[-+]?(?:\d+\.\d*|\.\d+|\d+)(?:[eE][-+]?\d+)?} $v] {
            append new [string range $v $q [expr {[lindex $num 0] - 1}]]
            append new [format %.10g [expr {[string range $v {*}$num] * $factor}]]
            set q [expr {[lindex $num 1] + 1}]
        }
        append new [string range $v $q end]
        set pos [expr {$b + 1}]
        incr tables
    }
    append new [string range $body $pos end]
    if {!$tables} { error "no cell_rise/cell_fall values in cell $cell of $lib" }
    zu::so_spit $out [string range $t 0 [expr {$start - 1}]]$new[string range $t $i end]
    return $tables
}
