# Per-cell router pin access gate (zu::pin_access, zu/signoff/pinaccess.tcl):
# in the cell's LEF (build/) and in views/zuloom.lef, every signal pin has at
# least min_points access points: an li1->met1 router via centred on a track
# crossing (x 0.23 + 0.46k, y 0.17 + 0.34j) whose mcon lies on the pin's li1
# and whose met1 pad, one way round or the other, keeps the met1 spacing
# from every met1 shape not the pin's own (OBS, rails, other pins).  Without
# one the router stops (DRT-0073), as it did on RESET_B of the LEF kept in
# tests/cases/pinaccess_cfglat_1_drt0073.lef.
# Limits: a shape exactly at the spacing leaves the point, closer by the
# grid (0.005) takes it; an mcon exactly on its li1 counts, 0.005 short does
# not.  Damage: a LEF copy with an OBS met1 rectangle grown over a pin's
# access points fails.  Numbers: zu::spec::pin_access, checked here against
# the kit's tech LEF.
# Test bodies call procs (pa_*): tests run in the global scope that
# tests/all.tcl shares, and must not touch its variables.
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. zuloom.tcl]

proc pa_case {name} { file join $zu::root tests cases $name }

proc pa_lef {cell tag} {
    set files [zu::signoff_files $cell]
    dict get $files [expr {$tag eq "build" ? "lef" : "viewslef"}]
}

proc pa_copy {cell kind} {
    file join [zu::build_dir damage $cell pinaccess] $kind.lef
}

# The gate on a LEF: its figure printed; the faults returned (empty: pass).
proc pa_gate {cell lef} {
    set full [zu::full_name $cell]
    set r [zu::pin_access $lef $full]
    puts "  $full pin access ([file tail $lef]): [zu::pin_access_text $r] [join [dict get $r faults] {; }]"
    set low {}
    dict for {pin pts} [dict get $r pins] {
        if {[llength $pts] < [dict get $zu::spec::pin_access min_points]} { lappend low $pin }
    }
    # The verdict and the per-pin counts must agree.
    if {[dict get $r pass] != ![llength $low]} { error "pin access: pass [dict get $r pass] but pins short: $low" }
    dict get $r faults
}

# The signal pins of a cell, from its build LEF.
proc pa_pins {cell} {
    dict keys [dict get [zu::pin_access [pa_lef $cell build] [zu::full_name $cell]] pins]
}

# Every signal pin's access points covered by a grown OBS met1 rectangle:
# returns, per pin, {pass, that pin's points left, the pin named in the faults}.
proc pa_grow {cell} {
    set full [zu::full_name $cell]
    set out {}
    foreach pin [pa_pins $cell] {
        set d [zu::pin_access_damage_grow [pa_lef $cell build] $full $pin [pa_copy $cell grow-$pin]]
        set r [zu::pin_access [dict get $d copy] $full]
        puts "  $full, OBS met1 {[dict get $d before]} grown to {[dict get $d after]} over $pin: [join [dict get $r faults] {; }]"
        lappend out $pin [list [dict get $r pass] [llength [dict get $r pins $pin]] \
            [llength [lsearch -all -glob [dict get $r faults] "PIN $pin: *"]]]
    }
    return $out
}

# Fence each pin's first access point with OBS met1 at the spacing, and
# closer by `closer`: returns, per pin, {is the point still there at the
# spacing, is it there when closer}.
proc pa_fence_one {cell} {
    set full [zu::full_name $cell]
    set sp [dict get $zu::spec::pin_access met1_space]
    set cl [dict get $zu::spec::pin_access closer]
    set out {}
    foreach pin [pa_pins $cell] {
        set res {}
        foreach {tag gap} [list at $sp closer [expr {$sp - $cl}]] {
            set d [zu::pin_access_fence [pa_lef $cell build] $full $pin 0 $gap [pa_copy $cell fence-$tag-$pin]]
            set q [lindex [dict get $d points] 0]
            set r [zu::pin_access [dict get $d copy] $full]
            set left [lsearch -all -inline -index 0 [lsearch -all -inline -index 1 [dict get $r pins $pin] [lindex $q 1]] [lindex $q 0]]
            puts "  $full $pin point ([join [lrange $q 0 1] {, }]) fenced at [format %.3f $gap] um: [expr {[llength $left] ? "kept ([join [lindex $left 0 2] /])" : "gone"}]"
            lappend res [llength $left]
        }
        lappend out $pin $res
    }
    return $out
}

# Every access point of each pin fenced closer than the spacing: the gate
# must fail on that pin.  Returns, per pin, {pass, points left}.
proc pa_fence_all {cell} {
    set full [zu::full_name $cell]
    set gap [expr {[dict get $zu::spec::pin_access met1_space] - [dict get $zu::spec::pin_access closer]}]
    set out {}
    foreach pin [pa_pins $cell] {
        set d [zu::pin_access_fence [pa_lef $cell build] $full $pin all $gap [pa_copy $cell fence-all-$pin]]
        set r [zu::pin_access [dict get $d copy] $full]
        lappend out $pin [list [dict get $r pass] [llength [dict get $r pins $pin]]]
    }
    return $out
}

# The distinct per-pin results of one of the above (a pin -> result dict):
# one value when every pin gave the same, nothing when there was no pin.
proc pa_same {perpin} {
    puts "  per pin: $perpin"
    lsort -unique [dict values $perpin]
}

# ---- the numbers

test pinaccess-kit "spec.tcl's pin access numbers are the kit tech LEF's (mcon, enclosures, met1 spacing)" -body {
    set k [zu::pin_access_kit_rules]
    set bad {}
    dict for {key v} $k {
        if {abs($v - [dict get $zu::spec::pin_access $key]) > 1e-9} { lappend bad "$key: spec [dict get $zu::spec::pin_access $key], kit $v" }
    }
    puts "  kit tech LEF: $k"
    set bad
} -result {}

test pinaccess-via "the router via at (0.23, 0.51): mcon and both met1 pads (nm)" -body {
    zu::pa_via 230 510
} -result {li1 {145 425 315 595} H {85 395 375 625} V {115 365 345 655}}

# Spacing, pad {0 0 290 230} against one shape: exactly 140 away passes and
# 135 fails, on each side; corners by Euclidean distance (100, 100 is 141 nm:
# passes; 98, 98 is 139 nm: fails); touching and overlapping fail.
test pinaccess-clear "met1 spacing: at 0.14 passes, 0.005 closer fails, each side; corners Euclidean" -body {
    set p {0 0 290 230}
    list \
        [zu::pa_clear $p {{430 0 600 230}} 140] [zu::pa_clear $p {{425 0 600 230}} 140] \
        [zu::pa_clear $p {{-300 0 -140 230}} 140] [zu::pa_clear $p {{-300 0 -135 230}} 140] \
        [zu::pa_clear $p {{0 370 290 500}} 140] [zu::pa_clear $p {{0 365 290 500}} 140] \
        [zu::pa_clear $p {{0 -300 290 -140}} 140] [zu::pa_clear $p {{0 -300 290 -135}} 140] \
        [zu::pa_clear $p {{390 330 500 500}} 140] [zu::pa_clear $p {{388 328 500 500}} 140] \
        [zu::pa_clear $p {{290 0 400 230}} 140] [zu::pa_clear $p {{100 100 200 200}} 140] \
        [zu::pa_clear $p {} 140]
} -result {1 0 1 0 1 0 1 0 1 0 0 0 1}

# The gate end to end on a macro written for the test
# (tests/cases/pinaccess_probe.lef; see that file's header).
test pinaccess-probe "a macro written for the test: mcon exact/short, abutting li1, OBS at/closer than spacing, rails, own met1" -body {
    set r [zu::pin_access [pa_case pinaccess_probe.lef] zu_probe]
    list [dict get $r pass] [dict get $r pins] [dict get $r faults]
} -result {0 {EXACT {{0.230 0.510 H}} SHORT {} SPLIT {{1.150 0.850 {H V}}} ATSPACE {{1.610 1.190 {H V}}} CLOSE {} RAILV {{3.450 2.210 H}} OWNM1 {{3.910 1.530 {H V}}}} {{PIN SHORT: 0 router access points, at least 1 needed} {PIN CLOSE: 0 router access points, at least 1 needed}}}

# The LEF the router stopped on (DRT-0073, RESET_B): the gate finds the same.
test pinaccess-drt0073 "the LEF the router failed on: RESET_B has no access point, the gate fails" -body {
    set r [zu::pin_access [pa_case pinaccess_cfglat_1_drt0073.lef] zuloom__cfglat_1]
    puts "  before (router: DRT-0073 on RESET_B): [zu::pin_access_text $r]"
    list [dict get $r pass] [dict get $r faults]
} -result {0 {{PIN RESET_B: 0 router access points, at least 1 needed}}}

test pinaccess-badinput "an unknown macro, a missing LEF, an unknown pin are clear errors" -body {
    list [catch {zu::pin_access [pa_case pinaccess_probe.lef] nosuchcell} e1] $e1 \
        [catch {zu::pin_access [pa_case nosuch.lef] zu_probe} e2] [string match "*no file*" $e2] \
        [catch {zu::pin_access_fence [pa_case pinaccess_probe.lef] zu_probe NOPIN 0 0.14 [file join [zu::build_dir damage pinaccess] x.lef]} e3] $e3
} -match glob -result {1 {pin access: * has no MACRO nosuchcell} 1 1 1 {pin access: zu_probe has no signal pin NOPIN}}

# ---- per cell

set pa_cells {}
test pinaccess-cells "the cells to check are cells zuloom has" -body {
    set pa_cells [zu::signoff_cells]
    expr {[llength $pa_cells] > 0}
} -result 1

foreach pa_cell $pa_cells {
    foreach pa_tag {build views} {
        test pinaccess-$pa_tag-$pa_cell "$pa_cell: $pa_tag LEF: every signal pin has a router access point" -body {
            pa_gate $pa_cell [pa_lef $pa_cell $pa_tag]
        } -result {}
    }

    test pinaccess-damage-grow-$pa_cell "$pa_cell: an OBS met1 rectangle grown over a pin's access points fails, naming the pin" -body {
        pa_same [pa_grow $pa_cell]
    } -result {{0 0 1}}

    test pinaccess-limit-fence-$pa_cell "$pa_cell: OBS met1 at exactly the spacing keeps an access point, 0.005 closer takes it" -body {
        pa_same [pa_fence_one $pa_cell]
    } -result {{1 0}}

    test pinaccess-limit-all-$pa_cell "$pa_cell: every access point of a pin fenced 0.005 inside the spacing fails" -body {
        pa_same [pa_fence_all $pa_cell]
    } -result {{0 0}}
}
cleanupTests
