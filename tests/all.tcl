# tests/all.tcl -- every gate, cell gates first, then the block.  `make test`
# builds the views first; this file only checks.  It ends with the line
# "N passed, N failed" and prints the one list of figures not yet met.
package require tcltest 2
set here [file dirname [file normalize [info script]]]
source [file join $here .. zuloom.tcl]
file mkdir [zu::build_dir tests]
set out [file join [zu::build_dir tests] tests.out]
tcltest::configure -testdir $here -singleproc 1 -verbose {pass error} -outfile $out -errfile $out
if {[llength $argv]} { tcltest::configure {*}$argv }
tcltest::runAllTests
set f [open $out]; set text [read $f]; close $f
puts $text
puts "Figures not yet met (reports/unmet.txt):"
set rows [zu::unmet_rows]
if {![llength $rows]} { puts "  none" }
foreach r $rows { puts "  $r" }
if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> tot pass skip fail]} {
    puts "0 passed, 1 failed"; exit 1
}
# A skipped test is a failed one here: only reports/unmet.txt may hold a check back.
puts "[expr {$pass}] passed, [expr {$fail + $skip}] failed"
exit [expr {($fail + $skip) ? 1 : 0}]
