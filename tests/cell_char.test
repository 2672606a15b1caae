# Gate: the Liberty.  Every corner's Liberty (committed views/ and the one
# `make test` rebuilt into build/views/) is read without complaint by OpenSTA
# (read_liberty, report_lib_cell: the arcs it lists are the cell's own) and
# by Yosys (read_liberty -lib), and holds the entry of each cell in the shape
# of its kit peer's on the peer's grid (zu::libcheck::shape).  Damage: a
# copy cut short, a latch's copy without its latch group, a flip-flop's
# without its ff group, a copy whose
# first arc has the other sense, and a combinational copy whose function is
# another, must fail.
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. zuloom.tcl]

set ccells [expr {[info exists env(ZU_CELLS)] ? $env(ZU_CELLS) : [zu::cells]}]

proc char_libs {} {
    set out {}
    foreach corner [dict keys $zu::spec::corners] {
        foreach where {views build/views} {
            lappend out $corner $where [file join $zu::root $where [zu::spec::corner $corner lib]]
        }
    }
    return $out
}

foreach c $ccells {
    set full [zu::full_name $c]
    foreach {corner where path} [char_libs] {
        test char-$c-$corner-[string map {/ -} $where]-sta "$c: [file tail $path] in $where reads in OpenSTA without error or warning" -body {
            set out [zu::libcheck::sta $path $full]
            # the (related -> pin) pairs OpenSTA lists must be those of the
            # cell's arcs (its kind, zu::libcheck::arcs), no more, no fewer
            set got [lsort -unique [lmap {- a b} [regexp -all -inline -line {^ (\S+) -> (\S+)$} $out] {list $a $b}]]
            set want [lsort -unique [lmap a [zu::libcheck::arcs $c] {list [lindex $a 1] [lindex $a 0]}]]
            puts "cell_char: OpenSTA read $path: cell $full, [llength $got] arcs listed, [llength $want] expected"
            expr {$got eq $want ? "same" : "OpenSTA lists {$got}, the cell's arcs are {$want}"}
        } -result same

        test char-$c-$corner-[string map {/ -} $where]-yosys "$c: [file tail $path] in $where reads in Yosys (read_liberty -lib)" -body {
            zu::libcheck::yosys $path
        } -result ""

        test char-$c-$corner-[string map {/ -} $where]-shape "$c: [file tail $path] in $where holds its kit peer's arcs, tables, grid, function or latch, pins, leakage and the layout's area" -body {
            set lib [zu::lib::read $path]
            set bad [zu::libcheck::shape $lib $full $corner]
            if {![llength $bad]} {
                set a [lindex [zu::libcheck::arcs $c] 0]
                puts [format "cell_char: %s %s: area %s um2, %s->%s cell_rise at \[0,0\] %s ns, %d leakage states" $where [file tail $path] \
                    [zu::lib::area $lib $full] [lindex $a 1] [lindex $a 0] [lindex [dict get [zu::lib::table $lib $full {*}[lrange $a 0 2] cell_rise] values] 0 0] \
                    [dict size [zu::lib::leakage_states $lib $full]]]
            }
            join $bad \n
        } -result ""
    }

    # Damage cases on copies under build/.
    set src [file join $zu::root build views [zu::spec::corner tt lib]]
    set ddir [zu::build_dir damage char]

    test char-$c-damage-cut "$c: a copy of the tt Liberty cut short fails OpenSTA and Yosys" -body {
        set f [open $src]; set text [read $f]; close $f
        set cut [file join $ddir cut.lib]
        set f [open $cut w]; puts -nonewline $f [string range $text 0 [expr {[string length $text] / 2}]]; close $f
        list [catch {zu::libcheck::sta $cut $full}] [catch {zu::libcheck::yosys $cut}]
    } -result {1 1}

    if {[zu::cell::kind $c] eq "latch"} {
        test char-$c-damage-latch "$c: a copy of the tt Liberty without its latch group fails the shape check" -body {
            set f [open $src]; set text [read $f]; close $f
            set at [string first "cell (\"$full\")" $text]
            set n [regsub -start $at {latch \("IQ","IQ_N"\) \{[^\}]*\}} $text {} cut]
            set p [file join $ddir nolatch.lib]
            set f [open $p w]; puts -nonewline $f $cut; close $f
            list $n [zu::libcheck::shape [zu::lib::read $p] $full tt]
        } -result {1 {{no latch group}}}
    } elseif {[zu::cell::kind $c] eq "flipflop"} {
        test char-$c-damage-ff "$c: a copy of the tt Liberty without its ff group fails the shape check" -body {
            set f [open $src]; set text [read $f]; close $f
            set at [string first "cell (\"$full\")" $text]
            set n [regsub -start $at {ff \("IQ","IQ_N"\) \{[^\}]*\}} $text {} cut]
            set p [file join $ddir noff.lib]
            set f [open $p w]; puts -nonewline $f $cut; close $f
            list $n [zu::libcheck::shape [zu::lib::read $p] $full tt]
        } -result {1 {{no ff group}}}
    } elseif {[zu::cell::kind $c] eq "clockgate"} {
        test char-$c-damage-statetable "$c: a copy of the tt Liberty without its statetable fails the shape check" -body {
            set f [open $src]; set text [read $f]; close $f
            set at [string first "cell (\"$full\")" $text]
            set n [regsub -start $at {statetable \([^)]*\) \{[^\}]*\}} $text {} cut]
            set p [file join $ddir nostatetable.lib]
            set f [open $p w]; puts -nonewline $f $cut; close $f
            list $n [llength [zu::libcheck::shape [zu::lib::read $p] $full tt]]
        } -result {1 1}
    } else {
        test char-$c-damage-function "$c: a copy of the tt Liberty whose output function is negated fails the shape check" -body {
            set f [open $src]; set text [read $f]; close $f
            set at [string first "cell (\"$full\")" $text]
            set n [regsub -start $at {function : "\(([^"]*)\)";} $text {function : "!(\1)";} cut]
            set p [file join $ddir function.lib]
            set f [open $p w]; puts -nonewline $f $cut; close $f
            list $n [llength [zu::libcheck::shape [zu::lib::read $p] $full tt]]
        } -result {1 1}
    }

    test char-$c-damage-sense "$c: a copy whose first positive_unate arc says negative_unate fails the shape check" -body {
        set f [open $src]; set text [read $f]; close $f
        set at [string first "cell (\"$full\")" $text]
        set n [regsub -start $at {timing_sense : "positive_unate";} $text {timing_sense : "negative_unate";} cut]
        set p [file join $ddir sense.lib]
        set f [open $p w]; puts -nonewline $f $cut; close $f
        set bad [zu::libcheck::shape [zu::lib::read $p] $full tt]
        list $n [llength $bad] [string match "*timing_sense 'negative_unate', want positive_unate" [lindex $bad 0]]
    } -result {1 1 1}
}

test char-badcorner "zu::char with an unknown corner names the corners" -body {
    zu::char xx [zu::build_dir damage char]
} -returnCodes error -result {unknown corner 'xx': choose one of tt, ss, ff}

cleanupTests
