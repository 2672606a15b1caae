# Gate: function after extraction.  The Magic-extracted netlist with
# parasitic R and C (zu::extract_cell ... rc) runs in ngspice at tt and ss
# (models, temperature, supply from spec.tcl) under tests/cases/<cell>.vectors;
# the output read after every step must equal the file's expected column and the
# Verilog model's (iverilog) under the same vectors.  Damage: a copy of the
# extracted netlist with the two nets its definition names (function_swap)
# exchanged must fail; so must a mux's select inverter cut, a clock gate's
# latch feedback cut and a flip-flop's master feedback cut.  A flip-flop's
# vectors are also held against the setup, hold, recovery and removal
# windows of the tt and ss Liberty in views/ (its short steps must lie
# outside them), with a Liberty written here 1 ps either side of them.
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. zuloom.tcl]

set fcells [expr {[info exists env(ZU_CELLS)] ? $env(ZU_CELLS) : [zu::cells]}]

proc function_expected {vec} {
    lmap r [dict get $vec rows] { list [lindex $r 1] }
}

foreach c $fcells {
    set full [zu::full_name $c]
    set fdir [zu::build_dir tests function $c]

    test function-$c-1 "$c: extracted R+C netlist at tt and ss, Verilog model and expected output agree after every step" -body {
        set vec [zu::func::read_vectors [file join $zu::root tests cases [zu::cell::bench $c vectors]] $c]
        set net [zu::bench::read_netlist [zu::bench::extracted $c rc] $full]
        set named [list expected [function_expected $vec] \
            verilog [zu::func::verilog_q $vec $full [list [zu::verilog::model_file $c]] $fdir]]
        foreach corner {tt ss} {
            lappend named $corner [zu::func::spice_q $vec $net $corner $fdir]
        }
        set report [zu::func::compare $vec $named]
        puts "cell_function: $c, [llength [dict get $vec rows]] steps of [zu::bench::bench_value step_ns] ns, output (logic/volts):\n$report"
        expr {[llength [split $report \n]] == [llength [dict get $vec rows]]}
    } -result 1

    set swap [zu::cell::bench $c function_swap]
    test function-$c-damage-1 "$c: a copy of the extracted netlist with [join $swap { and }] exchanged fails the same comparison" -body {
        set vec [zu::func::read_vectors [file join $zu::root tests cases [zu::cell::bench $c vectors]] $c]
        set copy [zu::bench::swap_nets_copy [zu::bench::extracted $c rc] \
            [file join $fdir damaged $full.swapped.spice] $full {*}$swap]
        set net [zu::bench::read_netlist $copy $full]
        set named [list expected [function_expected $vec] tt [zu::func::spice_q $vec $net tt [file join $fdir damaged]]]
        if {[catch {zu::func::compare $vec $named} m]} {
            puts "cell_function: the damaged copy ([join $swap { and }] exchanged) fails, as it must: $m"
            error $m
        }
        set m
    } -returnCodes error -match glob -result {* steps differ:*}

}

# fault-sel-cut and its kind: a cell whose definition names an inverter to
# cut (a mux's select inverter) fails the same comparison with that
# inverter's output cut in its R+C netlist (the TG gates it drove float).
foreach c $fcells {
    if {[zu::cell::bench $c cut_inverter {}] eq ""} continue
    set full [zu::full_name $c]
    set fdir [zu::build_dir tests function $c]
    test function-$c-damage-cut-inverter "$c: its [zu::cell::bench $c cut_inverter] inverter's output cut in the R+C netlist fails the comparison" -body {
        set vec [zu::func::read_vectors [file join $zu::root tests cases [zu::cell::bench $c vectors]] $c]
        lassign [zu::bench::cut_inverter_copy [zu::bench::extracted $c rc] [file join $fdir cut $full.cut.spice] \
            $full [zu::cell::bench $c cut_inverter]] copy net
        set named [list expected [function_expected $vec] tt [zu::func::spice_q $vec [zu::bench::read_netlist $copy $full] tt [file join $fdir cut]]]
        if {[catch {zu::func::compare $vec $named} m]} {
            puts "cell_function: the copy with $net cut fails, as it must: $m"
            error $m
        }
        set m
    } -returnCodes error -match glob -result {* steps differ:*}
}

# A clock gate with its latch's feedback cut (the NAND's output no longer
# reaches back into the latch: those gates tied low) fails the comparison.
foreach c $fcells {
    if {[zu::cell::kind $c] ne "clockgate"} continue
    set full [zu::full_name $c]
    set fdir [zu::build_dir tests function $c]
    test function-$c-damage-feedback "$c: its latch's feedback cut in the R+C netlist fails the comparison" -body {
        set vec [zu::func::read_vectors [file join $zu::root tests cases [zu::cell::bench $c vectors]] $c]
        lassign [zu::bench::cut_feedback_copy [zu::bench::extracted $c rc] [file join $fdir feedback $full.cut.spice] \
            $full [zu::cell::role $c GCLK]] copy devs
        set named [list expected [function_expected $vec] tt [zu::func::spice_q $vec [zu::bench::read_netlist $copy $full] tt [file join $fdir feedback]]]
        if {[catch {zu::func::compare $vec $named} m]} {
            puts "cell_function: the copy without feedback (devices $devs gated low) fails, as it must: $m"
            error $m
        }
        set m
    } -returnCodes error -match glob -result {* steps differ:*}
}

# A flip-flop with its master latch's feedback cut (the devices the master's
# output MB gates back towards the master node, found by topology, held off:
# the master node is left on its own charge while the clock is high) fails
# the comparison.
foreach c $fcells {
    if {[zu::cell::kind $c] ne "flipflop"} continue
    set full [zu::full_name $c]
    set fdir [zu::build_dir tests function $c]
    set P [zu::cell::roles $c]
    test function-$c-damage-master-feedback "$c: its master latch's feedback cut in the R+C netlist fails the comparison" -body {
        set vec [zu::func::read_vectors [file join $zu::root tests cases [zu::cell::bench $c vectors]] $c]
        lassign [zu::bench::feedback_off_copy [zu::bench::extracted $c rc] [file join $fdir master_feedback $full.cut.spice] \
            $full MB $P] copy devs
        set named [list expected [function_expected $vec] tt [zu::func::spice_q $vec [zu::bench::read_netlist $copy $full] tt [file join $fdir master_feedback]]]
        if {[catch {zu::func::compare $vec $named} m]} {
            puts "cell_function: the copy with the master's feedback cut (devices $devs held off) fails, as it must: $m"
            error $m
        }
        set m
    } -returnCodes error -match glob -result {* steps differ:*}

    # The vectors' edges against the constraints of the corners the bench
    # runs (the Liberty of views/, as the other gates read it): every data
    # change and clear release lies outside its setup, hold, recovery or
    # removal window, the short steps included.
    foreach corner {tt ss} {
        test function-$c-windows-$corner "$c: every edge of its vectors lies outside the $corner Liberty's setup, hold, recovery and removal windows" -body {
            set vec [zu::func::read_vectors [file join $zu::root tests cases [zu::cell::bench $c vectors]] $c]
            set report [zu::func::check_windows $vec $P [file join $zu::root views [zu::spec::corner $corner lib]] $c]
            puts "cell_function: $c vectors against the $corner constraints:\n$report"
            lsort [lmap l [split $report \n] {lrange $l 0 1}]
        } -result {{hold_rising fall_constraint} {hold_rising rise_constraint} {recovery_rising rise_constraint} {removal_rising rise_constraint} {setup_rising fall_constraint} {setup_rising rise_constraint}}
    }
}

# The window check's limit: a Liberty written here for the first flip-flop,
# every constraint at the point 1 ps under, or 1 ps over, the tightest
# interval of its vectors of that type and table: under passes, over fails,
# for each type and table alone.
proc function_window_lib {path cell P values} {
    set f [open $path w]
    puts $f "library (zu_window_case) \{\n    cell (\"[zu::full_name $cell]\") \{"
    foreach {pin types} [list [dict get $P D] {setup_rising hold_rising} [dict get $P RB] {recovery_rising removal_rising}] {
        puts $f "        pin (\"$pin\") \{\n            direction : \"input\";"
        foreach type $types {
            puts $f "            timing () \{"
            foreach table {fall_constraint rise_constraint} {
                if {![dict exists $values [list $type $table]]} continue
                set v [dict get $values [list $type $table]]
                puts $f "                $table (\"vio_2_2_1\") \{\n                    index_1(\"0.01, 0.5\");\n                    index_2(\"0.01, 0.5\");"
                puts $f "                    values(\"$v, 9\", \"9, 9\");\n                \}"
            }
            puts $f "                related_pin : \"[dict get $P CLK]\";\n                timing_type : \"$type\";\n            \}"
        }
        puts $f "        \}"
    }
    puts $f "    \}\n\}"
    close $f
    return $path
}
set wcells [lmap x [zu::cells] {expr {[zu::cell::kind $x] eq "flipflop" ? $x : [continue]}}]
if {[llength $wcells]} {
    set wc [lindex $wcells 0]
    test function-windows-limit "the window check: each constraint 1 ps under its tightest interval passes, 1 ps over fails and is named" -body {
        set P [zu::cell::roles $wc]
        set vec [zu::func::read_vectors [file join $zu::root tests cases [zu::cell::bench $wc vectors]] $wc]
        set tight [dict map {k v} [zu::func::tightest [zu::func::edge_intervals $vec $P]] {lindex $v 0}]
        set dir [zu::build_dir tests function windows]
        set under [dict map {k v} $tight {expr {$v - 0.001}}]
        set out [list [catch {zu::func::check_windows $vec $P [function_window_lib [file join $dir under.lib] $wc $P $under] $wc}]]
        dict for {k v} $tight {
            set over [dict replace $under $k [expr {$v + 0.001}]]
            set rc [catch {zu::func::check_windows $vec $P [function_window_lib [file join $dir over.lib] $wc $P $over] $wc} m]
            lappend out [list $k $rc [regexp -line "^[lindex $k 0] +[lindex $k 1] .*inside the window" $m]]
        }
        set out
    } -match glob -result {0 {{* *} 1 1} {{* *} 1 1} {{* *} 1 1} {{* *} 1 1} {{* *} 1 1} {{* *} 1 1}}
}

# The least interval of a type, from unequal intervals in both orders.
test function-windows-tightest "the window check takes the least interval of each type and table, in either order" -body {
    set a {setup_rising rise_constraint 2.0 3}
    set b {setup_rising rise_constraint 1.0 5}
    set c {hold_rising fall_constraint 0.5 7}
    list [zu::func::tightest [list $a $b $c]] [zu::func::tightest [list $c $b $a]]
} -result {{{setup_rising rise_constraint} {1.0 5} {hold_rising fall_constraint} {0.5 7}} {{hold_rising fall_constraint} {0.5 7} {setup_rising rise_constraint} {1.0 5}}}

# A flip-flop's races (its clock moving while its data moves; rising while
# its clear is released) are refused, on vector files written from the first
# flip-flop's definition; so are steps whose own length is garbled.
if {[llength $wcells]} {
    test function-vectors-edge-race "the vector reader refuses a flip-flop's races and a garbled step length" -body {
        set c [lindex $wcells 0]
        set P [zu::cell::roles $c]
        set head "inputs [dict get $P CLK] [dict get $P D] [dict get $P RB] output [dict get $P Q]"
        set dir [zu::build_dir tests function]
        set out {}
        foreach {name rows want} [list \
            setup    "0 0 0 0\n0 0 1 0\n1 1 1 1"   "*[dict get $P CLK] moves while [dict get $P D] changes*" \
            fall     "0 0 0 0\n0 0 1 0\n1 0 1 0\n0 1 1 0" "*[dict get $P CLK] moves while [dict get $P D] changes*" \
            recovery "0 1 0 0\n1 1 1 1"            "*[dict get $P CLK] rises while [dict get $P RB] is released*" \
            short    "0 1 0 0\n0 1 1 0 lasts 0.2" "*lasts 0.2*above sample_ns*" \
            word     "0 1 0 0\n0 1 1 0 lasts x"   "*lasts x*above sample_ns*" \
            good     "0 1 0 0\n0 1 1 0 lasts 0.6\n1 1 1 1" ""] {
            set bad [file join $dir race_$name.vectors]
            set f [open $bad w]; puts $f "$head\n$rows"; close $f
            set rc [catch {zu::func::read_vectors $bad $c} m]
            lappend out $name $rc [expr {$want eq "" ? [lindex [dict get $m rows] 1 4] : [string match $want $m]}]
        }
        set out
    } -result {setup 1 1 fall 1 1 recovery 1 1 short 1 1 word 1 1 good 0 0.6}
}

# A latch's race (its enable closing while its data moves) is refused, on a
# vector file written from the first latch's definition.
test function-vectors-race "the vector reader refuses a latch's race (a copy closing the enable while the data moves)" -body {
    set c [lindex [lmap x [zu::cells] {expr {[zu::cell::kind $x] eq "latch" ? $x : [continue]}}] 0]
    set P [zu::cell::roles $c]
    set bad [file join [zu::build_dir tests function] race.vectors]
    set f [open $bad w]
    puts $f "inputs [dict get $P D] [dict get $P RB] [dict get $P EN] output [dict get $P Q]\n0 0 0 0\n1 1 1 1\n0 1 0 0"
    close $f
    list [catch {zu::func::read_vectors $bad $c} m] [string match "*[dict get $P EN] falls while [dict get $P D] changes*" $m]
} -result {1 1}

cleanupTests
