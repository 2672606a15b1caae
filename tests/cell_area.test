# Per-cell area figure: the width of the cell boundary in the GDS, in sites,
# held to the target in spec.tcl (figures); a miss passes only while listed
# in reports/unmet.txt (zu::figure).
# Test bodies call procs (area_*): tests run in the global scope that
# tests/all.tcl shares, and must not touch its variables.
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. zuloom.tcl]

proc area_sites {cell} {
    set files [zu::signoff_files $cell]
    lassign [zu::signoff_cell_box [dict get $files gds] [zu::full_name $cell]] x1 y1 x2 y2
    set w [expr {$x2 - $x1}]; set h [expr {$y2 - $y1}]
    set sites [expr {$w / $zu::tpl::site}]
    if {abs($sites - round($sites)) > 1e-6} { error "$cell is $w um wide: [format %.4f $sites] sites, not a whole number" }
    set sites [expr {round($sites)}]
    if {![dict exists $zu::spec::figures $cell sites]} { error "spec.tcl has no sites figure for $cell" }
    set target [dict get $zu::spec::figures $cell sites]
    set verdict [zu::figure $cell sites $sites <= $target]
    puts "  $cell area: $sites sites ([format %.3f $w] x [format %.3f $h] um, [format %.4f [expr {$w * $h}]] um2), target <= $target: $verdict"
    return $verdict
}

# The cells come from env ZU_CELLS (else every cell); a name zuloom does not
# have fails here rather than silently leaving nothing checked.
set area_cells {}
test area-cells "the cells to check are cells zuloom has" -body {
    set area_cells [zu::signoff_cells]
    expr {[llength $area_cells] > 0}
} -result 1

foreach area_cell $area_cells {
    test area-sites-$area_cell "$area_cell: site count against the spec target" -body {
        area_sites $area_cell
    } -match regexp -result {^(met|unmet \(listed\))$}
}
cleanupTests
