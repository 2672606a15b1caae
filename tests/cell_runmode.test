# Gate: retention in run mode, for every cell that stores (its definition):
# its enable (a latch's EN: cfglat_1's WL) low, its clear released, its data
# input a square wave of
# runmode_period_ns (10 ns: one rise and one fall a cycle) for
# runmode_cycles (100) cycles, one instance holding 0 and one holding 1, on
# the extracted R+C netlist at every spec.tcl corner: every piece of the
# storage nets A, XB and Q stays within runmode_rail_frac (5 %) of VDD of its
# rail for the whole run, so none flips.  A clock gate: its clock runs with
# its enable low and the gated clock must stay low.  A flip-flop: its clock
# stopped low (S and Q judged) and high (M, MB, S and Q), the same D wave;
# a copy with the slave's, and one with the master's, feedback cut must fail.
# tests/all.tcl: long (about a minute of ngspice; it starts first)
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. zuloom.tcl]

set rcells [expr {[info exists env(ZU_CELLS)] ? $env(ZU_CELLS) : [zu::cells]}]

foreach c $rcells {
    # A cell that holds no state has nothing to retain: its definition says
    # why, and the gate reports that instead of a run (not a skip: the test
    # checks the definition says so).
    if {![zu::cell::stores $c]} {
        test runmode-$c-stores-nothing "$c stores nothing: run-mode retention does not apply" -body {
            set why [zu::cell::stores_why $c]
            puts "cell_runmode: $c: $why"
            expr {[string length $why] > 0}
        } -result 1
        continue
    }
    set P [zu::cell::roles $c]
    if {[zu::cell::kind $c] eq "clockgate"} {
        # a closed column: the clock runs, the enable stays low, the gated
        # clock must not move
        foreach corner [dict keys $zu::spec::corners] {
            test runmode-$c-$corner "$c at $corner: [dict get $P GCLK] stays low while [dict get $P CLK] runs with [dict get $P GATE] low" -body {
                set net [zu::bench::read_netlist [zu::bench::extracted $c rc] [zu::full_name $c]]
                set report [zu::runmode::run_gate $net $corner [zu::build_dir tests runmode $c] $P]
                puts "cell_runmode: $c at $corner, [dict get $P CLK] period [zu::bench::bench_value runmode_period_ns] ns x [zu::bench::bench_value runmode_cycles] cycles:\n$report"
                regexp -all {holds} $report
            } -result 2
        }
        # a copy whose enable is tied high inside gates nothing: its output
        # follows the clock, and the same gate must fail
        test runmode-$c-damage "$c: a copy with [dict get $P GATE] tied to VPWR inside fails at tt" -body {
            set dir [zu::build_dir tests runmode $c damaged]
            set copy [zu::bench::tie_net_copy [zu::bench::extracted $c rc] [file join $dir [zu::full_name $c].tied.spice] \
                [zu::full_name $c] [dict get $P GATE] VPWR]
            zu::runmode::run_gate [zu::bench::read_netlist $copy [zu::full_name $c]] tt $dir $P
        } -returnCodes error -match glob -result {*leave the rail band*}
        continue
    }
    if {[zu::cell::kind $c] eq "flipflop"} {
        # the clock stopped (low: the slave holds the bit; high: the master
        # holds it and the slave passes it on), the clear released, D toggling
        foreach corner [dict keys $zu::spec::corners] {
            test runmode-$c-$corner "$c at $corner: with [dict get $P CLK] stopped low and high, the nets that hold the bit stay within runmode_rail_frac of their rails while [dict get $P D] toggles" -body {
                set net [zu::bench::read_netlist [zu::bench::extracted $c rc] [zu::full_name $c]]
                set report [zu::runmode::run_ff $net $corner [zu::build_dir tests runmode $c] $P]
                lassign [zu::runmode::window] w0 w1
                puts "cell_runmode: $c at $corner ([zu::spec::corner $corner vdd] V), [dict get $P CLK] stopped (XL* low, XH* high), [dict get $P D] period [zu::bench::bench_value runmode_period_ns] ns x [zu::bench::bench_value runmode_cycles] cycles, window ${w0}-${w1} ns:\n$report"
                # S and Q with the clock low, M, MB, S and Q with it high; each holding 0 and 1
                lsort -unique [lmap l [split $report \n] {lindex $l 0}]
            } -result {XH0.M XH0.MB XH0.Q XH0.S XH1.M XH1.MB XH1.Q XH1.S XL0.Q XL0.S XL1.Q XL1.S}
        }
        # each loop cut (its feedback devices, found by topology, held off):
        # the slave's (Q back to S) must fail with the clock low, the
        # master's (MB back to M) with it high
        foreach {from loop stop} {Q slave XL MB master XH} {
            test runmode-$c-damage-$loop "$c: a copy of the extracted netlist with its $loop latch's feedback cut fails at tt" -body {
                set dir [zu::build_dir tests runmode $c damaged]
                lassign [zu::bench::feedback_off_copy [zu::bench::extracted $c rc] \
                    [file join $dir [zu::full_name $c].no_${loop}_feedback.spice] [zu::full_name $c] $from $P] copy devs
                puts "cell_runmode: damaged copy with devices $devs held off"
                if {[catch {zu::runmode::run_ff [zu::bench::read_netlist $copy [zu::full_name $c]] tt $dir $P} m]} {
                    puts "cell_runmode: the damaged copy fails, as it must:\n$m"
                    # the nodes outside the band: the loop's own instances
                    # (an error that does not match the result, printed above)
                    if {![regexp -line "^$stop\[01\]\\." $m]} { error "no $stop instance among the nodes out of band" }
                    error $m
                }
                set m
            } -returnCodes error -match glob -result {*leave the rail band*}
        }
        continue
    }
    foreach corner [dict keys $zu::spec::corners] {
        test runmode-$c-$corner "$c at $corner: storage nodes stay within runmode_rail_frac of their rails while [dict get $P D] toggles" -body {
            set net [zu::bench::read_netlist [zu::bench::extracted $c rc] [zu::full_name $c]]
            set report [zu::runmode::run $net $corner [zu::build_dir tests runmode $c] $P]
            lassign [zu::runmode::window] w0 w1
            puts "cell_runmode: $c at $corner ([zu::spec::corner $corner vdd] V), [dict get $P D] period [zu::bench::bench_value runmode_period_ns] ns x [zu::bench::bench_value runmode_cycles] cycles, window ${w0}-${w1} ns:\n$report"
            regexp -all {holds} $report
        } -match regexp -result {^[1-9][0-9]*$}
    }

    test runmode-$c-damage "$c: a copy of the extracted netlist without its feedback transmission gate (A to Q) fails at tt" -body {
        set dir [zu::build_dir tests runmode $c damaged]
        lassign [zu::bench::drop_channel_copy [zu::bench::extracted $c rc] \
            [file join $dir [zu::full_name $c].nofeedback.spice] [zu::full_name $c] A Q $P] copy dropped
        puts "cell_runmode: damaged copy without devices $dropped"
        if {[catch {zu::runmode::run [zu::bench::read_netlist $copy [zu::full_name $c]] tt $dir $P} m]} {
            puts "cell_runmode: the damaged copy fails, as it must:\n$m"
            error $m
        }
        set m
    } -returnCodes error -match glob -result {*leave the rail band*}
}

# Limits: the judge on synthetic waveforms (a node held at a rail with one
# excursion) just past and just inside the band, over and under each rail.
proc runmode_wave {rail excursion} {
    # 0..100 ns at 1 ns, one sample moved by excursion at 50 ns
    set w {}
    for {set t 0} {$t <= 100} {incr t} { lappend w $t [expr {$t == 50 ? $rail + $excursion : $rail}] }
    return $w
}
proc runmode_judge_wave {level rail excursion vdd} {
    lassign [zu::runmode::extremes [runmode_wave $rail $excursion]] mn mx
    expr {![catch {zu::runmode::judge [list [list synthetic $level $mn $mx]] $vdd}]}
}

test runmode-limit-1 "judge: a high node dipping just past the band fails, just inside passes; overshoot likewise" -body {
    set vdd 1.8
    set b [expr {[dict get $zu::spec::limits runmode_rail_frac] * $vdd}]
    list [runmode_judge_wave 1 $vdd [expr {-1.01 * $b}] $vdd] [runmode_judge_wave 1 $vdd [expr {-0.99 * $b}] $vdd] \
         [runmode_judge_wave 1 $vdd [expr {1.01 * $b}] $vdd]  [runmode_judge_wave 1 $vdd [expr {0.99 * $b}] $vdd]
} -result {0 1 0 1}

test runmode-limit-2 "judge: a low node rising just past the band fails, just inside passes; undershoot likewise" -body {
    set vdd 1.6
    set b [expr {[dict get $zu::spec::limits runmode_rail_frac] * $vdd}]
    list [runmode_judge_wave 0 0.0 [expr {1.01 * $b}] $vdd] [runmode_judge_wave 0 0.0 [expr {0.99 * $b}] $vdd] \
         [runmode_judge_wave 0 0.0 [expr {-1.01 * $b}] $vdd] [runmode_judge_wave 0 0.0 [expr {-0.99 * $b}] $vdd]
} -result {0 1 0 1}

test runmode-limit-3 "judge: a flipped node (held 1, found at 0) fails and is named" -body {
    lassign [zu::runmode::extremes [runmode_wave 1.8 -1.8]] mn mx
    zu::runmode::judge [list [list X1.A 1 $mn $mx]] 1.8
} -returnCodes error -match glob -result {*X1.A*holds 1: min 0.0000 V*}

cleanupTests
