# tests/all.tcl -- every gate, cell gates first, then the block.  `make test`
# builds the views first; this file only checks.  It ends with the line
# "N passed, N failed" and prints the one list of figures not yet met.
package require tcltest 2
set here [file dirname [file normalize [info script]]]
source [file join $here .. zuloom.tcl]
file mkdir [zu::build_dir tests]
# tcltest appends to its outfile: each run writes its own, fresh file (an
# older or a concurrent run's count is never read), kept as tests.out after.
set out [file join [zu::build_dir tests] tests.[pid].out]
file delete -force $out
tcltest::configure -testdir $here -singleproc 1 -verbose {pass error} -outfile $out -errfile $out
if {[llength $argv]} { tcltest::configure {*}$argv }
tcltest::runAllTests
# Test bodies run in this global scope and may have set their own `out`:
# take the file name back from tcltest.
set out [tcltest::configure -outfile]
set f [open $out]; set text [read $f]; close $f
file rename -force $out [file join [zu::build_dir tests] tests.out]
puts $text
# Each row whole, with its note, as the file holds it.
puts "Figures not yet met (reports/unmet.txt):"
set rows [zu::unmet_rows]
if {![llength $rows]} { puts "  none" }
set f [open [zu::unmet_file]]; set unmet_lines [split [read $f] \n]; close $f
foreach r $rows { puts "  [lindex $unmet_lines [expr {[lindex $r 4] - 1}]]" }
if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> tot pass skip fail]} {
    puts "0 passed, 1 failed"; exit 1
}
# A test file that errs outside its tests (tcltest prints "Test file error")
# ran none of them: it counts as a failure, or it would pass unseen.
incr fail [regexp -all {Test file error} $text]
# A skipped test is a failed one here: only reports/unmet.txt may hold a check back.
puts "[expr {$pass}] passed, [expr {$fail + $skip}] failed"
exit [expr {($fail + $skip) ? 1 : 0}]
