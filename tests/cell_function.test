# Gate: function after extraction.  The Magic-extracted netlist with
# parasitic R and C (zu::extract_cell ... rc) runs in ngspice at tt and ss
# (models, temperature, supply from spec.tcl) under tests/cases/<cell>.vectors;
# the output read after every step must equal the file's expected column and the
# Verilog model's (iverilog) under the same vectors.  Damage: a copy of the
# extracted netlist with the two nets its definition names (function_swap)
# exchanged must fail.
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

    test function-$c-1 "$c: extracted R+C netlist at tt and ss, Verilog model and expected output agree after every step" -body {
        set vec [zu::func::read_vectors [file join $zu::root tests cases [zu::cell::bench $c vectors]] $c]
        set net [zu::bench::read_netlist [zu::bench::extracted $c rc] $full]
        set named [list expected [function_expected $vec] \
            verilog [zu::func::verilog_q $vec $full [list [zu::verilog::model_file $c]] $fdir]]
        foreach corner {tt ss} {
            lappend named $corner [zu::func::spice_q $vec $net $corner $fdir]
        }
        set report [zu::func::compare $vec $named]
        puts "cell_function: $c, [llength [dict get $vec rows]] steps of [zu::bench::bench_value step_ns] ns, output (logic/volts):\n$report"
        expr {[llength [split $report \n]] == [llength [dict get $vec rows]]}
    } -result 1

    set swap [zu::cell::bench $c function_swap]
    test function-$c-damage-1 "$c: a copy of the extracted netlist with [join $swap { and }] exchanged fails the same comparison" -body {
        set vec [zu::func::read_vectors [file join $zu::root tests cases [zu::cell::bench $c vectors]] $c]
        set copy [zu::bench::swap_nets_copy [zu::bench::extracted $c rc] \
            [file join $fdir damaged $full.swapped.spice] $full {*}$swap]
        set net [zu::bench::read_netlist $copy $full]
        set named [list expected [function_expected $vec] tt [zu::func::spice_q $vec $net tt [file join $fdir damaged]]]
        if {[catch {zu::func::compare $vec $named} m]} {
            puts "cell_function: the damaged copy ([join $swap { and }] exchanged) fails, as it must: $m"
            error $m
        }
        set m
    } -returnCodes error -match glob -result {* steps differ:*}

}

# fault-sel-cut and its kind: a cell whose definition names an inverter to
# cut (a mux's select inverter) fails the same comparison with that
# inverter's output cut in its R+C netlist (the TG gates it drove float).
foreach c $fcells {
    if {[zu::cell::bench $c cut_inverter {}] eq ""} continue
    set full [zu::full_name $c]
    set fdir [zu::build_dir tests function $c]
    test function-$c-damage-cut-inverter "$c: its [zu::cell::bench $c cut_inverter] inverter's output cut in the R+C netlist fails the comparison" -body {
        set vec [zu::func::read_vectors [file join $zu::root tests cases [zu::cell::bench $c vectors]] $c]
        lassign [zu::bench::cut_inverter_copy [zu::bench::extracted $c rc] [file join $fdir cut $full.cut.spice] \
            $full [zu::cell::bench $c cut_inverter]] copy net
        set named [list expected [function_expected $vec] tt [zu::func::spice_q $vec [zu::bench::read_netlist $copy $full] tt [file join $fdir cut]]]
        if {[catch {zu::func::compare $vec $named} m]} {
            puts "cell_function: the copy with $net cut fails, as it must: $m"
            error $m
        }
        set m
    } -returnCodes error -match glob -result {* steps differ:*}
}

# A clock gate with its latch's feedback cut (the NAND's output no longer
# reaches back into the latch: those gates tied low) fails the comparison.
foreach c $fcells {
    if {[zu::cell::kind $c] ne "clockgate"} continue
    set full [zu::full_name $c]
    set fdir [zu::build_dir tests function $c]
    test function-$c-damage-feedback "$c: its latch's feedback cut in the R+C netlist fails the comparison" -body {
        set vec [zu::func::read_vectors [file join $zu::root tests cases [zu::cell::bench $c vectors]] $c]
        lassign [zu::bench::cut_feedback_copy [zu::bench::extracted $c rc] [file join $fdir feedback $full.cut.spice] \
            $full [zu::cell::role $c GCLK]] copy devs
        set named [list expected [function_expected $vec] tt [zu::func::spice_q $vec [zu::bench::read_netlist $copy $full] tt [file join $fdir feedback]]]
        if {[catch {zu::func::compare $vec $named} m]} {
            puts "cell_function: the copy without feedback (devices $devs gated low) fails, as it must: $m"
            error $m
        }
        set m
    } -returnCodes error -match glob -result {* steps differ:*}
}

# A latch's race (its enable closing while its data moves) is refused, on a
# vector file written from the first latch's definition.
test function-vectors-race "the vector reader refuses a latch's race (a copy closing the enable while the data moves)" -body {
    set c [lindex [lmap x [zu::cells] {expr {[zu::cell::kind $x] eq "latch" ? $x : [continue]}}] 0]
    set P [zu::cell::roles $c]
    set bad [file join [zu::build_dir tests function] race.vectors]
    set f [open $bad w]
    puts $f "inputs [dict get $P D] [dict get $P RB] [dict get $P EN] output [dict get $P Q]\n0 0 0 0\n1 1 1 1\n0 1 0 0"
    close $f
    list [catch {zu::func::read_vectors $bad $c} m] [string match "*[dict get $P EN] falls while [dict get $P D] changes*" $m]
} -result {1 1}

cleanupTests
