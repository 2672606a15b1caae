# zu/fabric/tileroute.tcl -- the placed tile routed by OpenROAD: the tile's
# Verilog linked against the kit's LEF and ours, the placement of
# zu/fabric/tileplace.tcl applied as it is (every cell FIRM: no placer
# runs), the ports and the power straps drawn where it says, then global
# and detailed routing on met1 to met4 (met5 stays free for the block that
# uses the tile), with a fixed seed.  The track set is the kit's (the
# platform's make_tracks) or another from zu::tile_track_sets.
#
# Outputs in the run folder: routed.def, routed.odb, route.log (the tool's
# log), drt.rpt (the router's own DRC), route.tcl (the script).

namespace eval zu {
    # Track sets a tile may route on: per layer {x_offset x_pitch y_offset
    # y_pitch} (um).  kit: the platform's make_tracks (KIT-NOTES, "Track
    # sets other than the kit's"); 1to1: met2 at met1's 0.34 um pitch.
    variable tile_track_sets {
        kit {
            li1  {0.23 0.46 0.17 0.34}  met1 {0.17 0.34 0.17 0.34}  met2 {0.23 0.46 0.23 0.46}
            met3 {0.34 0.68 0.34 0.68}  met4 {0.46 0.92 0.46 0.92}  met5 {1.70 3.40 1.70 3.40}
        }
        1to1 {
            li1  {0.23 0.46 0.17 0.34}  met1 {0.17 0.34 0.17 0.34}  met2 {0.17 0.34 0.17 0.34}
            met3 {0.34 0.68 0.34 0.68}  met4 {0.46 0.92 0.46 0.92}  met5 {1.70 3.40 1.70 3.40}
        }
    }
    variable tile_route {
        seed 42  top met4  bottom met1  layer_adjust 0.2
    }
}

proc zu::tile_tracks {set} {
    if {![dict exists $zu::tile_track_sets $set]} { error "unknown track set '$set': choose one of [join [dict keys $zu::tile_track_sets] {, }]" }
    return [dict get $zu::tile_track_sets $set]
}

# met1:met2 track ratio of a set (SPEC.md track-ratio).
proc zu::tile_track_ratio {set} {
    set tr [zu::tile_tracks $set]
    return [expr {[lindex [dict get $tr met2] 1] / [lindex [dict get $tr met1] 3]}]
}

# The OpenROAD script that places (as given) and routes a tile.
#   p        placement (zu::tile_place)
#   verilog  the tile's structural Verilog
#   tracks   a track-set name (zu::tile_track_sets)
#   dir      the run folder
proc zu::tile_route_script {p verilog tracks dir} {
    set dbu 1000
    set W [dict get $p width]; set H [dict get $p height]
    set s "# written by zu::tile_route_script (zu/fabric/tileroute.tcl); do not edit\n"
    append s "set_thread_count [zu::num_cores]\n"
    foreach l [list [zu::kit techlef] [zu::kit hdlef] [dict get $p lef]] { append s "read_lef [list $l]\n" }
    append s "read_verilog [list $verilog]\nlink_design [dict get $p name]\n"
    append s "initialize_floorplan -die_area {0 0 $W $H} -core_area {0 0 $W $H} -site [dict get $zu::spec::row site_name]\n"
    dict for {layer v} [zu::tile_tracks $tracks] {
        lassign $v xo xp yo yp
        append s "make_tracks $layer -x_offset $xo -x_pitch $xp -y_offset $yo -y_pitch $yp\n"
    }
    # the placement, as given: FIRM, so nothing moves it
    append s "set zu_block \[ord::get_db_block\]\nset zu_db \[ord::get_db\]\n"
    append s {proc zu_put {name master x y o} {
    set i [$::zu_block findInst $name]
    if {$i eq "NULL"} {
        set m [$::zu_db findMaster $master]
        if {$m eq "NULL"} { error "no master $master" }
        set i [odb::dbInst_create $::zu_block $m $name]
    } elseif {[[$i getMaster] getName] ne $master} { error "$name is [[$i getMaster] getName], the placement says $master" }
    $i setOrient $o
    $i setLocation $x $y
    $i setPlacementStatus FIRM
}
}
    set site [dict get $p site]; set rh [dict get $p row_h]
    foreach i [dict get $p insts] {
        lassign $i n cell r x o
        append s "zu_put [list $n] $cell [expr {round($x * $site * $dbu)}] [expr {round($r * $rh * $dbu)}] $o\n"
    }
    # every instance placed: the netlist's are all in the placement
    append s "foreach i \[\$zu_block getInsts\] { if {!\[\$i isPlaced\]} { error \"instance \[\$i getName\] is not placed\" } }\n"
    # ports: one pin shape each, where the placement says
    foreach pin [dict get $p pins] {
        lassign $pin port layer x1 y1 x2 y2
        append s "place_pin -pin_name [list $port] -layer $layer -location {[expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]} -pin_size {[expr {$x2 - $x1}] [expr {$y2 - $y1}]} -placed_status\n"
    }
    # power: the rows' met1 rails and the met4 straps, VPWR and VGND pins
    # on met4 (the straps reach the top and bottom edges)
    append s "add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power\n"
    append s "add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}\n"
    append s "add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground\n"
    append s "add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}\n"
    append s "global_connect\nset_voltage_domain -name CORE -power VPWR -ground VGND\n"
    append s "define_pdn_grid -name grid -voltage_domains {CORE} -pins {met4}\n"
    append s "add_pdn_stripe -grid grid -layer met1 -width [dict get $zu::spec::row rail_width] -followpins -extend_to_boundary\n"
    set straps [dict get $p straps]
    lassign [lindex $straps 0] - a0 a1
    lassign [lindex $straps 1] - b0
    lassign [lindex $straps 2] - c0
    # pdngen's offset is the first strap's centre line
    append s "add_pdn_stripe -grid grid -layer met4 -width [expr {$a1 - $a0}] -spacing [format %.3f [expr {$b0 - $a1}]] -pitch [format %.3f [expr {$c0 - $a0}]] -offset [format %.3f [expr {$a0 + ($a1 - $a0) / 2.0}]] -starts_with POWER -extend_to_boundary\n"
    append s "add_pdn_connect -grid grid -layers {met1 met4}\npdngen\n"
    set rt $zu::tile_route
    append s "set_routing_layers -signal [dict get $rt bottom]-[dict get $rt top]\n"
    append s "set_global_routing_layer_adjustment [dict get $rt bottom]-[dict get $rt top] [dict get $rt layer_adjust]\n"
    append s "global_route -verbose\n"
    append s "detailed_route -output_drc [list [file join $dir drt.rpt]] -or_seed [dict get $rt seed] -verbose 1\n"
    append s "write_def [list [file join $dir routed.def]]\nwrite_db [list [file join $dir routed.odb]]\n"
    return $s
}

# Route a placed tile in dir (created afresh).  Returns dir.
proc zu::tile_route {p verilog tracks dir} {
    file delete -force $dir
    file mkdir $dir
    set s [zu::tile_route_script $p $verilog $tracks $dir]
    zu::block_tool openroad $s [file join $dir route.log]
    return $dir
}
