# Gate: the Liberty.  Every corner's Liberty (committed views/ and the one
# `make test` rebuilt into build/views/) is read without complaint by OpenSTA
# (read_liberty, report_lib_cell) and by Yosys (read_liberty -lib), and holds
# the entry of each cell in the shape of the kit's dlrtp_1 on the kit's grid
# (zu::libcheck::shape).  Damage: a copy cut short, and a copy without its
# latch group, must fail.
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
            set arcs [regexp -all {\n (\S+) -> (\S+)\n} $out]
            puts "cell_char: OpenSTA read $path: cell $full, $arcs arcs listed"
            expr {$arcs >= 9}
        } -result 1

        test char-$c-$corner-[string map {/ -} $where]-yosys "$c: [file tail $path] in $where reads in Yosys (read_liberty -lib)" -body {
            zu::libcheck::yosys $path
        } -result ""

        test char-$c-$corner-[string map {/ -} $where]-shape "$c: [file tail $path] in $where holds the kit dlrtp_1's arcs, tables, grid, latch, pins, leakage and the layout's area" -body {
            set lib [zu::lib::read $path]
            set bad [zu::libcheck::shape $lib $full $corner]
            if {![llength $bad]} {
                puts [format "cell_char: %s %s: area %s um2, D->Q cell_rise at \[0,0\] %s ns, %d leakage states" $where [file tail $path] \
                    [zu::lib::area $lib $full] [lindex [dict get [zu::lib::table $lib $full Q D combinational cell_rise] values] 0 0] \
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

    test char-$c-damage-latch "$c: a copy of the tt Liberty without its latch group fails the shape check" -body {
        set f [open $src]; set text [read $f]; close $f
        set n [regsub {latch \("IQ","IQ_N"\) \{[^\}]*\}} $text {} cut]
        set p [file join $ddir nolatch.lib]
        set f [open $p w]; puts -nonewline $f $cut; close $f
        list $n [zu::libcheck::shape [zu::lib::read $p] $full tt]
    } -result {1 {{no latch group}}}

    test char-$c-damage-sense "$c: a copy whose D->Q arc says negative_unate fails the shape check" -body {
        set f [open $src]; set text [read $f]; close $f
        set n [regsub {timing_sense : "positive_unate";(\s+timing_type : "combinational";)} $text {timing_sense : "negative_unate";\1} cut]
        set p [file join $ddir sense.lib]
        set f [open $p w]; puts -nonewline $f $cut; close $f
        list $n [zu::libcheck::shape [zu::lib::read $p] $full tt]
    } -result {1 {{Q/D combinational: timing_sense 'negative_unate', want positive_unate}}}
}

test char-badcorner "zu::char with an unknown corner names the corners" -body {
    zu::char xx [zu::build_dir damage char]
} -returnCodes error -result {unknown corner 'xx': choose one of tt, ss, ff}

cleanupTests
