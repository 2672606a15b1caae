# Per-cell LVS gate (zu/signoff/lvs.tcl): Magic extraction of the GDS (devices
# only) against the reference schematic cells/<cell>/zuloom__<cell>.spice
# (written apart from the layout), by netgen with the kit's set-up.  It
# passes only on "Circuits match uniquely", no property errors, and the same
# ports in the same order.  Damaged copies under build/damage/ must fail:
# the only contact of a node removed (trying the pins its definition names),
# the labels of the pin pair its definition names swapped, an inner node cut
# (layout copies); two ports swapped in the .subckt line of the schematic
# (a copy of the cell's CDL under build/cells) or of the extracted netlist,
# every pair (SPEC.md fault-lvs-ports); one device's W, and its L, just past
# the set-up's tolerance above and below, on either side, and one finger of
# a merged parallel device past the tolerance of the merged sum (SPEC.md
# fault-lvs-wl).  Beside each W or L copy, its twin just inside the
# tolerance must pass, and so must a plain round-trip copy of the layout.
# The tolerance is read from the kit's netgen set-up at run time.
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

# A damaged copy of the cell's layout, LVS'd against the reference schematic.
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

# ---- netlist damage: copies of the extracted netlist or of the CDL

# The cell's extraction as built, made once a cell; the layout must pass
# LVS, else its damaged copies would show nothing.
proc lvs_extracted {cell} {
    if {[info exists ::lvs_ext($cell)]} { return $::lvs_ext($cell) }
    set files [zu::signoff_files $cell]
    set full [zu::full_name $cell]
    set dir [zu::build_dir damage $cell netlist]
    set l [zu::signoff_lvs [dict get $files gds] $full [dict get $files schematic] $dir]
    if {![dict get $l pass]} { error "$cell: the layout as built fails LVS ([dict get $l result]); its damaged copies would show nothing" }
    set ::lvs_ext($cell) [file join $dir $full.lvs.spice]
}

# The groups netgen merges, as {model l w} with W rounded to 1e-6 um, on
# both sides: the W/L cases compute their values from the side they damage,
# which holds only while both sides state the same values.
proc lvs_devices_differ {cell} {
    set files [zu::signoff_files $cell]
    set full [zu::full_name $cell]
    set out {}
    foreach side [list [lvs_extracted $cell] [dict get $files schematic]] {
        lappend out [lsort [lmap g [zu::lvs_parallel_groups [zu::spice_devices $side $full]] {
            list [dict get $g model] [dict get $g l] [format %.6f [dict get $g w]] [llength [dict get $g fingers]]
        }]]
    }
    lassign $out e s
    puts "  $cell devices as netgen merges them (model l w fingers): [join $e {; }]"
    if {$e eq $s} { return "" }
    return "extracted {$e} against schematic {$s}"
}

# Every pair of ports swapped in the .subckt line of one side (schematic: a
# copy of the cell's CDL; extracted: a copy of the extracted netlist), each
# run through the whole LVS gate.  Returns {pairs caught netgen_matched}:
# netgen matches every one (it pairs pins by name), the port order fails it.
proc lvs_ports_swapped {cell side} {
    set files [zu::signoff_files $cell]
    set full [zu::full_name $cell]
    set ext [lvs_extracted $cell]
    set ports [zu::spice_ports [dict get $files schematic] $full]
    set dir [zu::build_dir damage $cell ports-$side]
    set n 0; set caught 0; set matched 0; set shown ""
    for {set i 0} {$i < [llength $ports]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $ports]} {incr j} {
            set a [lindex $ports $i]; set b [lindex $ports $j]
            set sub [file join $dir $a-$b]
            if {$side eq "schematic"} {
                set copy [zu::lvs_copy_ports_swapped [dict get $files cdl] [file join $sub $full.cdl] $full $a $b]
                set r [zu::lvs_compare $ext $full $copy $sub]
            } else {
                set copy [zu::lvs_copy_ports_swapped $ext [file join $sub $full.lvs.spice] $full $a $b]
                set r [zu::lvs_compare $copy $full [dict get $files schematic] $sub]
            }
            incr n
            if {![dict get $r pass]} { incr caught }
            if {[dict get $r match] && ![dict get $r property_errors]} { incr matched }
            if {$shown eq ""} { set shown "$a and $b: netgen [expr {[dict get $r match] ? {matched} : {did not match}}]; gate: [dict get $r result]" }
        }
    }
    puts "  $cell lvs, ports swapped in the [expr {$side eq "extracted" ? "extracted netlist" : "schematic"}]'s .subckt line, $n pairs, $caught caught; e.g. $shown"
    list $n $caught $matched
}

# One device of a side moved to just past, and just inside, the set-up's
# tolerance, above and below, in W and in L.  which: single (a device
# netgen does not merge with another) or merged (one finger of a parallel
# group; its W is judged as the group's sum, so the finger moves by the
# tolerance of the sum).  Returns one {key side where pass property_errors}
# a copy.
proc lvs_tolerance {cell side which} {
    set files [zu::signoff_files $cell]
    set full [zu::full_name $cell]
    set ext [lvs_extracted $cell]
    set src [expr {$side eq "schematic" ? [dict get $files cdl] : $ext}]
    set pick [zu::lvs_device_pick $src $full $which]
    set finger [dict get $pick device]
    set tol [zu::netgen_tolerance [dict get $pick model]]
    set dir [zu::build_dir damage $cell tolerance-$side-$which]
    set out {}; set lines {}
    foreach key {w l} {
        foreach updown {up down} {
            foreach where {past inside} {
                set v [zu::lvs_moved_value $pick $key $updown [zu::lvs_offset $tol $key $where]]
                set sub [file join $dir $key-$updown-$where]
                if {$side eq "schematic"} {
                    set copy [zu::lvs_copy_device_set $src [file join $sub $full.cdl] $full $finger $key $v]
                    set r [zu::lvs_compare $ext $full $copy $sub]
                } else {
                    set copy [zu::lvs_copy_device_set $src [file join $sub $full.lvs.spice] $full $finger $key $v]
                    set r [zu::lvs_compare $copy $full [dict get $files schematic] $sub]
                }
                set was [dict get $pick $key]
                lappend lines [format "%s %s %s: %s %s -> %.7g (%s)" $key $updown $where $finger $was $v [dict get $r result]]
                lappend out [list $key $updown $where [dict get $r pass] [dict get $r property_errors]]
            }
        }
    }
    puts "  $cell lvs, $which device [dict get $pick fingers] ([dict get $pick model], W [dict get $pick sum] in all) in the [expr {$side eq "extracted" ? "extracted netlist" : "schematic"}], tolerance w [dict get $tol w] l [dict get $tol l] from the kit's netgen set-up:"
    foreach line $lines { puts "    $line" }
    return $out
}

# What every W/L case must give: past fails on property errors, inside
# passes.
set lvs_tolerance_expected {}
foreach key {w l} { foreach updown {up down} {
    lappend lvs_tolerance_expected [list $key $updown past 0 1] [list $key $updown inside 1 0]
} }

# The cells come from env ZU_CELLS (else every cell); a name zuloom does not
# have fails here rather than silently leaving nothing checked.
set lvs_cells {}
test lvs-cells "the cells to check are cells zuloom has" -body {
    set lvs_cells [zu::signoff_cells]
    expr {[llength $lvs_cells] > 0}
} -result 1

foreach lvs_cell $lvs_cells {
    test lvs-$lvs_cell "$lvs_cell: extracted layout matches the reference schematic uniquely, no property errors, ports in the same order" -body {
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

    test lvs-devices-$lvs_cell "$lvs_cell: the extracted layout and the reference schematic state the same merged devices (model, L, W)" -body {
        lvs_devices_differ $lvs_cell
    } -result ""

    test lvs-damage-ports-schematic-$lvs_cell "$lvs_cell: any two ports swapped in the schematic's .subckt line fail LVS, though netgen matches" -body {
        lassign [lvs_ports_swapped $lvs_cell schematic] n caught matched
        expr {$n > 0 && $caught == $n && $matched == $n}
    } -result 1

    test lvs-damage-ports-extracted-$lvs_cell "$lvs_cell: any two ports swapped in the extracted netlist's .subckt line fail LVS, though netgen matches" -body {
        lassign [lvs_ports_swapped $lvs_cell extracted] n caught matched
        expr {$n > 0 && $caught == $n && $matched == $n}
    } -result 1

    test lvs-damage-wl-extracted-$lvs_cell "$lvs_cell: one device's W or L just past the set-up's tolerance in the extracted netlist fails, just inside passes" -body {
        lvs_tolerance $lvs_cell extracted single
    } -result $lvs_tolerance_expected

    test lvs-damage-wl-schematic-$lvs_cell "$lvs_cell: one device's W or L just past the set-up's tolerance in the schematic fails, just inside passes" -body {
        lvs_tolerance $lvs_cell schematic single
    } -result $lvs_tolerance_expected

    # A cell with parallel fingers (netgen adds their W before it compares):
    # one finger moved by just past the tolerance of the sum.
    if {![catch {zu::lvs_device_pick [dict get [zu::signoff_files $lvs_cell] schematic] [zu::full_name $lvs_cell] merged}]} {
        test lvs-damage-wl-merged-$lvs_cell "$lvs_cell: one finger of a merged device moved past the tolerance of the sum fails, inside passes" -body {
            lvs_tolerance $lvs_cell extracted merged
        } -result $lvs_tolerance_expected
    }
}

# The tolerance comes from the set-up file: a copy stating another number
# gives that number; a copy without the line, with a word for a number, with
# the two circuits apart, or without the model, is an error, never a
# default.
proc lvs_setup_copy {tag map} {
    set text [zu::so_slurp [zu::kit netgen]]
    set new [string map $map $text]
    if {$new eq $text} { error "the set-up copy $tag changed nothing" }
    zu::so_spit [file join [zu::build_dir damage setup] $tag.tcl] $new
}

test lvs-tolerance-setup "the kit's set-up states a positive W and L tolerance for both our device models" -body {
    set out {}
    foreach m {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt} {
        set t [zu::netgen_tolerance $m]
        puts "  $m: tolerance $t"
        foreach k {w l} { lappend out [expr {[string is double -strict [dict get $t $k]] && [dict get $t $k] > 0}] }
    }
    set out
} -result {1 1 1 1}

test lvs-tolerance-read "a set-up copy with another tolerance gives it; one without it, garbled, split between circuits or without the model errs" -body {
    set tol {tolerance {w 0.01} {l 0.01}}
    set out [list [zu::netgen_tolerance sky130_fd_pr__nfet_01v8 [lvs_setup_copy wider [list $tol {tolerance {w 0.02} {l 0.03}}]]]]
    foreach {tag map} [list \
        none    [list "\"-circuit1 \$dev\" $tol" "\"-circuit1 \$dev\" series enable" "\"-circuit2 \$dev\" $tol" "\"-circuit2 \$dev\" series enable"] \
        garbled [list $tol {tolerance {w 0.01} {l one}}] \
        split   [list "\"-circuit2 \$dev\" $tol" "\"-circuit2 \$dev\" tolerance {w 0.01} {l 0.02}"] \
        nomodel [list "lappend devices sky130_fd_pr__nfet_01v8\n" "lappend devices nokit_nfet\n"]] {
        lappend out $tag [catch {zu::netgen_tolerance sky130_fd_pr__nfet_01v8 [lvs_setup_copy $tag $map]}]
    }
    set out
} -result {{w 0.02 l 0.03} none 1 garbled 1 split 1 nomodel 1}

test lvs-value-at "values at a difference d above and below a reference: netgen's measure gives d back; offsets past and inside the tolerance of their own key; a side or where of another name errs" -body {
    set out {}
    foreach side {up down} {
        set v [zu::lvs_value_at 0.65 0.0101 $side]
        lappend out [format %.6f [expr {2 * abs($v - 0.65) / ($v + 0.65)}]] [expr {$side eq "up" ? $v > 0.65 : $v < 0.65}]
    }
    lappend out [catch {zu::lvs_value_at 0.65 0.01 sideways}]
    set t {w 0.01 l 0.02}
    lappend out [expr {[zu::lvs_offset $t l past] > 0.02 && [zu::lvs_offset $t l inside] < 0.02}] \
        [expr {[zu::lvs_offset $t w past] < 0.02}] [catch {zu::lvs_offset $t w near}]
} -result {0.010100 1 0.010100 1 1 1 1 1}

test lvs-devices-read "device lines read as MOS devices with w and l; one without l, one with a word for w, or a cell without .ends errs" -body {
    set dir [zu::build_dir damage setup]
    set ok [zu::so_spit [file join $dir dev_ok.spice] ".subckt c A Y VGND VNB\nX1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 w=0.65 l=0.15\n.ends\n"]
    set d [lindex [zu::spice_devices $ok c] 0]
    set out [list [dict get $d nets] [dict get $d model] [dict get $d w] [dict get $d l]]
    foreach {tag text} {
        nol   ".subckt c A Y VGND VNB\nX1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65\n.ends\n"
        wordw ".subckt c A Y VGND VNB\nX1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=wide l=0.15\n.ends\n"
        noend ".subckt c A Y VGND VNB\nX1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    } {
        lappend out $tag [catch {zu::spice_devices [zu::so_spit [file join $dir dev_$tag.spice] $text] c}]
    }
    set out
} -result {{Y A VGND VNB} sky130_fd_pr__nfet_01v8 0.65 0.15 nol 1 wordw 1 noend 1}

test lvs-port-order-read "a .subckt with two ports swapped reads in its own order; a cell the file lacks errs" -body {
    set f [zu::so_spit [file join [zu::build_dir damage setup] order.spice] ".subckt c A B\n.ends\n.subckt d\n+ B A\n.ends\n"]
    list [zu::spice_ports $f c] [zu::spice_ports $f d] [catch {zu::spice_ports $f e}]
} -result {{A B} {B A} 1}

cleanupTests
