# The specification, item by item: every item of ../shared/SPEC.md (each
# name in backticks that opens a list item, or stands in the list of the
# next release's cells) is built and gated, or has a row `spec <item> built`
# in reports/unmet.txt saying what is left.  A cell is built when
# cells/<cell>/ holds its definition; any other item when spec.tcl's
# spec_built names the test that gates it, and that test exists.  Built and
# listed at once fails too: the row must go.  Cases: an item neither built
# nor listed fails, and a listed item that is built fails.
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. zuloom.tcl]

# The specification stands in shared/ beside the checkout; a clone made
# elsewhere (CI clones into /tmp) finds it beside the repository it was
# cloned from.
proc spec_path {} {
    set here [file normalize [file join $zu::root .. shared SPEC.md]]
    if {[file exists $here]} { return $here }
    if {![catch {exec git -C $zu::root config --get remote.origin.url} origin] && [file isdirectory $origin]} {
        set there [file normalize [file join $origin .. shared SPEC.md]]
        if {[file exists $there]} { return $there }
    }
    error "no SPEC.md at $here, nor beside the repository this one was cloned from"
}

# The items of a specification text: backticked names of list items.
proc spec_items {text} {
    set out {}
    foreach line [split $text \n] {
        if {![string match "- *" $line]} continue
        foreach {- w} [regexp -all -inline {`([^`]*)`} $line] {
            if {[regexp {^[a-z][a-z0-9_-]*$} $w] && $w ni $out} { lappend out $w }
        }
    }
    return $out
}

# Where an item stands: built (and by what), listed, or neither; an error
# for both at once.
proc spec_status {item {rows {}}} {
    if {$rows eq ""} { set rows [zu::unmet_rows] }
    set listed [expr {[lsearch -exact [lmap r $rows {expr {[lindex $r 0] eq "spec" ? [lindex $r 1] : ""}}] $item] >= 0}]
    set built ""
    if {[file exists [file join $zu::root cells $item definition.tcl]]} { set built "cells/$item" }
    if {[dict exists $zu::spec::spec_built $item]} {
        lassign [dict get $zu::spec::spec_built $item] file name
        set path [file join $zu::root $file]
        if {![file exists $path]} { error "$item: spec.tcl says $file gates it, and there is no such file" }
        set f [open $path]; set text [read $f]; close $f
        if {[string first "test $name " $text] < 0} { error "$item: spec.tcl says test $name of $file gates it, and $file has no such test" }
        set built "$file $name"
    }
    if {$built ne "" && $listed} { error "$item is built ($built) and still listed in reports/unmet.txt: remove the row" }
    if {$built ne ""} { return "built: $built" }
    if {$listed} { return listed }
    error "$item is neither built nor listed in reports/unmet.txt"
}

test spec-items "every item of SPEC.md is built or listed, never both" -body {
    set f [open [spec_path]]; set text [read $f]; close $f
    set items [spec_items $text]
    set bad {}
    foreach item $items {
        if {[catch {spec_status $item} s]} { lappend bad $s; continue }
        puts "  spec $item: $s"
    }
    if {[llength $items] < 20} { lappend bad "only [llength $items] items read from SPEC.md" }
    join $bad \n
} -result ""

test spec-items-rows-known "every spec row of reports/unmet.txt names an item of SPEC.md" -body {
    set f [open [spec_path]]; set text [read $f]; close $f
    set items [spec_items $text]
    lmap r [zu::unmet_rows] {expr {[lindex $r 0] eq "spec" && [lindex $r 1] ni $items ? [lindex $r 1] : [continue]}}
} -result {}

test spec-items-cases "an item neither built nor listed fails; a built item still listed fails; a listed one passes" -body {
    set rows [list [list spec nosuchitem built note 1] [list spec buf_4 built note 2]]
    list [catch {spec_status nothingatall $rows} m1] [string match "*neither built nor listed*" $m1] \
         [catch {spec_status buf_4 $rows} m2] [string match "*still listed*" $m2] \
         [spec_status nosuchitem $rows]
} -result {1 1 1 1 listed}

test spec-items-parse "the item reader takes list items' backticked names and nothing else" -body {
    spec_items "text `notanitem`\n- `cell_a` a cell\n- `tile`: `zu::tile clb -lut 4`\n- `m1`, `m2` (and `m3`)\n  - `x-y`: a figure"
} -result {cell_a tile m1 m2 m3}

cleanupTests
