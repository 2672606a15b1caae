# zu/signoff/function.tcl -- a cell's function after extraction: one vector file
# drives both the transistor netlist in ngspice and the Verilog model in
# iverilog, and the output read after every step must agree with the file's expected
# column and between the two.
#
# Vector file (tests/cases/<cell>.vectors):
#     inputs D RESET_B WL output Q        (first line: the columns)
#     0 0 0  0   # note                   (one row a step: inputs, expected output)
#     1 1 0  0  lasts 0.6   # note        (a step shorter than step_ns, in ns)
# Inputs move at the start of a step; the output is read sample_ns before its
# end (spec.tcl bench).  A step lasts step_ns unless its row says `lasts
# <ns>` (more than sample_ns): a flip-flop's clear released a short time
# before a clock edge, or an edge a short time before the release, is a
# short step followed by the step that moves the other input.

namespace eval zu::func {}

proc zu::func::read_vectors {path cell} {
    if {![file exists $path]} { error "no vector file $path" }
    set f [open $path]; set text [read $f]; close $f
    set inputs {}; set output {}; set rows {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set note [string trim [join [lrange [split $line #] 1 end] #]]
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} continue
        if {[lindex $line 0] eq "inputs"} {
            set o [lsearch -exact $line output]
            if {$o < 0 || $o != [llength $line] - 2} { error "$path:$n: header must read 'inputs <pins> output <pin>'" }
            set inputs [lrange $line 1 end-2]
            set output [lindex $line end]
            continue
        }
        if {![llength $inputs]} { error "$path:$n: a row before the 'inputs ... output ...' header" }
        # a step's own length: "lasts <ns>" after the values
        set lasts [zu::bench::bench_value step_ns]
        if {[llength $line] >= 2 && [lindex $line end-1] eq "lasts"} {
            set lasts [lindex $line end]
            set line [lrange $line 0 end-2]
            set s [zu::bench::bench_value sample_ns]
            if {![string is double -strict $lasts] || !($lasts > $s)} {
                error "$path:$n: 'lasts $lasts' is not a length in ns above sample_ns ($s)"
            }
        }
        if {[llength $line] != [llength $inputs] + 1} { error "$path:$n: [llength $line] values, want [expr {[llength $inputs] + 1}]" }
        foreach v $line { if {$v ni {0 1}} { error "$path:$n: value '$v' is not 0 or 1" } }
        lappend rows [list [lrange $line 0 end-1] [lindex $line end] $note $n $lasts]
    }
    if {![llength $rows]} { error "$path: no vectors" }
    set vec [dict create path $path inputs $inputs output $output rows $rows]
    if {[lsort [concat $inputs [list $output]]] ne [lsort [zu::cell::pins $cell]]} {
        error "$path: columns {$inputs $output} are not the pins of $cell {[zu::cell::pins $cell]}"
    }
    switch -- [zu::cell::kind $cell] {
        latch    { zu::func::check_races $vec [zu::cell::roles $cell] }
        flipflop { zu::func::check_edge_races $vec [zu::cell::roles $cell] }
    }
    return $vec
}

# The start of every step and the end of the last (ns): {starts end}.
proc zu::func::step_starts {vec} {
    set t 0.0
    set starts {}
    foreach row [dict get $vec rows] {
        lappend starts $t
        set t [expr {$t + [lindex $row 4]}]
    }
    return [list $starts $t]
}

# A step that closes a latch's enable while its data moves (a hold race) or
# releases its clear while the enable closes (a removal race) has no defined
# outcome: refuse it rather than compare two models on it.  P: the latch's
# roles (zu::cell::roles).
proc zu::func::check_races {vec P} {
    set ins [dict get $vec inputs]
    set en [dict get $P EN]; set dp [dict get $P D]; set rb [dict get $P RB]
    set iw [lsearch -exact $ins $en]; set id [lsearch -exact $ins $dp]; set ir [lsearch -exact $ins $rb]
    set prev {}
    foreach row [dict get $vec rows] {
        set v [lindex $row 0]
        if {$prev ne ""} {
            set wl_falls [expr {[lindex $prev $iw] == 1 && [lindex $v $iw] == 0}]
            if {$wl_falls && $id >= 0 && [lindex $prev $id] != [lindex $v $id]} {
                error "[dict get $vec path]:[lindex $row 3]: $en falls while $dp changes (hold race)"
            }
            if {$wl_falls && $ir >= 0 && [lindex $prev $ir] != [lindex $v $ir]} {
                error "[dict get $vec path]:[lindex $row 3]: $en falls while $rb changes (removal race)"
            }
        }
        set prev $v
    }
}

# A flip-flop's races (P: its roles, zu::cell::roles): its clock moving in
# a step where its data moves (the data against either edge: a setup or hold
# race), or rising in a step where its clear is released (a recovery or
# removal race), has no defined outcome: refuse it rather than compare two
# models on it.
proc zu::func::check_edge_races {vec P} {
    set ins [dict get $vec inputs]
    set clk [dict get $P CLK]; set dp [dict get $P D]; set rb [dict get $P RB]
    set ic [lsearch -exact $ins $clk]; set id [lsearch -exact $ins $dp]; set ir [lsearch -exact $ins $rb]
    set prev {}
    foreach row [dict get $vec rows] {
        set v [lindex $row 0]
        if {$prev ne ""} {
            set clk_moves [expr {[lindex $prev $ic] != [lindex $v $ic]}]
            set clk_rises [expr {[lindex $prev $ic] == 0 && [lindex $v $ic] == 1}]
            if {$clk_moves && $id >= 0 && [lindex $prev $id] != [lindex $v $id]} {
                error "[dict get $vec path]:[lindex $row 3]: $clk moves while $dp changes (setup or hold race)"
            }
            if {$clk_rises && $ir >= 0 && [lindex $prev $ir] == 0 && [lindex $v $ir] == 1} {
                error "[dict get $vec path]:[lindex $row 3]: $clk rises while $rb is released (recovery or removal race)"
            }
        }
        set prev $v
    }
}

# A flip-flop's vectors against its timing constraints (P: its roles): for
# every rising edge of the clock with the clear released, the nearest change
# of the data before it (setup) and after it (hold) and the release of the
# clear before it (recovery); for every rising edge during the clear, the
# release after it (removal).  Returns a list of {type table ns step}: the
# Liberty timing_type and table (rise_constraint for a rising data or
# clear, fall_constraint for a falling data) the interval between the two
# ramps' starts (both edge_ns long) must exceed, and the step of the edge.
proc zu::func::edge_intervals {vec P} {
    set ins [dict get $vec inputs]
    set ic [lsearch -exact $ins [dict get $P CLK]]
    set id [lsearch -exact $ins [dict get $P D]]
    set ir [lsearch -exact $ins [dict get $P RB]]
    set starts [lindex [zu::func::step_starts $vec] 0]
    set rows [dict get $vec rows]
    # every change: {step input from to}
    set moves {}
    for {set k 1} {$k < [llength $rows]} {incr k} {
        foreach i [list $ic $id $ir] {
            set a [lindex $rows [expr {$k - 1}] 0 $i]; set b [lindex $rows $k 0 $i]
            if {$a != $b} { lappend moves [list $k $i $a $b] }
        }
    }
    set out {}
    foreach e $moves {
        lassign $e k i a b
        if {$i != $ic || $b != 1} continue
        set tc [lindex $starts $k]
        set released [expr {[lindex $rows $k 0 $ir] == 1}]
        set before {}; set after {}
        foreach m $moves {
            lassign $m j mi ma mb
            if {$mi == $ic} continue
            if {$j < $k} { dict set before $mi $m } elseif {$j > $k && ![dict exists $after $mi]} { dict set after $mi $m }
        }
        set tbl {{m} { expr {[lindex $m 3] == 1 ? "rise_constraint" : "fall_constraint"} }}
        if {$released} {
            if {[dict exists $before $id]} {
                set m [dict get $before $id]
                lappend out [list setup_rising [apply $tbl $m] [expr {$tc - [lindex $starts [lindex $m 0]]}] $k]
            }
            if {[dict exists $after $id]} {
                set m [dict get $after $id]
                lappend out [list hold_rising [apply $tbl $m] [expr {[lindex $starts [lindex $m 0]] - $tc}] $k]
            }
            if {[dict exists $before $ir] && [lindex [dict get $before $ir] 3] == 1} {
                set m [dict get $before $ir]
                lappend out [list recovery_rising rise_constraint [expr {$tc - [lindex $starts [lindex $m 0]]}] $k]
            }
        } elseif {[dict exists $after $ir] && [lindex [dict get $after $ir] 3] == 1} {
            set m [dict get $after $ir]
            lappend out [list removal_rising rise_constraint [expr {[lindex $starts [lindex $m 0]] - $tc}] $k]
        }
    }
    return $out
}

# The least interval of each timing type and table among intervals
# ({type table ns step}, zu::func::edge_intervals): a dict {type table} ->
# {ns step}, the first such step where two are equal.
proc zu::func::tightest {intervals} {
    set tight {}
    foreach iv $intervals {
        lassign $iv type table ns k
        set key [list $type $table]
        if {![dict exists $tight $key] || $ns < [lindex [dict get $tight $key] 0]} { dict set tight $key [list $ns $k] }
    }
    return $tight
}

# The flip-flop's vectors against a Liberty file's constraints of the cell
# at spec.tcl's constraint point (verilog_point constraint: both slews at
# index [0], the grid's smallest and the nearest to the bench's edge_ns
# ramps): the tightest interval of each timing type and table must exceed
# its constraint.  Returns one line a type and table; raises an error
# listing every interval inside its window.
proc zu::func::check_windows {vec P libfile cell} {
    set lib [zu::lib::read $libfile]
    set full [zu::full_name $cell]
    set tight [zu::func::tightest [zu::func::edge_intervals $vec $P]]
    set clk [dict get $P CLK]
    set pin_of [dict create setup_rising [dict get $P D] hold_rising [dict get $P D] \
        recovery_rising [dict get $P RB] removal_rising [dict get $P RB]]
    set lines {}; set bad {}
    foreach key [lsort [dict keys $tight]] {
        lassign $key type table
        lassign [dict get $tight $key] ns k
        set t [zu::lib::table $lib $full [dict get $pin_of $type] $clk $type $table]
        set i1 [dict get $zu::spec::verilog_point constraint index_1]
        set i2 [dict get $zu::spec::verilog_point constraint index_2]
        set lim [lindex [dict get $t values] $i1 $i2]
        set line [format "%-16s %-15s tightest %.3f ns (edge of step %d), %s %.4f ns at slews %s/%s ns" \
            $type $table $ns $k [file tail $libfile] $lim [lindex [dict get $t index_1] $i1] [lindex [dict get $t index_2] $i2]]
        if {!($ns > $lim)} { lappend bad "$line  <-- inside the window" }
        lappend lines $line
    }
    if {![llength $lines]} { error "[dict get $vec path]: no clock edge with a data change or clear release to check" }
    if {[llength $bad]} { error "[llength $bad] interval(s) inside their constraint:\n[join $bad \n]" }
    return [join $lines \n]
}

# PWL text of one input: the row-0 value from t=0, each change a ramp of
# edge_ns starting at its step's start.
proc zu::func::pwl {vec pin vdd} {
    set edge [zu::bench::bench_value edge_ns]
    set i [lsearch -exact [dict get $vec inputs] $pin]
    set rows [dict get $vec rows]
    set v0 [lindex $rows 0 0 $i]
    set pts [list 0 [expr {$v0 * $vdd}]]
    set prev $v0
    foreach row $rows t [lindex [zu::func::step_starts $vec] 0] {
        set v [lindex $row 0 $i]
        if {$v != $prev} {
            lappend pts [format %.4fn $t] [expr {$prev * $vdd}] [format %.4fn [expr {$t + $edge}]] [expr {$v * $vdd}]
        }
        set prev $v
    }
    return "PWL([join $pts { }])"
}

proc zu::func::sample_times {vec} {
    set s [zu::bench::bench_value sample_ns]
    set out {}
    foreach row [dict get $vec rows] t [lindex [zu::func::step_starts $vec] 0] {
        lappend out [expr {$t + [lindex $row 4] - $s}]
    }
    return $out
}

# The ngspice deck of a vector run on an extracted netlist at a corner.
proc zu::func::deck {vec netlist corner {swap {}}} {
    set vdd [zu::spec::corner $corner vdd]
    set tstop [lindex [zu::func::step_starts $vec] 1]
    set d "* function bench: [file tail [dict get $vec path]] on [file tail [dict get $netlist path]], corner $corner\n"
    append d [zu::spice::corner_lines $corner]
    append d ".include \"[file normalize [dict get $netlist path]]\"\n"
    append d "VPWR vpwr 0 $vdd\nVPB vpb 0 $vdd\nVGND vgnd 0 0\nVNB vnb 0 0\n"
    foreach pin [dict get $vec inputs] {
        append d "V$pin [string tolower $pin] 0 [zu::func::pwl $vec $pin $vdd]\n"
    }
    set out [string tolower [dict get $vec output]]
    append d "CL $out 0 [zu::bench::bench_value load_pf]p\n"
    append d "[zu::bench::instance $netlist $swap]\n"
    append d ".tran 1p ${tstop}n 0 [zu::bench::bench_value max_step_ns]n\n"
    set k 0
    foreach t [zu::func::sample_times $vec] {
        append d ".meas tran q_$k find v($out) at=[format %.4f $t]n\n"
        incr k
    }
    append d ".end\n"
    return $d
}

# Logic value of a voltage: 1 above the upper threshold, 0 below the lower
# (spec.tcl thresholds, as fractions of VDD), X between.
proc zu::func::logic {v vdd} {
    set lo [expr {[dict get $zu::spec::thresholds slew_lower] * $vdd}]
    set hi [expr {[dict get $zu::spec::thresholds slew_upper] * $vdd}]
    if {$v >= $hi} { return 1 }
    if {$v <= $lo} { return 0 }
    return x
}

# The output after every step from ngspice: a list of {logic volts}.
proc zu::func::spice_q {vec netlist corner dir {swap {}}} {
    set n [llength [dict get $vec rows]]
    set want {}
    for {set k 0} {$k < $n} {incr k} { lappend want q_$k }
    set tag $corner[expr {[llength $swap] ? "_swapped" : ""}]
    set res [zu::bench::ngspice $dir function_$tag [zu::func::deck $vec $netlist $corner $swap] $want]
    set vdd [zu::spec::corner $corner vdd]
    set out {}
    foreach k $want {
        set v [dict get $res $k]
        lappend out [list [zu::func::logic $v $vdd] $v]
    }
    return $out
}

# The Verilog testbench of a vector file for a module.  Its timescale is
# 1ps/1ps: iverilog truncates specify path delays to the time unit of the
# module that drives the inputs, so a ns testbench would lose them.
proc zu::func::testbench {vec module} {
    set s [expr {round([zu::bench::bench_value sample_ns] * 1000)}]
    set ins [dict get $vec inputs]
    set o [dict get $vec output]
    set t "`timescale 1ps/1ps\nmodule zu_function_tb;\n"
    append t "    reg [join $ins {, }];\n    wire $o;\n"
    set conn {}
    foreach p [concat $ins [list $o]] { lappend conn ".$p\($p\)" }
    append t "    $module dut ([join $conn {, }]);\n    initial begin\n"
    set k 0
    foreach row [dict get $vec rows] {
        set assigns {}
        foreach p $ins v [lindex $row 0] { lappend assigns "$p = 1'b$v;" }
        set step [expr {round([lindex $row 4] * 1000)}]
        append t "        [join $assigns { }] #[expr {$step - $s}] \$display(\"OUT %0d %b\", $k, $o); #$s;\n"
        incr k
    }
    append t "        \$finish;\n    end\nendmodule\n"
    return $t
}

# The output after every step from iverilog on the given model files.
proc zu::func::verilog_q {vec module vfiles dir} {
    zu::need_tool iverilog vvp
    file mkdir $dir
    set tb [file join $dir function_tb.v]
    set f [open $tb w]; puts $f [zu::func::testbench $vec $module]; close $f
    set sim [file join $dir function_tb.vvp]
    if {[catch {exec iverilog -gspecify -o $sim $tb {*}$vfiles 2>@1} msg]} {
        error "iverilog failed on $tb: $msg"
    }
    set out [exec vvp -n $sim 2>@1]
    set q {}
    foreach {-> k v} [regexp -all -line -inline {^OUT (\d+) (\S+)$} $out] { lappend q $v }
    if {[llength $q] != [llength [dict get $vec rows]]} {
        error "vvp printed [llength $q] samples, want [llength [dict get $vec rows]]:\n$out"
    }
    return $q
}

# Compare sample lists (named) row by row.  Returns a report line a row;
# raises an error listing every row where they differ.
proc zu::func::compare {vec named} {
    set rows [dict get $vec rows]
    set bad {}
    set report {}
    for {set k 0} {$k < [llength $rows]} {incr k} {
        set vals {}
        set line [format "step %2d  in [dict get $vec inputs] = %s" $k [lindex $rows $k 0]]
        if {[lindex $rows $k 4] != [zu::bench::bench_value step_ns]} { append line "  (lasts [lindex $rows $k 4] ns)" }
        foreach {name list} $named {
            set v [lindex $list $k]
            lappend vals [lindex $v 0]
            append line "  $name=[join $v /]"
        }
        append line "  # [lindex $rows $k 2]"
        if {[llength [lsort -unique $vals]] != 1} { lappend bad "$line  <-- differ" }
        lappend report $line
    }
    if {[llength $bad]} { error "[llength $bad] of [llength $rows] steps differ:\n[join $bad \n]" }
    return [join $report \n]
}

# ---- a tri-state driver on a shared net ----------------------------------------
# Two copies of the extracted netlist drive one net (its own load and a weak
# pull of tristate_pull_ohm to a rail).  Each has its own data input, the two
# toggling in different patterns, and its own enable.  Phases of phase_ns:
#   both disabled, pulled down; both disabled, pulled up: the net follows
#   the pull whatever the data inputs do;
#   one enabled, then the other: the net follows the enabled one's data.
# The net is read in the second half of every data step (two a phase).
# Returns one line a sample; an error lists every sample that is wrong.
namespace eval zu::func { variable tristate_pull_ohm 100e3 }

proc zu::func::tristate_bus {netlist corner dir cell} {
    variable tristate_pull_ohm
    set tp [zu::char::tristate::pins $cell]
    set a [lindex [dict get $tp data] 0]; set en [dict get $tp en]; set z [dict get $tp out]
    set on [dict get $tp active]; set off [expr {!$on}]
    set vdd [zu::spec::corner $corner vdd]
    set step [zu::bench::bench_value step_ns]
    set e [zu::bench::bench_value edge_ns]
    # phases: {pull en1 en2 follows}; data of copy 1: 0 1 a phase, copy 2: 1 0
    set phases [list {0 0 0 pull} {1 0 0 pull} [list 0 1 0 1] [list 1 0 1 2]]
    set pull {}; set en1 {}; set en2 {}; set a1 {}; set a2 {}
    set samples {}
    set t 0.0
    foreach ph $phases {
        lassign $ph pv e1 e2 who
        foreach {d1 d2} {0 1 1 0} {
            lappend pull $t $pv; lappend en1 $t [expr {$e1 ? $on : $off}]; lappend en2 $t [expr {$e2 ? $on : $off}]
            lappend a1 $t $d1; lappend a2 $t $d2
            set want [expr {$who eq "pull" ? $pv : ($who == 1 ? $d1 : $d2)}]
            lappend samples [list [expr {$t + 0.8 * $step}] $want $ph $d1 $d2]
            set t [expr {$t + $step}]
        }
    }
    set pwl {{pts vdd e} {
        set out {}; set last {}
        foreach {t v} $pts {
            if {$last eq ""} { lappend out 0 [expr {$v * $vdd}] } elseif {$v != $last} {
                lappend out [format %.4fn $t] [expr {$last * $vdd}] [format %.4fn [expr {$t + $e}]] [expr {$v * $vdd}]
            }
            set last $v
        }
        return "PWL([join $out { }])"
    }}
    set d "* tri-state bus bench: two [dict get $netlist cell] on one net, corner $corner\n"
    append d [zu::spice::corner_lines $corner]
    append d ".include \"[file normalize [dict get $netlist path]]\"\n"
    append d "VPWR vpwr 0 $vdd\nVPB vpb 0 $vdd\nVGND vgnd 0 0\nVNB vnb 0 0\n"
    append d "VPULL pull 0 [apply $pwl $pull $vdd $e]\nRPULL bus pull $tristate_pull_ohm\n"
    append d "CBUS bus 0 [zu::bench::bench_value load_pf]p\n"
    foreach k {1 2} src [list $a1 $a2] ens [list $en1 $en2] {
        append d "V${a}$k [string tolower $a]$k 0 [apply $pwl $src $vdd $e]\n"
        append d "V${en}$k [string tolower $en]$k 0 [apply $pwl $ens $vdd $e]\n"
        append d "[zu::bench::instance $netlist [dict create $a [string tolower $a]$k $en [string tolower $en]$k $z bus] X$k]\n"
    }
    append d ".tran 1p ${t}n 0 [zu::bench::bench_value max_step_ns]n\n"
    set k 0
    foreach s $samples { append d ".meas tran s$k find v(bus) at=[format %.4f [lindex $s 0]]n\n"; incr k }
    append d ".end\n"
    set want {}
    for {set k 0} {$k < [llength $samples]} {incr k} { lappend want s$k }
    set res [zu::bench::ngspice $dir tristate_bus_$corner $d $want]
    set lines {}; set bad {}
    set k 0
    foreach s $samples {
        lassign $s ts want ph d1 d2
        set v [dict get $res s$k]
        set got [zu::func::logic $v $vdd]
        set line [format "%5.1f ns  pull %d  %s1=%d %s2=%d  %s1=%d %s2=%d: net %.3f V (%s), want %d" $ts [lindex $ph 0] \
            $en [lindex $ph 1] $en [lindex $ph 2] $a $d1 $a $d2 $v $got $want]
        if {$got ne $want} { lappend bad $line }
        lappend lines $line
        incr k
    }
    if {[llength $bad]} { error "[llength $bad] of [llength $samples] samples wrong:\n[join $bad \n]" }
    return [join $lines \n]
}
