# Gate: honest enable energy.  The characterizer's energy per WL edge
# (build/char/tt/results.tcl, the report's "supply+source") integrates the
# supply AND the WL driving source.  An ideal ramp source puts energy into
# the pin on the rise and takes part of it back on the fall; the pair's mean
# is the pin's 1/2 C V^2 and their difference what the pin's charge burns in
# the cell.  That mean is checked against 1/2 C V^2 of the WL capacitance
# measured on its own by a hand-written bench (tests/cases/energy_wl_cap.sp:
# the whole settled charge of an edge), within spec limits energy_rel.
# Damage: the supply part alone (the source forgotten) must fail.
# The energy per write is re-simulated by tests/cases/indep_write_energy.sp.
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. zuloom.tcl]

set ecells [expr {[info exists env(ZU_CELLS)] ? $env(ZU_CELLS) : [zu::cells]}]
set corner tt

proc results_path {corner} { return [file join $zu::root build char $corner results.tcl] }
proc char_results {path} {
    if {![file exists $path]} { error "no characterization results $path: run `make test` (or zu::char tt) first" }
    set f [open $path]; set d [read $f]; close $f
    return $d
}
# WL capacitance from the bench, pF: mean of the rise's and the fall's charge.
proc wl_cap {cell} {
    global wl_cap_cache corner
    if {![info exists wl_cap_cache]} {
        set dir [zu::indep::folder $corner $cell]
        set r [dict get [zu::indep::run $dir energy_wl_cap.sp] -]
        set V [zu::spec::corner $corner vdd]
        if {[dict get $r q_max] > 0.1 * $V} { error "energy_wl_cap.sp: Q moved ([dict get $r q_max] V): not the idle state" }
        set wl_cap_cache [list [expr {-[dict get $r wl_charge_rise] / $V * 1e12}] [expr {[dict get $r wl_charge_fall] / $V * 1e12}]]
    }
    return $wl_cap_cache
}

# The check: mean of the source's share on the idle WL rise and (taken back)
# on the idle WL fall, from a results file, against 1/2 C V^2 of the bench's C.
proc source_share {path cell} {
    global corner
    set e [dict get [char_results $path] cells $cell lib energy]
    set V [zu::spec::corner $corner vdd]
    lassign [wl_cap $cell] cr cf
    set C [expr {($cr + $cf) / 2.0}]
    set half [expr {0.5 * $C * $V * $V}]
    set rise [dict get $e en_rise_idle source]
    set fall [expr {-[dict get $e en_fall_idle source]}]
    set share [expr {($rise + $fall) / 2.0}]
    set text [format "%s WL pin %.3f fF (bench: rise %.3f, fall %.3f) -> 1/2 C V^2 %.3f fJ; WL source put in %.3f fJ on the rise, took back %.3f fJ on the fall: share %.3f fJ (%+.1f %%), burnt in the cell %.3f fJ" \
        $cell [expr {1000*$C}] [expr {1000*$cr}] [expr {1000*$cf}] [expr {1000*$half}] [expr {1000*$rise}] [expr {1000*$fall}] \
        [expr {1000*$share}] [expr {$half ? 100*($share-$half)/$half : 0}] [expr {1000*($rise-$fall)}]]
    return [list [zu::indep::source_share_agrees $share $half] $text]
}

foreach c $ecells {
    test energy-$c-edge-parts "$c: energy per WL edge is the supply's plus the WL source's plus the other inputs' sources' (rise: WL source > 0; fall: < 0)" -body {
        set e [dict get [char_results [results_path $corner]] cells $c lib energy]
        set out {}
        foreach k {en_rise_write en_fall_hold en_rise_idle en_fall_idle} {
            set p [dict get $e $k]
            set sum [expr {[dict get $p supply] + [dict get $p source] + [dict get $p others]}]
            lappend out [expr {abs([dict get $p total] - $sum) <= 1e-12 * max(1.0, abs($sum))}]
        }
        lappend out [expr {[dict get $e en_rise_write source] > 0}] [expr {[dict get $e en_fall_hold source] < 0}]
        puts [format "cell_energy: %s at slew %.4f ns, load %.4f pF (fJ): WL rise writing %.2f%+.2f%+.2f=%.2f, WL fall holding %.2f%+.2f%+.2f=%.2f, write %.2f" \
            $c [dict get $e slew_ns] [dict get $e load_pf] \
            [expr {1000*[dict get $e en_rise_write supply]}] [expr {1000*[dict get $e en_rise_write source]}] [expr {1000*[dict get $e en_rise_write others]}] [expr {1000*[dict get $e en_rise_write total]}] \
            [expr {1000*[dict get $e en_fall_hold supply]}] [expr {1000*[dict get $e en_fall_hold source]}] [expr {1000*[dict get $e en_fall_hold others]}] [expr {1000*[dict get $e en_fall_hold total]}] \
            [expr {1000*[dict get $e write]}]]
        set out
    } -result {1 1 1 1 1 1}

    test energy-$c-source-share "$c: the WL source's share of an edge pair is 1/2 C V^2 of the WL pin capacitance measured on its own (energy_rel)" -body {
        lassign [source_share [results_path $corner] $c] ok text
        puts "cell_energy: $text"
        set ok
    } -result 1

    test energy-$c-damage-supply-only "$c: a copy of the results whose edge energies forgot the source (supply only) fails the same check" -body {
        set d [char_results [results_path $corner]]
        foreach k {en_rise_write en_fall_hold en_rise_idle en_fall_idle} {
            dict set d cells $c lib energy $k source 0.0
            dict set d cells $c lib energy $k total [dict get $d cells $c lib energy $k supply]
        }
        set copy [file join [zu::build_dir damage energy] results.tcl]
        set f [open $copy w]; puts $f $d; close $f
        lassign [source_share $copy $c] ok text
        puts "cell_energy: damaged copy: $text"
        set ok
    } -result 0

    # The datasheet's energy per write against a hand-written bench that
    # writes a 1 and a 0 and integrates what every source delivered
    # (tests/cases/indep_write_energy.sp), within the independent energy
    # tolerance.  A write energy that counts only the supply and the edge's
    # own source (the bit line's share forgotten) must fail it.
    test energy-$c-write-independent "$c: energy per write (all ports) agrees with indep_write_energy.sp" -body {
        set r [dict get [zu::indep::run [zu::indep::folder $corner $c] indep_write_energy.sp] -]
        set V [zu::spec::corner $corner vdd]
        if {[dict get $r q_after1] < 0.9 * $V || [dict get $r q_after0] > 0.1 * $V} { error "indep_write_energy.sp: the writes did not take" }
        set bench [expr {([dict get $r e_write1] + [dict get $r e_write0]) / 2.0 * 1e12}]
        set e [dict get [char_results [results_path $corner]] cells $c lib energy]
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

test energy-limits "energy_rel: just past fails, just inside passes, over and under" -body {
    set rel [dict get $zu::spec::limits energy_rel]
    set h 0.007
    list [zu::indep::source_share_agrees [expr {$h * (1 + 1.01 * $rel)}] $h] [zu::indep::source_share_agrees [expr {$h * (1 + 0.99 * $rel)}] $h] \
         [zu::indep::source_share_agrees [expr {$h * (1 - 1.01 * $rel)}] $h] [zu::indep::source_share_agrees [expr {$h * (1 - 0.99 * $rel)}] $h]
} -result {0 1 0 1}

cleanupTests
