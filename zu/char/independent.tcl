# zu/char/independent.tcl -- the independent re-simulation gate's machinery:
# the independent benches of tests/cases/indep_*.sp (written apart from the
# characterizer) run in ngspice batch mode from a folder holding the
# extracted netlist the characterizer used (dut.spice), the corner
# (params.sp) and any centres; their .meas results are read back per run;
# and the comparison that judges a Liberty figure against the bench's
# (tolerances in spec limits).
#
#   zu::indep::folder corner cell   -> build/tests/independent/<corner>/<cell>, set up
#   zu::indep::run folder bench     -> {label {name value ...} ...}: one dict a run
#                                      ("run <label>" echoed by the bench; one run
#                                      labelled "-" when the bench echoes none)
#   zu::indep::agrees kind lib sim  -> 1 if sim is within the tolerance of kind
namespace eval zu::indep {}

proc zu::indep::limit {key} { return [dict get $zu::spec::limits $key] }

# Tolerances by kind of figure (spec limits):
#   delay: independent_rel or independent_abs_ps, whichever is larger
#   constraint: independent_constraint_ps (the bench sweeps in 2 ps steps)
#   capacitance, energy, leakage: independent_cap_rel, independent_energy_rel
#   (with independent_energy_abs_fj for figures near zero), independent_leak_rel
proc zu::indep::tolerance {kind lib} {
    switch -- $kind {
        delay      { return [expr {max([zu::indep::limit independent_rel] * abs($lib), [zu::indep::limit independent_abs_ps] / 1000.0)}] }
        constraint { return [expr {[zu::indep::limit independent_constraint_ps] / 1000.0}] }
        capacitance { return [expr {[zu::indep::limit independent_cap_rel] * abs($lib)}] }
        energy     { return [expr {max([zu::indep::limit independent_energy_rel] * abs($lib), [zu::indep::limit independent_energy_abs_fj] / 1000.0)}] }
        leakage    { return [expr {[zu::indep::limit independent_leak_rel] * abs($lib)}] }
        default    { error "zu::indep: no tolerance for '$kind'" }
    }
}

# lib and sim in the Liberty's units (ns, pF, pJ, nW).
proc zu::indep::agrees {kind lib sim} {
    return [expr {abs($sim - $lib) <= [zu::indep::tolerance $kind $lib]}]
}

proc zu::indep::folder {corner cell} {
    set dir [zu::build_dir tests independent $corner $cell]
    set net [file join $zu::root build char $corner [zu::full_name $cell].char.spice]
    if {![file exists $net]} { error "no characterized netlist $net: run `make test` (or zu::char $corner) first" }
    # The benches instantiate the cell with its reference schematic's pin order.
    set ports [zu::spice_ports $net [zu::full_name $cell]]
    set want [zu::spice_ports [file join [zu::cell_dir $cell] [zu::full_name $cell].spice] [zu::full_name $cell]]
    if {$ports ne $want} { error "$net: pins '$ports', the benches expect the reference schematic's '$want'" }
    file copy -force $net [file join $dir dut.spice]
    set c [zu::spec::corner $corner]
    set f [open [file join $dir params.sp] w]
    puts $f "* written by zu::indep::folder: corner $corner"
    puts -nonewline $f [zu::spice::corner_lines $corner]
    puts $f ".param supply=[dict get $c vdd]"
    close $f
    zu::spice::spiceinit $dir
    return $dir
}

proc zu::indep::run {dir bench} {
    set src [file join $zu::root tests cases $bench]
    if {![file exists $src]} { error "no bench $src" }
    file copy -force $src [file join $dir $bench]
    set out [zu::spice::batch $dir $bench]
    set runs {}
    set label -
    set cur {}
    set seen {}
    foreach line [split $out \n] {
        if {[regexp {^(?:run|point)\s+(.+)$} $line -> l]} {
            if {$label ne "-" || [dict size $cur]} { dict set runs $label $cur }
            set label [string trim $l]; set cur {}
            continue
        }
        # the batch run repeats the last results at its end: keep the first
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)} $line -> name v] && ![dict exists $cur $name]} {
            dict set cur $name $v
        }
    }
    dict set runs $label $cur
    return $runs
}

# The boundary of a sweep whose runs pass at larger offsets: the smallest
# offset that passes with every larger one passing too.  Errors when the
# sweep does not hold both a failing and a passing run (the boundary lies
# outside the window).  results: {offset pass ...}
proc zu::indep::boundary {results what} {
    set pts [lsort -real -index 0 [lmap {o p} $results {list $o $p}]]
    set first {}
    for {set i [expr {[llength $pts] - 1}]} {$i >= 0} {incr i -1} {
        lassign [lindex $pts $i] o p
        if {!$p} break
        set first $o
    }
    if {$first eq ""} { error "$what: the largest offset of the sweep fails: the boundary is above the window" }
    if {$i < 0} { error "$what: every offset of the sweep passes: the boundary is below the window" }
    return $first
}

# The enable's driving-source share of an edge against 1/2 C V^2 of the pin
# (tests/cell_energy.test): |share - half_cv2| <= energy_rel * half_cv2.
proc zu::indep::source_share_agrees {share half_cv2} {
    return [expr {abs($share - $half_cv2) <= [zu::indep::limit energy_rel] * abs($half_cv2)}]
}
