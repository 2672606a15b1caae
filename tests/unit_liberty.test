# The Liberty reader (zu/views/liberty.tcl), on the kit's own dlrtp_1 and
# dfrtp_1 entries read from $PDK_ROOT at run time, and on a small text
# written here; and what a flip-flop's clear arc is written from.
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. zuloom.tcl]

set kcell sky130_fd_sc_hd__dlrtp_1

test liberty-1 "one cell of the kit's tt Liberty: its name, area, pin capacitance, default leakage" -body {
    set k [zu::lib::kit_cell tt $kcell]
    list [zu::lib::cells $k] [zu::lib::area $k $kcell] [zu::lib::pin_cap $k $kcell D rise_capacitance] [zu::lib::leakage $k $kcell]
} -result {sky130_fd_sc_hd__dlrtp_1 16.265600000 0.0018680000 0.0067296680}

test liberty-2 "a 2-D delay table: 7 slews, 7 loads, 7 rows of 7" -body {
    set t [zu::lib::table [zu::lib::kit_cell tt $kcell] $kcell Q GATE rising_edge cell_rise]
    list [llength [dict get $t index_1]] [llength [dict get $t index_2]] [llength [dict get $t values]] \
        [llength [lindex [dict get $t values] 6]] [lindex [dict get $t values] 0 0] [lindex [dict get $t index_2] end]
} -result {7 7 7 7 0.2880133000 0.1574810000}

test liberty-3 "a 1-D pulse-width table: index_1 only, values one row" -body {
    set t [zu::lib::table [zu::lib::kit_cell tt $kcell] $kcell GATE GATE min_pulse_width rise_constraint]
    list [dict exists $t index_2] [dict get $t values]
} -result {0 {{0.1818682000 0.8333333000 2.5000000000}}}

test liberty-4 "a constraint table, an input's own power, a leakage state" -body {
    set k [zu::lib::kit_cell tt $kcell]
    list [lindex [dict get [zu::lib::table $k $kcell D GATE setup_falling fall_constraint] values] 0 0] \
        [lindex [dict get [zu::lib::power $k $kcell D {} rise_power] values] 0 0] \
        [zu::lib::leakage $k $kcell RESET_B&D&GATE&Q]
} -result {0.0386211000 0.0025566000 0.0073326000}

test liberty-5 "asking for what is not there names what is" -body {
    set k [zu::lib::kit_cell tt $kcell]
    list [catch {zu::lib::table $k $kcell Q GATE falling_edge cell_rise} m1] [string match "*no timing arc from 'GATE' of type 'falling_edge'*" $m1] \
         [catch {zu::lib::pin $k $kcell WL} m2] [string match "*no pin 'WL' (pins: *GATE*" $m2] \
         [catch {zu::lib::cell $k nocell} m3] [string match "*no cell 'nocell'*" $m3]
} -result {1 1 1 1 1 1}

test liberty-6 "figures: every number has a key of its own; comments are not figures" -body {
    set l [zu::lib::read_text {
        /* a comment with numbers 1.0, 2.0 */
        library ("x") {
            time_unit : "1ns";
            cell ("c") {
                area : 2.5;
                leakage_power () { value : 0.1; when : "A"; }
                leakage_power () { value : 0.2; when : "!A"; }
                pin ("Z") { timing () { related_pin : "A"; cell_rise ("t") { index_1("0.1, 0.2"); values("1, 2"); } } }
            }
        }
    }]
    set f [zu::lib::figures $l]
    list [dict size $f] [dict get $f {library(x)/cell(c)/leakage_power{when=!A}.value}] \
        [dict get $f {library(x)/cell(c)/pin(Z)/timing{related_pin=A}/cell_rise(t).values[0,1]}]
} -result {11 0.2 2}

test liberty-7 "a broken file is refused with its name" -body {
    set p [file join [zu::build_dir tests liberty] broken.lib]
    set f [open $p w]; puts $f "library (\"x\") \{ cell (\"c\") \{ area : 1.0; pin (\"A\" \}\}"; close $f
    zu::lib::read $p
} -returnCodes error -match glob -result {zu::lib::read */broken.lib: *}

test liberty-8 "the kit's dfrtp_1: its ff group, a clear arc, a scalar internal power, the CLK pulse widths" -body {
    set fc sky130_fd_sc_hd__dfrtp_1
    set k [zu::lib::kit_cell tt $fc]
    set ff [zu::lib::children [zu::lib::cell $k $fc] ff]
    set l [lindex $ff 0]
    list [llength $ff] [dict get $l args] [zu::lib::attr $l clocked_on] [zu::lib::attr $l next_state] [zu::lib::attr $l clear] \
        [llength [dict get [zu::lib::table $k $fc Q RESET_B clear cell_fall] values]] \
        [zu::lib::power $k $fc Q RESET_B rise_power] \
        [lindex [dict get [zu::lib::table $k $fc CLK CLK min_pulse_width fall_constraint] values] 0 0] \
        [dict size [zu::lib::leakage_states $k $fc]]
} -result {1 {IQ IQ_N} CLK D !RESET_B 7 {values 0.0000000000} 0.2104295000 12}

test liberty-9 "a flip-flop's clear arc: at each point the slower of the clears with CLK low and with CLK high, in both orders" -body {
    # unequal records, the slower first in one point and second in the other
    set a {r_qf {delay 2e-10 slew 5e-11} r_qf1 {delay 1e-10 slew 6e-11}}
    set b {r_qf {delay 1e-10 slew 6e-11} r_qf1 {delay 2e-10 slew 5e-11}}
    lmap p [zu::char::flipflop::clear_worst [list $a $b]] {dict get $p r_q}
} -result {{delay 2e-10 slew 5e-11} {delay 2e-10 slew 5e-11}}

cleanupTests
