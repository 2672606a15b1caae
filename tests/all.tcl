# tests/all.tcl -- every gate, cell gates first, then the block.  `make test`
# builds the views first; this file only checks.  It ends with the line
# "N passed, N failed" and prints the one list of figures not yet met.
#
# Each test file runs in a tclsh of its own (this file, as a child: tcltest's
# runAllTests on that one file), NUM_CORES of them at a time, the longest
# first (their times in the last run, build/tests/seconds.tcl, else the
# files marked "# tests/all.tcl: long", then by size); the counts are added
# up here.  A file that changes what every other
# reads (folders under cells/, the leaves under build/cells) says so with a
# line "# tests/all.tcl: alone" and runs when no other file does.  A child
# whose folder under build/tests is shared with another file's takes its
# own through ZU_TEST_FILE (zu::test_scratch).
package require tcltest 2
set here [file dirname [file normalize [info script]]]
source [file join $here .. zuloom.tcl]
file mkdir [zu::build_dir tests]

# ---- a child: one test file -------------------------------------------------------
if {[lindex $argv 0] eq "-zu-child"} {
    lassign $argv - tail out
    # tcltest appends to its outfile: each run writes its own, fresh file
    file delete -force $out
    tcltest::configure -testdir $here -singleproc 1 -verbose {pass error} -outfile $out -errfile $out
    if {[llength $argv] > 3} { tcltest::configure {*}[lrange $argv 3 end] }
    tcltest::configure -file $tail -notfile {}
    tcltest::runAllTests
    exit 0
}

# ---- the parent --------------------------------------------------------------------
tcltest::configure -testdir $here
if {[llength $argv]} { tcltest::configure {*}$argv }
set files [lsort [tcltest::GetMatchingFiles]]

# The last run's seconds a file (kept by this file), else its size, a file
# marked "# tests/all.tcl: long" before every other.
set seconds_file [file join [zu::build_dir tests] seconds.tcl]
set last {}
if {[file exists $seconds_file]} { catch { set f [open $seconds_file]; set last [read $f]; close $f; dict size $last } }
proc weight {path} {
    set t [file tail $path]
    if {[dict exists $::last $t]} { return [expr {1e6 * [dict get $::last $t]}] }
    set f [open $path]; set text [read $f]; close $f
    return [expr {[file size $path] + ([regexp -line {^# tests/all.tcl: long\y} $text] ? 1e9 : 0)}]
}
set together {}; set alone {}
foreach p $files {
    set f [open $p]; set text [read $f]; close $f
    if {[regexp -line {^# tests/all.tcl: alone\y} $text]} { lappend alone $p } else { lappend together $p }
}
set together [lsort -command {apply {{a b} {expr {[weight $b] > [weight $a] ? 1 : [weight $b] < [weight $a] ? -1 : 0}}}} $together]

set slots [zu::num_cores]
set running {}
set queue $together
set results {}
set seconds $last
set own {}
set tick 0

proc start {path} {
    global running here argv
    set tail [file tail $path]
    set root [file rootname $tail]
    set out [file join [zu::build_dir tests] $root.out]
    set env_add [list ZU_TEST_FILE=$root]
    set chan [open |[list env {*}$env_add [info nameofexecutable] [file join $here all.tcl] -zu-child $tail $out {*}$argv 2>@1] r]
    fconfigure $chan -blocking 0
    fileevent $chan readable [list child_read $tail $chan]
    dict set running $tail [dict create chan $chan out $out t0 [clock milliseconds]]
}

# A child's own output (what its tests print) is kept and shown whole when
# it ends, so that two files' lines never interleave.
proc child_read {tail chan} {
    global running results seconds tick own
    dict append own $tail [read $chan]
    if {![eof $chan]} return
    fconfigure $chan -blocking 1
    catch {close $chan}
    set r [dict get $running $tail]
    dict unset running $tail
    set secs [expr {([clock milliseconds] - [dict get $r t0]) / 1000.0}]
    dict set seconds $tail $secs
    set text {}
    if {[file exists [dict get $r out]]} { set f [open [dict get $r out]]; set text [read $f]; close $f }
    dict set results $tail $text
    set printed [string trimright [dict get $own $tail]]
    puts "==== $tail ([format %.1f $secs] s)"
    if {$printed ne ""} { puts $printed }
    flush stdout
    set tick 1
}

proc run_all {paths n} {
    global running tick
    set q $paths
    while {[llength $q] || [dict size $running]} {
        while {[llength $q] && [dict size $running] < $n} {
            start [lindex $q 0]
            set q [lrange $q 1 end]
        }
        vwait tick
    }
}

run_all $together $slots
run_all $alone 1
set f [open $seconds_file w]; puts $f $seconds; close $f

# Every file's report, in name order, then the counts added up.
set pass 0; set skip 0; set fail 0; set tot 0
set all ""
foreach p $files {
    set tail [file tail $p]
    set text [dict get $results $tail]
    append all $text
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> t pa sk fa]} {
        incr tot $t; incr pass $pa; incr skip $sk; incr fail $fa
    } else {
        # a file whose process ended before tcltest's count ran none of its
        # tests to the end: it counts as a failure
        append all "$tail: no count from tcltest (its process ended early)\n"
        incr fail
    }
    # A test file that errs outside its tests (tcltest prints "Test file
    # error") ran none of them: it counts as a failure, or it would pass unseen.
    incr fail [regexp -all {Test file error} $text]
}
if {![llength $files]} {
    # no file matched: nothing was checked, which passes nothing
    append all "no test file matches [tcltest::configure -file]\n"
    incr fail
}
append all "all.tcl:\tTotal\t$tot\tPassed\t$pass\tSkipped\t$skip\tFailed\t$fail\n"
set f [open [file join [zu::build_dir tests] tests.out] w]; puts -nonewline $f $all; close $f
puts $all
# Each row whole, with its note, as the file holds it.
puts "Figures not yet met (reports/unmet.txt):"
set rows [zu::unmet_rows]
if {![llength $rows]} { puts "  none" }
set f [open [zu::unmet_file]]; set unmet_lines [split [read $f] \n]; close $f
foreach r $rows { puts "  [lindex $unmet_lines [expr {[lindex $r 4] - 1}]]" }
# A skipped test is a failed one here: only reports/unmet.txt may hold a check back.
puts "[expr {$pass}] passed, [expr {$fail + $skip}] failed"
exit [expr {($fail + $skip) ? 1 : 0}]
