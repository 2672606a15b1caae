# zu/views/libcompare.tcl -- two Liberty files holding the same figures: the same
# cells, pins, arcs and tables (every figure's key on both sides), every
# number within the rebuild tolerance of spec limits, every text equal.
#
#   zu::libcmp::compare_files committed rebuilt  -> {} or a list of differences
#   zu::libcmp::compare_figures fa fb            -> the same on zu::lib::figures dicts
#   zu::libcmp::within kind a b                   -> 1 if b is within a's tolerance
#
# Tolerance: |a - b| <= max(rebuild_rel * |a|, floor of the figure's kind):
#   time (delays, transitions, constraints, pulse widths, max_transition):
#        rebuild_abs_ps (0.5 ps)
#   capacitance (pin caps, max_capacitance): rebuild_abs_cap_pf
#   energy (internal power tables): rebuild_abs_energy_pj
#   leakage: rebuild_abs_leak_nw
#   index values (the grid): rebuild_rel only (they are copied from the kit)
#   anything else numeric (area, voltage, temperature, ...): rebuild_rel only
namespace eval zu::libcmp {}

proc zu::libcmp::limit {key} { return [dict get $zu::spec::limits $key] }

# The kind of a figure from its key (zu::lib::figures).
proc zu::libcmp::kind {key} {
    if {[regexp {\.index_[0-9]\[} $key]} { return index }
    if {[regexp {/(cell_rise|cell_fall|rise_transition|fall_transition|rise_constraint|fall_constraint)\([^/]*\)\.values\[} $key]} { return time }
    if {[regexp {/(rise_power|fall_power)\([^/]*\)\.values\[} $key]} { return energy }
    if {[regexp {\.(max_transition|default_max_transition)$} $key]} { return time }
    if {[regexp {\.(capacitance|rise_capacitance|fall_capacitance|max_capacitance)$} $key]} { return capacitance }
    if {[regexp {/leakage_power\{[^/]*\}\.value$} $key] || [regexp {\.cell_leakage_power$} $key]} { return leakage }
    return other
}

proc zu::libcmp::floor {kind} {
    switch -- $kind {
        time        { return [expr {[zu::libcmp::limit rebuild_abs_ps] / 1000.0}] }
        capacitance { return [zu::libcmp::limit rebuild_abs_cap_pf] }
        energy      { return [zu::libcmp::limit rebuild_abs_energy_pj] }
        leakage     { return [zu::libcmp::limit rebuild_abs_leak_nw] }
        default     { return 0.0 }
    }
}

proc zu::libcmp::within {kind a b} {
    set tol [expr {max([zu::libcmp::limit rebuild_rel] * abs($a), [zu::libcmp::floor $kind])}]
    return [expr {abs($a - $b) <= $tol}]
}

proc zu::libcmp::compare {liba libb} {
    return [zu::libcmp::compare_figures [zu::lib::figures $liba] [zu::lib::figures $libb]]
}

# The same on flat figure dicts (zu::lib::figures).
proc zu::libcmp::compare_figures {fa fb} {
    set out {}
    foreach k [dict keys $fa] {
        if {![dict exists $fb $k]} { lappend out "only in the first: $k" }
    }
    foreach k [dict keys $fb] {
        if {![dict exists $fa $k]} { lappend out "only in the second: $k" }
    }
    dict for {k a} $fa {
        if {![dict exists $fb $k]} continue
        set b [dict get $fb $k]
        if {[string is double -strict $a] && [string is double -strict $b]} {
            set kind [zu::libcmp::kind $k]
            if {![zu::libcmp::within $kind $a $b]} {
                lappend out [format "%s: %s vs %s (%s, tolerance max(%g rel, %g))" $k $a $b $kind \
                    [zu::libcmp::limit rebuild_rel] [zu::libcmp::floor $kind]]
            }
        } elseif {$a ne $b} {
            lappend out "$k: '$a' vs '$b'"
        }
    }
    return $out
}

proc zu::libcmp::compare_files {a b} {
    return [zu::libcmp::compare [zu::lib::read $a] [zu::lib::read $b]]
}
