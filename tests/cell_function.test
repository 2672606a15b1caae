# Gate 4: function after extraction.  The Magic-extracted netlist with
# parasitic R and C (zu::extract_cell ... rc) runs in ngspice at tt and ss
# (models, temperature, supply from spec.tcl) under tests/cases/<cell>.vectors;
# Q read after every step must equal the file's expected column and the
# Verilog model's Q (iverilog) under the same vectors.  Damage: a copy of the
# extracted netlist with D and WL exchanged must fail.
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. zuloom.tcl]

set fcells [expr {[info exists env(ZU_CELLS)] ? $env(ZU_CELLS) : [zu::cells]}]

proc function_expected {vec} {
    lmap r [dict get $vec rows] { list [lindex $r 1] }
}

foreach c $fcells {
    set full [zu::full_name $c]
    set fdir [zu::build_dir tests function $c]

    test function-$c-1 "$c: extracted R+C netlist at tt and ss, Verilog model and expected Q agree after every step" -body {
        set vec [zu::func::read_vectors [file join $zu::root tests cases $c.vectors]]
        set net [zu::bench::read_netlist [zu::bench::extracted $c rc] $full]
        set named [list expected [function_expected $vec] \
            verilog [zu::func::verilog_q $vec $full [list [zu::verilog::model_file $c]] $fdir]]
        foreach corner {tt ss} {
            lappend named $corner [zu::func::spice_q $vec $net $corner $fdir]
        }
        set report [zu::func::compare $vec $named]
        puts "cell_function: $c, [llength [dict get $vec rows]] steps of [zu::bench::bench_value step_ns] ns, Q (logic/volts):\n$report"
        expr {[llength [split $report \n]] == [llength [dict get $vec rows]]}
    } -result 1

    test function-$c-damage-1 "$c: a copy of the extracted netlist with D and WL exchanged fails the same comparison" -body {
        set vec [zu::func::read_vectors [file join $zu::root tests cases $c.vectors]]
        set copy [zu::bench::swap_nets_copy [zu::bench::extracted $c rc] \
            [file join $fdir damaged $full.swapped.spice] $full D WL]
        set net [zu::bench::read_netlist $copy $full]
        set named [list expected [function_expected $vec] tt [zu::func::spice_q $vec $net tt [file join $fdir damaged]]]
        if {[catch {zu::func::compare $vec $named} m]} {
            puts "cell_function: the damaged copy (D and WL exchanged) fails, as it must: $m"
            error $m
        }
        set m
    } -returnCodes error -match glob -result {* steps differ:*}

}

test function-vectors-race "the vector reader's races are refused (a copy closing WL while D moves)" -body {
    set bad [file join [zu::build_dir tests function] race.vectors]
    set f [open $bad w]
    puts $f "inputs D RESET_B WL output Q\n0 0 0 0\n1 1 1 1\n0 1 0 0"
    close $f
    zu::func::read_vectors $bad
} -returnCodes error -match glob -result {*WL falls while D changes*}

cleanupTests
