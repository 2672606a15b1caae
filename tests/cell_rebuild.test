# Gate: the LEF and Verilog rebuild.  Every view is regenerated from source
# into build/views by `make test`; the committed views must equal what the
# source makes now.  (The Liberty figures are compared within tolerance in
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

# Damage: a LEF with one pin rectangle moved, made by the sign-off damage
# proc (one li1 track, spec lef_shift) on a copy of the committed file, must
# fail the same comparison, naming the moved rectangle's line; every cell.
foreach c [zu::cells] {
    set pin [lindex [zu::cell::inputs $c] 0]
    test rebuild-lef-damage-$c "$c: a LEF copy with pin $pin moved fails the rebuild comparison at that rectangle" -body {
        set d [zu::build_dir damage rebuild]
        set copy [zu::signoff_damage_lef $committed/zuloom.lef [zu::full_name $c] $pin \
            [dict get $zu::spec::signoff lef_shift] $d/zuloom_$c.lef]
        set diff [first_difference $committed/zuloom.lef $copy]
        puts "cell_rebuild: $c: $diff"
        regexp {^line \d+: '\s*RECT [^']*' vs '\s*RECT [^']*'$} $diff
    } -result 1
}
cleanupTests
