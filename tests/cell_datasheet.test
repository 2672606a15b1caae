# The datasheet: its figures are the characterization report's, and the
# committed report is the one the source makes now (rebuilt into build/views
# by `make test`), within the rebuild tolerances of spec.tcl.
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. zuloom.tcl]

proc ds_bytes {path} { set f [open $path rb]; set b [read $f]; close $f; return $b }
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
    # The committed picture is the current layout's: drawn again from the
    # built GDS it is the same file, byte for byte; drawn from a damaged
    # copy of the layout (a met1 probe added) it is not.
    test datasheet-picture-$cell "the datasheet's layout picture shows the current layout" -body {
        set png [zu::picture $cell [file join [zu::build_dir tests datasheet] $cell.png]]
        set committed [file join [zu::cell_dir $cell] $cell.png]
        if {![file exists $committed]} { error "no picture $committed" }
        expr {[ds_bytes $png] eq [ds_bytes $committed] ? "same" : "stale: run `make views`"}
    } -result same
    test datasheet-picture-damage-$cell "a picture of a changed layout differs from the committed one" -body {
        set files [zu::signoff_files $cell]
        set d [zu::signoff_damage [dict get $files gds] [zu::full_name $cell] spacing [zu::build_dir damage datasheet $cell]]
        set png [zu::picture $cell [file join [zu::build_dir tests datasheet] $cell.damaged.png] [dict get $d gds]]
        expr {[ds_bytes $png] ne [ds_bytes [file join [zu::cell_dir $cell] $cell.png]]}
    } -result 1
}

test datasheet-corners "the README's table of corners is the reports' (models and calibration of each corner)" -body {
    set f [open [file join $zu::root README.md]]; set text [read $f]; close $f
    if {![regexp {<!-- corners: [^\n]*-->\n(.*?)\n<!-- end of corners -->} $text -> shown]} { error "README.md lacks the corners markers" }
    expr {[string trim $shown] eq [string trim [zu::datasheet::corners [file join $zu::root reports]]] ? "same" : "stale: run `make views`"}
} -result same

# clock-pin-c: the README's clock-pin table is the tt report's, and it
# holds every cell with a clock input beside its peer (clkgate_1 beside
# dlclkp_1, dfrtp_1 beside dfrtp_1); a report copy without one of those
# rows stops the table.
test datasheet-clock-pins "the README's table of clock pins is the tt report's" -body {
    expr {[zu::datasheet::readme_shown "clock pins"] eq [string trim [zu::datasheet::clock_pins $ds_report]] ? "same" : "stale: run `make views`"}
} -result same

test datasheet-clock-pin-c "every cell with a clock input stands beside its peer in the clock-pin table; a report without one's row, or with it garbled, fails" -body {
    set t [zu::datasheet::clock_pins $ds_report]
    set want {}
    foreach c [zu::cells] {
        foreach p [zu::cell::inputs $c] {
            if {[zu::cell::pin $c $p use] eq "clock"} { lappend want $c $p }
        }
    }
    set missing {}
    foreach {c p} $want {
        if {![regexp -line "^\\| $c \\| $p \\| \[0-9.\]+/\[0-9.\]+ \\| [zu::cell::peer $c] \\| \[0-9.\]+/\[0-9.\]+ \\| fF \\|$" $t]} { lappend missing $c }
    }
    puts "cell_datasheet: clock pins:\n$t"
    # a damaged copy of the report: the last clock cell's row removed
    lassign [lrange $want end-1 end] lc lp
    set f [open $ds_report]; set lines [split [read $f] \n]; close $f
    set top [lsearch -regexp $lines "^== [zu::full_name $lc] beside "]
    set k [lsearch -start $top -regexp $lines "^  pin cap $lp rise/fall "]
    set path [file join [zu::build_dir damage datasheet noclock] char_tt.txt]
    set f [open $path w]; puts -nonewline $f [join [lreplace $lines $k $k] \n]; close $f
    set r1 [list [catch {zu::datasheet::clock_pins $path} m] [string match "*has no row 'pin cap $lp rise/fall'*" $m]]
    # the same row garbled: a word where its peer's fall should stand
    set garbled [regsub {[0-9.]+(\s+fF)$} [lindex $lines $k] {n/a\1}]
    set f [open $path w]; puts -nonewline $f [join [lreplace $lines $k $k $garbled] \n]; close $f
    set r2 [list [catch {zu::datasheet::clock_pins $path} m] [string match "*holds 3 numbers, not 4*" $m]]
    list [llength $want] $missing {*}$r1 {*}$r2
} -result {4 {} 1 1 1 1}

test datasheet-report-rebuild "the committed tt report equals the regenerated one within tolerance" -body {
    zu::datasheet::compare_reports $ds_report $ds_rebuilt
} -result {}

# Limits: a copy of the report with one delay moved just past 1 % (over and
# under) or just past the 0.5 ps floor must fail; just inside must pass.
# The rows: the first delay row of the report (above 50 ps, where 1 % rules)
# and the first row under 25 ps in magnitude (where the 0.5 ps floor rules).
proc ds_row {pred} {
    foreach r [zu::datasheet::report_rows $::ds_report] {
        lassign $r name unit nums
        if {$unit eq "ps" && [llength $nums] == 2 && [apply $pred [lindex $nums 0]]} { return [lindex [split $name :] end] }
    }
    error "no such row in $::ds_report"
}
proc ds_perturbed {row scale {add 0}} {
    set f [open $::ds_report]; set lines [split [read $f] \n]; close $f
    set row [string trim $row]
    set k [lsearch -regexp $lines "^  [string map {( \\( ) \\) . \\. + \\+} $row]  "]
    set words [regexp -all -inline {\S+(?: \S+)*} [string trim [lindex $lines $k]]]
    set v [lindex $words 1]
    set nv [format %.4f [expr {$v * $scale + $add}]]
    lset lines $k [string map [list "  $v  " "  $nv  "] [lindex $lines $k]]
    set path [file join [zu::build_dir damage datasheet] char_tt.txt]
    set f [open $path w]; puts -nonewline $f [join $lines \n]; close $f
    return $path
}
test datasheet-limits "1 % and 0.5 ps, each side" -body {
    set big [ds_row {{v} {expr {abs($v) > 50}}}]
    set small [ds_row {{v} {expr {abs($v) < 25 && $v != 0}}}]
    set out {}
    foreach {scale add} {1.011 0 0.989 0 1.009 0 0.991 0} {
        lappend out [llength [zu::datasheet::compare_reports $ds_report [ds_perturbed $big $scale $add]]]
    }
    foreach {scale add} {1 0.51 1 -0.51 1 0.49 1 -0.49} {
        lappend out [llength [zu::datasheet::compare_reports $ds_report [ds_perturbed $small $scale $add]]]
    }
    set out
} -result {1 1 0 0 1 1 0 0}
cleanupTests
