# Per-cell LVS gate (zu/signoff/lvs.tcl): Magic extraction of the GDS (devices
# only) against the hand schematic cells/<cell>/zuloom__<cell>.spice, by
# netgen with the kit's set-up.  It passes only on "Circuits match uniquely",
# no property errors, and the same pins.  Damaged copies under build/damage/
# must fail: the only contact of a node removed (trying the pins its
# definition names), the labels of the pin pair its definition names swapped,
# an inner node cut, and (schematic side) one device width changed.  A plain
# round-trip copy, made the same way as the damaged ones, must pass.
# Test bodies call procs (lvs_*): tests run in the global scope that
# tests/all.tcl shares, and must not touch its variables.
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. zuloom.tcl]

proc lvs_plain {cell} {
    set files [zu::signoff_files $cell]
    set l [zu::signoff_lvs [dict get $files gds] [zu::full_name $cell] [dict get $files schematic] [file join [dict get $files out] lvs]]
    puts "  $cell lvs: [dict get $l result] (pins {[dict get $l pins_layout]})"
    dict get $l result
}

# A damaged copy of the cell's layout, LVS'd against the hand schematic.
proc lvs_damaged {cell kind args} {
    set files [zu::signoff_files $cell]
    set full [zu::full_name $cell]
    set src [expr {[file exists [dict get $files mag]] ? [dict get $files mag] : [dict get $files gds]}]
    set dir [zu::build_dir damage $cell $kind]
    set d [zu::signoff_damage $src $full $kind $dir {*}$args]
    set l [zu::signoff_lvs [dict get $d gds] $full [dict get $files schematic] [file join $dir lvs]]
    return [dict merge $d [dict create lvs $l]]
}

proc lvs_control {cell} {
    set d [lvs_damaged $cell none]
    puts "  $cell lvs, round-trip copy: [dict get $d lvs result]"
    dict get $d lvs pass
}

proc lvs_contact {cell} {
    set d [lvs_damaged $cell contact {*}[zu::cell::bench $cell contact]]
    puts "  $cell lvs, [lindex [dict get $d contact] 0] of [dict get $d pin] removed at {[lrange [dict get $d contact] 1 end]}: [dict get $d lvs result]"
    list [dict get $d contacts_after] [dict get $d lvs pass]
}

proc lvs_swap {cell} {
    # the pair the definition names (benches function_swap)
    set pair [zu::cell::bench $cell function_swap]
    set d [lvs_damaged $cell swap {*}$pair]
    puts "  $cell lvs, labels [join $pair { and }] swapped (labels each: [dict get $d swapped]): [dict get $d lvs result]"
    dict get $d lvs pass
}

proc lvs_cut {cell} {
    set d [lvs_damaged $cell cut]
    puts "  $cell lvs, li1 cut at {[dict get $d cut]} (contacts each side: [dict get $d sides]): [dict get $d lvs result]"
    dict get $d lvs pass
}

# A schematic copy whose first device is a quarter wider: same topology,
# wrong size.
proc lvs_property {cell} {
    set files [zu::signoff_files $cell]
    set full [zu::full_name $cell]
    set dir [zu::build_dir damage $cell property]
    set text [zu::so_slurp [dict get $files schematic]]
    if {![regexp -line -indices {^X\S+.*\mw=([0-9.]+)} $text -> wi]} { error "no w= in [dict get $files schematic]" }
    set w [string range $text {*}$wi]
    set w2 [format %.2f [expr {$w * 1.25}]]
    set copy [zu::so_spit [file join $dir $full.spice] [string replace $text {*}$wi $w2]]
    set l [zu::signoff_lvs [dict get $files gds] $full $copy [file join $dir lvs]]
    puts "  $cell lvs, schematic with w $w -> $w2: [dict get $l result]"
    list [dict get $l result] [dict get $l pass]
}

# The cells come from env ZU_CELLS (else every cell); a name zuloom does not
# have fails here rather than silently leaving nothing checked.
set lvs_cells {}
test lvs-cells "the cells to check are cells zuloom has" -body {
    set lvs_cells [zu::signoff_cells]
    expr {[llength $lvs_cells] > 0}
} -result 1

foreach lvs_cell $lvs_cells {
    test lvs-$lvs_cell "$lvs_cell: extracted layout matches the hand schematic uniquely, no property errors" -body {
        lvs_plain $lvs_cell
    } -result match

    test lvs-control-$lvs_cell "$lvs_cell: a round-trip copy made like the damaged ones still matches" -body {
        lvs_control $lvs_cell
    } -result 1

    test lvs-damage-contact-$lvs_cell "$lvs_cell: the only contact of a node removed fails LVS" -body {
        lvs_contact $lvs_cell
    } -result {0 0}

    test lvs-damage-swap-$lvs_cell "$lvs_cell: the labels of [join [zu::cell::bench $lvs_cell function_swap] { and }] swapped fails LVS" -body {
        lvs_swap $lvs_cell
    } -result 0

    test lvs-damage-cut-$lvs_cell "$lvs_cell: an inner node cut in li1 fails LVS" -body {
        lvs_cut $lvs_cell
    } -result 0

    # A cell whose definition names an inverter to cut (benches
    # cut_inverter: a mux's select inverter, fault-sel-cut): a copy of its
    # extracted netlist with that inverter's output cut must fail LVS.
    if {[zu::cell::bench $lvs_cell cut_inverter {}] ne ""} {
        test lvs-damage-cut-inverter-$lvs_cell "$lvs_cell: its [zu::cell::bench $lvs_cell cut_inverter] inverter's output cut fails LVS" -body {
            set files [zu::signoff_files $lvs_cell]
            set full [zu::full_name $lvs_cell]
            set dir [zu::build_dir damage $lvs_cell cut_inverter]
            set l [zu::signoff_lvs [dict get $files gds] $full [dict get $files schematic] $dir]
            lassign [zu::bench::cut_inverter_copy [file join $dir $full.lvs.spice] [file join $dir cut $full.lvs.spice] \
                $full [zu::cell::bench $lvs_cell cut_inverter]] copy net
            set c [zu::lvs_compare $copy $full [dict get $files schematic] [file join $dir cut]]
            puts "  $lvs_cell lvs: layout [dict get $l result]; with the output $net of its [zu::cell::bench $lvs_cell cut_inverter] inverter cut: [dict get $c result]"
            list [dict get $l pass] [dict get $c pass]
        } -result {1 0}
    }

    test lvs-damage-property-$lvs_cell "$lvs_cell: a schematic copy with one device width changed matches with property errors and fails" -body {
        lvs_property $lvs_cell
    } -result {{match with property errors} 0}
}
cleanupTests
