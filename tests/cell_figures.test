# Per-cell figures: every figure of each cell's definition (figures), held to
# its target: sites from the cell boundary in the GDS; delays and pin
# capacitances against the kit peer from the same tt characterization run
# (build/char/tt/results.tcl, rebuilt by `make test`).  A miss passes only
# while listed in reports/unmet.txt (zu::figure); a listed figure that is met
# fails.
# Test bodies call procs: tests run in the global scope that tests/all.tcl
# shares, and must not touch its variables.
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. zuloom.tcl]

proc figures_cells {} { return [zu::signoff_cells] }

# The cells to check are the folders under cells/ (or ZU_CELLS), each with
# a complete definition: a folder without one fails here, by name.
test figures-cells "every cell to check has a complete definition" -body {
    set bad {}
    foreach c [figures_cells] { if {[catch {zu::cell::get $c} m]} { lappend bad $m } }
    join $bad \n
} -result ""

foreach fig_cell [figures_cells] {
    if {[catch {zu::cell::figures $fig_cell} fig_list]} continue
    foreach fig_name [dict keys $fig_list] {
        test figure-$fig_cell-$fig_name "$fig_cell: figure $fig_name against its target" -body {
            set line [zu::cell_figure $fig_cell $fig_name]
            puts "  $fig_cell $fig_name: $line"
            lindex [split $line :] 0
        } -match regexp -result {^(met|unmet \(listed\))$}
    }
}

# A figure against the peer: ours just past the peer's value fails (unless
# listed), at it passes; both sides of the comparison.
test figures-peer-limits "a figure against the peer: just over fails, at it passes; min figures the other way" -body {
    list [catch {zu::figure nocell delay 100.1 <= peer 100.0}] [zu::figure nocell delay 100.0 <= peer 100.0] \
         [catch {zu::figure nocell delay 99.9 >= peer 100.0}] [zu::figure nocell delay 100.0 >= peer 100.0]
} -result {1 met 1 met}

# The capacitance measure: {cap <pin>} the larger of rise and fall, {cap
# <pin> rise|fall} that edge's, on unequal values in both orders (a swap of
# min for max, or of the edges, changes the answer); a word other than rise
# or fall is an error.  On the first cell with a clock input (its pin names
# the role the measure looks up).
test figures-cap-measure "cap: the larger of rise and fall, or the edge named, in both orders; another edge word fails" -body {
    set c [lindex [lmap x [zu::cells] {expr {[llength [lmap p [zu::cell::inputs $x] {expr {[zu::cell::pin $x $p use] eq "clock" ? $p : [continue]}}]] ? $x : [continue]}}] 0]
    set pin [lindex [lmap p [zu::cell::inputs $c] {expr {[zu::cell::pin $c $p use] eq "clock" ? $p : [continue]}}] 0]
    set P {}; foreach {role r} [zu::char::roles $c] { dict set P $role [dict get $r pin] }
    set out {}
    foreach {r f} {0.0015 0.0012  0.0012 0.0015} {
        set L [dict create pins $P caps [dict create $pin [dict create rise $r fall $f]]]
        lappend out [lmap m [list [list cap $pin] [list cap $pin rise] [list cap $pin fall]] {zu::cell_figure_value $c $L $m}]
    }
    lappend out [catch {zu::cell_figure_value $c $L [list cap $pin both]} m] [string match "*rise or fall*" $m]
} -result {{1.50 1.50 1.20} {1.50 1.20 1.50} 1 1}

test figures-unmet-wellformed "every row of reports/unmet.txt names a cell, a figure and a target" -body {
    set bad {}
    foreach r [zu::unmet_rows] { if {[lindex $r 0] eq ""} { lappend bad "line [lindex $r 4]: [lindex $r 3]" } }
    join $bad \n
} -result ""

test figures-unmet-malformed "a malformed row (an unbalanced quote and brace) is read as malformed, not an error" -body {
    set p [file join [zu::build_dir damage figures] unmet.txt]
    set f [open $p w]
    puts $f "cfglat_1 sites 6  # a \"quote and a \{ brace"
    puts $f "cfglat_1 \"sites  # two words and an open quote"
    close $f
    set rows [zu::unmet_rows $p]
    list [llength $rows] [lrange [lindex $rows 0] 0 2] [lindex $rows 1 0] [lindex $rows 1 4]
} -result {2 {cfglat_1 sites 6} {} 2}
cleanupTests
