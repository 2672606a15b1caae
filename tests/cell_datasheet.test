# The datasheet: its figures are the characterization report's, and the
# committed report is the one the source makes now (rebuilt into build/views
# by `make test`), within the rebuild tolerances of spec.tcl.
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. zuloom.tcl]

set ds_cells [expr {[info exists env(ZU_CELLS)] ? $env(ZU_CELLS) : [zu::cells]}]
set ds_report [file join $zu::root reports char_tt.txt]
set ds_rebuilt [file join $zu::root build views char_tt.txt]

foreach cell $ds_cells {
    foreach path [zu::datasheet::files $cell] {
        test datasheet-$cell-[file tail [file dirname $path]] "$path shows the report's figures of $cell" -body {
            lassign [zu::datasheet::current $cell $path] text a b
            expr {[string trim [string range $text $a [expr {$b - 1}]]] eq [string trim [zu::datasheet::section $cell $ds_report]] \
                ? "same" : "stale: run `make views`"}
        } -result same
    }
    test datasheet-picture-$cell "the datasheet has its layout picture" -body {
        file exists [file join [zu::cell_dir $cell] $cell.png]
    } -result 1
}

test datasheet-report-rebuild "the committed tt report equals the regenerated one within tolerance" -body {
    zu::datasheet::compare_reports $ds_report $ds_rebuilt
} -result {}

# Limits: a copy of the report with one delay moved just past 1 % (over and
# under) or just past the 0.5 ps floor must fail; just inside must pass.
proc ds_perturbed {row scale {add 0}} {
    set f [open $::ds_report]; set lines [split [read $f] \n]; close $f
    set k [lsearch -regexp $lines "^  $row  "]
    set words [regexp -all -inline {\S+(?: \S+)*} [string trim [lindex $lines $k]]]
    set v [lindex $words 1]
    set nv [format %.4f [expr {$v * $scale + $add}]]
    lset lines $k [string map [list "  $v  " "  $nv  "] [lindex $lines $k]]
    set path [file join [zu::build_dir damage datasheet] char_tt.txt]
    set f [open $path w]; puts -nonewline $f [join $lines \n]; close $f
    return $path
}
test datasheet-limits "1 % and 0.5 ps, each side" -body {
    set out {}
    foreach {scale add} {1.011 0 0.989 0 1.009 0 0.991 0} {
        lappend out [llength [zu::datasheet::compare_reports $ds_report [ds_perturbed {D->Q rise} $scale $add]]]
    }
    # A small figure, where the absolute floor governs: hold D fall (-8.7 ps).
    foreach {scale add} {1 0.51 1 -0.51 1 0.49 1 -0.49} {
        lappend out [llength [zu::datasheet::compare_reports $ds_report [ds_perturbed {hold D fall} $scale $add]]]
    }
    set out
} -result {1 1 0 0 1 1 0 0}
cleanupTests
