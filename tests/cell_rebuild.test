# Gate 1 (LEF and Verilog): every view is regenerated from source into
# build/views by `make test`; the committed views must equal what the source
# makes now.  (The Liberty figures are compared within tolerance in
# cell_rebuild_lib.test.)
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. zuloom.tcl]

proc slurp {path} { set f [open $path]; set t [read $f]; close $f; return $t }

# First line that differs, or "" when the two files are equal.
proc first_difference {a b} {
    set la [split [slurp $a] \n]; set lb [split [slurp $b] \n]
    set n [expr {max([llength $la], [llength $lb])}]
    for {set i 0} {$i < $n} {incr i} {
        if {[lindex $la $i] ne [lindex $lb $i]} {
            return "line [expr {$i+1}]: '[lindex $la $i]' vs '[lindex $lb $i]'"
        }
    }
    return ""
}

set committed [file join $zu::root views]
set rebuilt   [file join $zu::root build views]

test rebuild-lef "committed views/zuloom.lef equals the regenerated one" -body {
    first_difference $committed/zuloom.lef $rebuilt/zuloom.lef
} -result ""

test rebuild-lef-cells "the LEF holds a MACRO for every cell, no more" -body {
    set names [regexp -all -inline -line {^MACRO (\S+)} [slurp $committed/zuloom.lef]]
    set got {}
    foreach {- n} $names { lappend got $n }
    set want {}
    foreach c [zu::cells] { lappend want [zu::full_name $c] }
    expr {[lsort $got] eq [lsort $want] ? "ok" : "LEF has {$got}, cells are {$want}"}
} -result ok

test rebuild-verilog "committed views/zuloom.v equals the regenerated one" -body {
    first_difference $committed/zuloom.v $rebuilt/zuloom.v
} -result ""

# Damage: a regenerated LEF with one pin rectangle moved must not pass.
test rebuild-lef-damage "a LEF copy with a pin moved differs" -body {
    set text [slurp $committed/zuloom.lef]
    set moved [regsub {(RECT\s+)([0-9.]+)} $text {\1 9.999} ]
    set d [zu::build_dir damage rebuild]
    set f [open $d/zuloom.lef w]; puts -nonewline $f $moved; close $f
    expr {[first_difference $committed/zuloom.lef $d/zuloom.lef] ne ""}
} -result 1
cleanupTests
