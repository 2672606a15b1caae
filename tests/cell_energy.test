# Gate: honest enable energy, for a latch (its enable: cfglat_1's WL).  The
# characterizer's energy per enable edge
# (build/char/tt/results.tcl, the report's "supply+source") integrates the
# supply AND the WL driving source.  An ideal ramp source puts energy into
# the pin on the rise and takes part of it back on the fall; the pair's mean
# is the pin's 1/2 C V^2 and their difference what the pin's charge burns in
# the cell.  That mean is checked against 1/2 C V^2 of the WL capacitance
# measured on its own by a bench written apart from the characterizer
# (tests/cases/energy_wl_cap.sp: the whole settled charge of an edge),
# within spec limits energy_rel.
# Damage: the supply part alone (the source forgotten) must fail.
# The energy per write is re-simulated by tests/cases/indep_write_energy.sp.
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. zuloom.tcl]

set ecells [expr {[info exists env(ZU_CELLS)] ? $env(ZU_CELLS) : [zu::cells]}]
set corner tt

proc results_path {corner} { return [zu::char::results_path $corner] }
proc char_results {path} {
    if {![file exists $path]} { error "no characterization results $path: run `make test` (or zu::char tt) first" }
    set f [open $path]; set d [read $f]; close $f
    return $d
}
# The enable's capacitance from the cell's own bench (its definition's
# enable_cap), pF: the rise's and the fall's whole settled charge.  Kept
# per cell.
proc wl_cap {cell} {
    global wl_cap_cache corner
    if {![info exists wl_cap_cache($cell)]} {
        set dir [zu::indep::folder $corner $cell]
        set r [dict get [zu::indep::run $dir [dict get [zu::cell::bench $cell independent] enable_cap]] -]
        set V [zu::spec::corner $corner vdd]
        if {[dict get $r q_max] > 0.1 * $V} { error "[dict get [zu::cell::bench $cell independent] enable_cap]: Q moved ([dict get $r q_max] V): not the idle state" }
        set wl_cap_cache($cell) [list [expr {-[dict get $r wl_charge_rise] / $V * 1e12}] [expr {[dict get $r wl_charge_fall] / $V * 1e12}]]
    }
    return $wl_cap_cache($cell)
}

# The check: mean of the source's share on the idle enable rise and (taken
# back) on the idle enable fall, from a results file, against 1/2 C V^2 of
# the bench's C.
proc source_share {path cell} {
    global corner
    set e [dict get [char_results $path] cells [zu::full_name $cell] lib energy]
    set en [zu::cell::role $cell EN]
    set V [zu::spec::corner $corner vdd]
    lassign [wl_cap $cell] cr cf
    set C [expr {($cr + $cf) / 2.0}]
    set half [expr {0.5 * $C * $V * $V}]
    set rise [dict get $e en_rise_idle source]
    set fall [expr {-[dict get $e en_fall_idle source]}]
    set share [expr {($rise + $fall) / 2.0}]
    set text [format "%s %s pin %.3f fF (bench: rise %.3f, fall %.3f) -> 1/2 C V^2 %.3f fJ; %s source put in %.3f fJ on the rise, took back %.3f fJ on the fall: share %.3f fJ (%+.1f %%), burnt in the cell %.3f fJ" \
        $cell $en [expr {1000*$C}] [expr {1000*$cr}] [expr {1000*$cf}] [expr {1000*$half}] $en [expr {1000*$rise}] [expr {1000*$fall}] \
        [expr {1000*$share}] [expr {$half ? 100*($share-$half)/$half : 0}] [expr {1000*($rise-$fall)}]]
    return [list [zu::indep::source_share_agrees $share $half] $text]
}

# The enable-edge energy gates apply to a cell whose definition names an
# enable-capacitance bench: the latches (a combinational cell's edge energy
# is checked against its own bench in tests/cell_independent.test).
foreach c $ecells {
    if {![dict exists [zu::cell::bench $c independent {}] enable_cap]} continue
    set en [zu::cell::role $c EN]
    # Each part of the writing enable edge (the supply's, the enable
    # source's, the other inputs' sources') against the same parts
    # integrated by the independent write bench over the same edge.
    test energy-$c-edge-parts "$c: each part of the $en rise writing a 1 (supply, $en source, the other sources) and their sum agree with the write bench's integrals" -body {
        set r [dict get [zu::indep::run [zu::indep::folder $corner $c] [dict get [zu::cell::bench $c independent] write_energy]] -]
        set e [dict get [char_results [results_path $corner]] cells [zu::full_name $c] lib energy en_rise_write]
        set bench [dict create supply [expr {[dict get $r e_wr1_supply] * 1e12}] source [expr {[dict get $r e_wr1_wl] * 1e12}] \
            others [expr {[dict get $r e_wr1_d] * 1e12}]]
        dict set bench total [expr {[dict get $bench supply] + [dict get $bench source] + [dict get $bench others]}]
        set bad {}
        foreach part {supply source others total} {
            set ok [zu::indep::agrees energy [dict get $e $part] [dict get $bench $part]]
            puts [format "cell_energy: %s %s rise writing 1, %s: characterizer %.2f fJ, bench %.2f fJ%s" $c $en $part \
                [expr {1000 * [dict get $e $part]}] [expr {1000 * [dict get $bench $part]}] [expr {$ok ? "" : "  DISAGREES"}]]
            if {!$ok} { lappend bad $part }
        }
        # the rise's source share is positive (the pin takes charge), the
        # closing fall's negative (it gives part back)
        set eh [dict get [char_results [results_path $corner]] cells [zu::full_name $c] lib energy en_fall_hold]
        if {!([dict get $e source] > 0 && [dict get $eh source] < 0)} { lappend bad "source signs" }
        set bad
    } -result {}

    test energy-$c-source-share "$c: the $en source's share of an edge pair is 1/2 C V^2 of the $en pin capacitance measured on its own (energy_rel)" -body {
        lassign [source_share [results_path $corner] $c] ok text
        puts "cell_energy: $text"
        set ok
    } -result 1

    test energy-$c-damage-supply-only "$c: a copy of the results whose edge energies forgot the source (supply only) fails the same check" -body {
        set d [char_results [results_path $corner]]
        set full [zu::full_name $c]
        foreach k {en_rise_write en_fall_hold en_rise_idle en_fall_idle} {
            dict set d cells $full lib energy $k source 0.0
            dict set d cells $full lib energy $k total [dict get $d cells $full lib energy $k supply]
        }
        set copy [file join [zu::build_dir damage energy] results.tcl]
        set f [open $copy w]; puts $f $d; close $f
        lassign [source_share $copy $c] ok text
        puts "cell_energy: damaged copy: $text"
        set ok
    } -result 0

    # The datasheet's energy per write against an independent bench that
    # writes a 1 and a 0 and integrates what every source delivered
    # (its definition's write_energy bench), within the independent energy
    # tolerance.  A write energy that counts only the supply and the edge's
    # own source (the bit line's share forgotten) must fail it.
    test energy-$c-write-independent "$c: energy per write (all ports) agrees with its write bench" -body {
        set r [dict get [zu::indep::run [zu::indep::folder $corner $c] [dict get [zu::cell::bench $c independent] write_energy]] -]
        set V [zu::spec::corner $corner vdd]
        if {[dict get $r q_after1] < 0.9 * $V || [dict get $r q_after0] > 0.1 * $V} { error "the write bench: the writes did not take" }
        set bench [expr {([dict get $r e_write1] + [dict get $r e_write0]) / 2.0 * 1e12}]
        set e [dict get [char_results [results_path $corner]] cells [zu::full_name $c] lib energy]
        set lib [dict get $e write]
        set partial 0.0
        foreach {k k0} {d_rise_idle d_fall_idle en_rise_write en_rise_write0 en_fall_hold en_fall_idle} {
            foreach key [list $k $k0] {
                set partial [expr {$partial + [dict get $e $key supply] + [dict get $e $key source]}]
            }
        }
        set partial [expr {$partial / 2.0}]
        puts [format "cell_energy: %s write energy: characterizer %.2f fJ, bench %.2f fJ; without the other inputs' sources %.2f fJ" \
            $c [expr {1000*$lib}] [expr {1000*$bench}] [expr {1000*$partial}]]
        list [zu::indep::agrees energy $lib $bench] [zu::indep::agrees energy $partial $bench]
    } -result {1 0}
}

# Every other kind: the same honesty on an input's edge pair, the input's
# settled charge measured by the cell's entries bench (qset_<pin>_rise,
# _fall): the characterizer's source share of the pair against 1/2 C V^2.
# Which input and which edges, by kind: a combinational cell's inputs (the
# edges of their arcs), a tri-state driver's data input (enabled), a clock
# gate's clock with its enable low (the run-mode edge pair of a closed
# column), a flip-flop's clock with D held (equal to Q: the register in run
# mode; the mean of D held 0 and 1, in the results and in the bench).
# Beside each pair's check, the same check at its own 1/2 C V^2 on shares
# just past energy_rel and just inside it, over and under.
proc energy_pairs {c} {
    switch -- [zu::cell::kind $c] {
        combinational { return [concat {*}[lmap p [zu::cell::inputs $c] {list $p [list $p rise] [list $p fall]}]] }
        tristate {
            set a [lindex [dict get [zu::char::tristate::pins $c] data] 0]
            return [list $a data_rise data_fall]
        }
        clockgate { return [list [zu::cell::role $c CLK] clk_rise_closed clk_fall_closed] }
        flipflop { return [list [zu::cell::role $c CLK] clk_rise_held clk_fall_held] }
        default { return {} }
    }
}
foreach c $ecells {
    foreach {pin rkey fkey} [energy_pairs $c] {
        test energy-$c-$pin-source-share "$c: the $pin source's share of an edge pair is 1/2 C V^2 of $pin's settled charge in its entries bench (energy_rel)" -body {
            set r [dict get [zu::indep::run [zu::indep::folder $corner $c] [dict get [zu::cell::bench $c independent] entries]] -]
            set V [zu::spec::corner $corner vdd]
            set lp [string tolower $pin]
            set C [expr {(abs([dict get $r qset_${lp}_rise]) + abs([dict get $r qset_${lp}_fall])) / 2.0 / $V * 1e12}]
            set half [expr {0.5 * $C * $V * $V}]
            set e [dict get [char_results [results_path $corner]] cells [zu::full_name $c] lib energy]
            set share [expr {([dict get $e {*}$rkey source] - [dict get $e {*}$fkey source]) / 2.0}]
            puts [format "cell_energy: %s %s: settled C %.3f fF -> 1/2 C V^2 %.3f fJ; source share %.3f fJ (%+.1f %%)" $c $pin \
                [expr {1000*$C}] [expr {1000*$half}] [expr {1000*$share}] [expr {100*($share-$half)/$half}]]
            # the share that forgets the source (0) must fail the same check;
            # shares 1.01 and 0.99 of energy_rel from this 1/2 C V^2, over
            # and under, must fail and pass
            set rel [zu::indep::limit energy_rel]
            list [zu::indep::source_share_agrees $share $half] [zu::indep::source_share_agrees 0.0 $half] \
                [zu::indep::source_share_agrees [expr {$half * (1 + 1.01 * $rel)}] $half] [zu::indep::source_share_agrees [expr {$half * (1 + 0.99 * $rel)}] $half] \
                [zu::indep::source_share_agrees [expr {$half * (1 - 1.01 * $rel)}] $half] [zu::indep::source_share_agrees [expr {$half * (1 - 0.99 * $rel)}] $half]
        } -result {1 0 0 1 0 1}
    }
}

test energy-limits "energy_rel: just past fails, just inside passes, over and under" -body {
    set rel [dict get $zu::spec::limits energy_rel]
    set h 0.007
    list [zu::indep::source_share_agrees [expr {$h * (1 + 1.01 * $rel)}] $h] [zu::indep::source_share_agrees [expr {$h * (1 + 0.99 * $rel)}] $h] \
         [zu::indep::source_share_agrees [expr {$h * (1 - 1.01 * $rel)}] $h] [zu::indep::source_share_agrees [expr {$h * (1 - 0.99 * $rel)}] $h]
} -result {0 1 0 1}

cleanupTests
