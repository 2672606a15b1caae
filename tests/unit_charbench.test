# The benchmark's reader (zu::char::bench_read, zu/char/bench.tcl) on run
# outputs written here: a whole summary reads as numbers; one without its
# total line or without any group line is an error, never a zero.
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. zuloom.tcl]

set ucb_out "/x/zuloom__tt_025C_1v80.lib
zu::char tt: 100 transients in 12.5 s in all
  group buf_4      (combinational, zuloom__buf_4 beside sky130_fd_sc_hd__buf_4): 40 transients, 4.5 s
    model loads: 1, 0.1 s
  group tgmux2_1   (combinational, zuloom__tgmux2_1 beside sky130_fd_sc_hd__mux2_1): 60 transients, 8.0 s
"
test unit-charbench-read "a run's summary as numbers: the total and each group's transients and seconds" -body {
    set r [zu::char::bench_read $ucb_out new]
    list [dict get $r total] [dict get $r groups]
} -result {{100 12.5} {buf_4 {40 4.5} tgmux2_1 {60 8.0}}}

test unit-charbench-no-total "an output without its total line is an error" -body {
    list [catch {zu::char::bench_read [regsub -line {^zu::char tt:.*$} $ucb_out ""] new} e] [string match "*printed no total*" $e]
} -result {1 1}

test unit-charbench-no-group "an output without any group line is an error" -body {
    list [catch {zu::char::bench_read [regsub -all -line {^  group .*$} $ucb_out ""] ref} e] [string match "*printed no group*" $e]
} -result {1 1}

cleanupTests
