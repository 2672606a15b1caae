# Gate: not a kit cell.  KLayout XOR (zu/notkit_xor.py) of diff, tap,
# poly, li1 and met1 of each cell against every sky130_fd_sc_hd cell of the
# kit GDS (read where it lies) in R0, MX, MY and R180; pass when none is
# equal (empty XOR).  It reports the nearest kit cell and its XOR area, exact
# over the whole library (area-difference lower bound, see the script).
# Damage: copies of kit cells, renamed, moved and turned, under build/, must
# be found equal; a kit cell missing a layer must not.
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. zuloom.tcl]

set ncells [expr {[info exists env(ZU_CELLS)] ? $env(ZU_CELLS) : [zu::cells]}]
set ndir [zu::build_dir tests notkit]

foreach c $ncells {
    test notkit-$c "$c is equal to no kit cell on diff/tap/poly/li1/met1 in R0, MX, MY, R180" -body {
        set gds [file join $zu::root build cells $c [zu::full_name $c].gds]
        set line [zu::notkit::judge [zu::full_name $c] [zu::notkit::xor $gds [zu::full_name $c]]]
        puts "cell_notkit: $line"
        set line
    } -match glob -result "[zu::full_name $c]: nearest kit cell sky130_fd_sc_hd__*"
}

# Each orientation once, with a shift, so that placement and mirroring are
# both exercised.
foreach {kc orient dx dy} {
    sky130_fd_sc_hd__inv_1    R0   0    0
    sky130_fd_sc_hd__dlrtp_1  MY   1.23 -0.5
    sky130_fd_sc_hd__nand2_1  MX   -3.0 7.11
    sky130_fd_sc_hd__mux2_1   R180 0.46 0
} {
    test notkit-damage-$kc-$orient "a copy of $kc turned $orient, moved and renamed, is found equal to it" -body {
        set gds [zu::notkit::copy_kit_cell $kc [file join $ndir damage_$orient.gds] zuloom__damage_$orient $orient $dx $dy]
        zu::notkit::judge zuloom__damage_$orient [zu::notkit::xor $gds zuloom__damage_$orient]
    } -returnCodes error -match glob -result "zuloom__damage_$orient is a kit cell: equal to $kc in *"
}

test notkit-nearmiss "a kit cell without its li1 is equal to none, and that kit cell is the nearest" -body {
    set gds [zu::notkit::copy_kit_cell sky130_fd_sc_hd__mux2_1 [file join $ndir nearmiss.gds] zuloom__nearmiss R0 0 0 67/20]
    set res [zu::notkit::xor $gds zuloom__nearmiss]
    puts "cell_notkit: near miss: [zu::notkit::judge zuloom__nearmiss $res]"
    lassign [dict get $res nearest] kc orient area
    list [llength [dict get $res equal]] $kc $orient [expr {$area > 0}]
} -result {0 sky130_fd_sc_hd__mux2_1 R0 1}

cleanupTests
