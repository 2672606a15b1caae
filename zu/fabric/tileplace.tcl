# zu/fabric/tileplace.tcl -- the tile's placement, by Tcl: every cell of the
# tile's netlist on rows of the kit's site (spec.tcl row), in the floorplan
# its kind draws (zu::tilegen::<kind>_floor, _pins in tiles/<kind>/), the
# kit's tap cell at fixed sites, the kit's fill cells in every gap, the
# ports at fixed places on the edges, the power straps at fixed x.  No
# placer moves a cell: OpenROAD only routes what this writes
# (zu/fabric/tileroute.tcl).
#
# A placement is a dict:
#   name, kind, site (um), row_h (um), sites (a row's width in sites),
#   rows, width, height (um)
#   insts   {inst cell row site orient}: the netlist's cells, taps, fills;
#           orient R0 on even rows, MX on odd (rows flip, sharing rails)
#   taps    the tap slots (sites) and which rows fill each (zu::tile_tap_rows)
#   pins    {port layer x1 y1 x2 y2} (um): edge ports and the full-height
#           pass-through stripes
#   straps  {net x1 x2} (um): met4 power straps, bottom edge to top edge
#
# Why the taps sit where they do: the kit's latch-up rules (LU.2, LU.3 in
# Magic's drc(full)) want every diffusion within 15 um of a tap of its own
# well band, and a band is shared by two flipped rows.  The floorplan names
# the slots (zu::tilegen::<kind>_floor); zu::tile_tap_faults holds them at
# most tap_step apart and each edge slot within tap_edge of its edge; inner rows
# take every other slot (a checkerboard: the two rows of a band together
# tap every slot), the bottom and top rows every slot (their outer band has
# no second row).  With slots more than 15 um apart, every tap is needed:
# one taken away leaves diffusion beyond 15 um of any tap, which the DRC
# gate then finds (tests/tile_layout.test).

namespace eval zu {
    variable tile_layout {
        tap_cell  sky130_fd_sc_hd__tapvpwrvgnd_1
        fill      {sky130_fd_sc_hd__fill_8 8 sky130_fd_sc_hd__fill_4 4 sky130_fd_sc_hd__fill_2 2 sky130_fd_sc_hd__fill_1 1}
        tap_step_um 29.0  tap_edge_um 13.0
        strap_w 1.6  strap_space 1.7  stripe_w 0.3
        pin_depth 0.5
    }
}

proc zu::tile_lay {key} { return [dict get $zu::tile_layout $key] }

# Widths in sites of every cell the tile uses, from the library LEF and the
# kit's.
proc zu::tile_cell_sites {t lef} {
    set site [dict get $zu::spec::row site]
    set ours [zu::lef_macros $lef]
    set w [dict create]
    foreach i [dict get $t insts] {
        set full [zu::full_name [lindex $i 1]]
        if {![dict exists $ours $full]} { error "$lef has no $full" }
        dict set w [lindex $i 1] [zu::tile_sites_of [lindex [dict get $ours $full size] 0] $site $full]
    }
    return $w
}

proc zu::tile_sites_of {um site what} {
    set n [expr {round($um / $site)}]
    if {abs($n * $site - $um) > 1e-4} { error "$what is $um um wide, not a whole number of $site um sites" }
    return $n
}

# Faults of a row's tap slots: an edge slot further than tap_edge from its
# edge, neighbours further apart than tap_step.
proc zu::tile_tap_faults {slots S} {
    set site [dict get $zu::spec::row site]
    set f {}
    set edge [zu::tile_lay tap_edge_um]; set step [zu::tile_lay tap_step_um]
    if {![llength $slots]} { return [list "no tap slot"] }
    set a [expr {[lindex $slots 0] * $site}]
    set b [expr {($S - 1 - [lindex $slots end]) * $site}]
    if {$a > $edge} { lappend f "the first tap slot is [format %.2f $a] um from the west edge, over $edge" }
    if {$b > $edge} { lappend f "the last tap slot is [format %.2f $b] um from the east edge, over $edge" }
    foreach u [lrange $slots 0 end-1] v [lrange $slots 1 end] {
        if {($v - $u) * $site > $step} { lappend f "tap slots at sites $u and $v are [format %.2f [expr {($v - $u) * $site}]] um apart, over $step" }
    }
    return $f
}

# Which slots row r taps (indices into the slots): every slot on the
# bottom and top rows, every other one on the rows between.
proc zu::tile_tap_rows {r N nslots} {
    set all {}
    for {set k 0} {$k < $nslots} {incr k} { lappend all $k }
    if {$r == 0 || $r == $N - 1 || $nslots == 1} { return $all }
    return [lmap k $all { expr {$k % 2 == $r % 2 ? $k : [continue]} }]
}

# Pack one row: items {inst cell at} (a floorplan's {inst at} with the
# instance's cell), at "" (next free site), a site, +N (N sites after the
# previous cell) or {of INST} (the site INST already has).  Tap slots are never used by a
# cell.  Returns {inst site ...}; errors when the row overflows S.
proc zu::tile_pack_row {row items widths slots S placed} {
    set out [dict create]
    set cur 0
    foreach it $items {
        lassign $it inst cell at
        set w [dict get $widths $cell]
        if {$at eq ""} { set x $cur } elseif {[lindex $at 0] eq "of"} {
            set ref [lindex $at 1]
            if {[dict exists $out $ref]} { set x [dict get $out $ref] } elseif {[dict exists $placed $ref]} {
                set x [dict get $placed $ref]
            } else { error "floorplan: row $row places $inst at $ref, which is not placed yet" }
            if {$x < $cur} { set x $cur }
        } elseif {[string index $at 0] eq "+"} { set x [expr {$cur + [string range $at 1 end]}] } else { set x [expr {max($at, $cur)}] }
        # step over any tap slot the cell would cover
        set moved 1
        while {$moved} {
            set moved 0
            foreach s $slots { if {$s >= $x && $s < $x + $w} { set x [expr {$s + 1}]; set moved 1 } }
        }
        if {$x + $w > $S} { error "floorplan: row $row has no room for $inst ($cell, $w sites) at site $x of $S" }
        dict set out $inst $x
        set cur [expr {$x + $w}]
    }
    return $out
}

# The tile's placement (see the header).  lef: the library LEF the widths
# come from.
proc zu::tile_place {t {lef {}}} {
    # a tile the specification does not allow stops here, by name: its
    # kind, LUT size, track count (zu::tile_options, spec.tcl tile)
    zu::tile_options [dict get $t kind] [list -lut [dict get $t params lut] -tracks [dict get $t params tracks]]
    if {$lef eq ""} { set lef [file join $zu::root views zuloom.lef] }
    if {![file exists $lef]} { error "no library LEF $lef: run `make views`" }
    set kind [dict get $t kind]
    if {[info commands ::zu::tilegen::${kind}_floor] eq ""} { error "tile kind '$kind' has no floorplan (zu::tilegen::${kind}_floor)" }
    set widths [zu::tile_cell_sites $t $lef]
    set site [dict get $zu::spec::row site]
    set rh [dict get $zu::spec::row height]
    set fl [zu::tilegen::${kind}_floor $t]
    set cellof [dict create]
    foreach i [dict get $t insts] { dict set cellof [lindex $i 0] [lindex $i 1] }
    set lines {}
    foreach line [dict get $fl rows] {
        lappend lines [lmap it $line {
            if {![dict exists $cellof [lindex $it 0]]} { error "floorplan of [dict get $t name] places [lindex $it 0], which the netlist lacks" }
            list [lindex $it 0] [dict get $cellof [lindex $it 0]] [lindex $it 1]
        }]
    }
    set N [llength $lines]
    if {$N % 2} { error "floorplan of [dict get $t name]: $N rows; an even count keeps the top rail VGND, as the next tile's bottom" }
    # every instance exactly once
    set seen [dict create]
    foreach line $lines { foreach it $line { dict incr seen [lindex $it 0] } }
    foreach i [dict get $t insts] {
        set n [lindex $i 0]
        if {![dict exists $seen $n]} { error "floorplan of [dict get $t name] leaves $n unplaced" }
        if {[dict get $seen $n] != 1} { error "floorplan of [dict get $t name] places $n [dict get $seen $n] times" }
        dict unset seen $n
    }
    # the width: the widest row's cells and its slots, even (met4 pitch is
    # two sites, so tiles repeat on the met4 tracks)
    set need 0
    foreach line $lines {
        set s 0
        foreach it $line { incr s [dict get $widths [lindex $it 1]] }
        set need [expr {max($need, $s)}]
    }
    # the tap slots, where the floorplan puts them: just before or after an
    # instance of its first row ({before INST}, {after INST}), each slot
    # shifting the ones after it by a site
    if {![dict exists $fl taps] || ![llength [dict get $fl taps]]} { error "floorplan of [dict get $t name] names no tap slot" }
    set anchors [dict get $fl taps]
    set S [expr {$need + [llength $anchors] + 2}]
    set slots {}
    set first [zu::tile_pack_row 0 [lindex $lines 0] $widths {} [expr {4 * $S}] {}]
    set k 0
    foreach a $anchors {
        lassign $a how inst
        if {$how ni {before after} || ![dict exists $first $inst]} { error "floorplan of [dict get $t name]: tap anchor '$a' is not {before|after INST} of an instance of its first row" }
        set x [dict get $first $inst]
        if {$how eq "after"} { incr x [dict get $widths [dict get $cellof $inst]] }
        lappend slots [expr {$x + $k}]
        incr k
    }
    while 1 {
        if {$S % 2} { incr S }
        set placed [dict create]
        set ok 1
        set r 0
        foreach line $lines {
            if {[catch {zu::tile_pack_row $r $line $widths $slots $S $placed} got]} {
                if {![string match "floorplan: row * has no room*" $got]} { error $got }
                set ok 0; break
            }
            set placed [dict merge $placed $got]
            incr r
        }
        if {$ok} break
        incr S 2
        if {$S > 4 * $need} { error "floorplan of [dict get $t name]: no width up to $S sites places every row" }
    }
    set tf [zu::tile_tap_faults $slots $S]
    if {[llength $tf]} { error "floorplan of [dict get $t name] cannot be tapped: [join $tf {; }]" }
    set insts {}
    set r 0
    set used [dict create]
    foreach line $lines {
        set o [expr {$r % 2 ? "MX" : "R0"}]
        foreach it $line {
            set n [lindex $it 0]
            lappend insts [list $n [zu::full_name [dict get $cellof $n]] $r [dict get $placed $n] $o]
            for {set x [dict get $placed $n]} {$x < [dict get $placed $n] + [dict get $widths [dict get $cellof $n]]} {incr x} { dict set used $r,$x 1 }
        }
        set k 0
        foreach s $slots {
            if {$k in [zu::tile_tap_rows $r $N [llength $slots]]} {
                lappend insts [list tap_${r}_$k [zu::tile_lay tap_cell] $r $s $o]
                dict set used $r,$s 1
            }
            incr k
        }
        # fill every gap, largest fill first
        set x 0
        while {$x < $S} {
            if {[dict exists $used $r,$x]} { incr x; continue }
            set g 0
            while {$x + $g < $S && ![dict exists $used $r,[expr {$x + $g}]]} { incr g }
            foreach {fc fw} [zu::tile_lay fill] {
                while {$g >= $fw} {
                    lappend insts [list fill_${r}_$x $fc $r $x $o]
                    incr x $fw; incr g -$fw
                }
            }
        }
        incr r
    }
    set p [dict create name [dict get $t name] kind $kind site $site row_h $rh sites $S rows $N \
        width [format %.3f [expr {$S * $site}]] height [format %.3f [expr {$N * $rh}]] \
        insts $insts taps [dict create slots $slots] lef $lef]
    dict set p straps [zu::tile_straps $p]
    dict set p pins [zu::tilegen::${kind}_pins $t $p]
    return $p
}

# Instance origin (um) of a placed instance: {x y}.
proc zu::tile_inst_xy {p inst} {
    foreach i [dict get $p insts] {
        if {[lindex $i 0] eq $inst} {
            return [list [expr {[lindex $i 3] * [dict get $p site]}] [expr {[lindex $i 2] * [dict get $p row_h]}]]
        }
    }
    error "placement of [dict get $p name] has no instance $inst"
}

# The met4 power straps: a VPWR and a VGND strap in each half of the tile,
# at the same x in every tile (half the width apart), so that straps line
# up down a column of tiles.
proc zu::tile_straps {p} {
    set W [dict get $p width]
    set sw [zu::tile_lay strap_w]; set sp [zu::tile_lay strap_space]
    set half [expr {$W / 2.0}]
    set out {}
    foreach k {0 1} {
        set x0 [zu::tile_snap [expr {$k * $half + $half / 2.0 - $sw - $sp / 2.0}]]
        lappend out [list VPWR $x0 [zu::tile_snap [expr {$x0 + $sw}]]]
        set x1 [zu::tile_snap [expr {$x0 + $sw + $sp}]]
        lappend out [list VGND $x1 [zu::tile_snap [expr {$x1 + $sw}]]]
    }
    return $out
}

# Microns onto the 5 nm grid.
proc zu::tile_snap {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

# ---- ports

# An edge port: a pin rectangle touching edge e at position pos (the track's
# centre: x for n and s, y for e and w), on the edge's layer (met2 at n and
# s, met3 at e and w).
proc zu::tile_edge_pin {p port e pos} {
    set W [dict get $p width]; set H [dict get $p height]
    set d [zu::tile_snap [zu::tile_lay pin_depth]]
    switch -- $e {
        n { return [list $port met2 [zu::tile_snap [expr {$pos - 0.07}]] [zu::tile_snap [expr {$H - $d}]] [zu::tile_snap [expr {$pos + 0.07}]] $H] }
        s { return [list $port met2 [zu::tile_snap [expr {$pos - 0.07}]] 0.000 [zu::tile_snap [expr {$pos + 0.07}]] $d] }
        e { return [list $port met3 [zu::tile_snap [expr {$W - $d}]] [zu::tile_snap [expr {$pos - 0.15}]] $W [zu::tile_snap [expr {$pos + 0.15}]]] }
        w { return [list $port met3 0.000 [zu::tile_snap [expr {$pos - 0.15}]] $d [zu::tile_snap [expr {$pos + 0.15}]]] }
        default { error "no edge '$e'" }
    }
}

# A pass-through port: a met4 stripe from the bottom edge to the top.
proc zu::tile_stripe_pin {p port x} {
    set h [expr {[zu::tile_lay stripe_w] / 2.0}]
    return [list $port met4 [zu::tile_snap [expr {$x - $h}]] 0.000 [zu::tile_snap [expr {$x + $h}]] [dict get $p height]]
}

# A layer's routing track of the set the tile routes on
# (zu::tile_track_sets, zu::tile_track_use): {offset pitch} across the
# layer's direction (x for met2 and met4, y for met3).
proc zu::tile_track {layer} {
    lassign [dict get [zu::tile_tracks [dict get $zu::tile_track_use uses]] $layer] xo xp yo yp
    return [expr {$layer in {met1 met3 met5} ? [list $yo $yp] : [list $xo $xp]}]
}

# The met2 track nearest x; the met3 track nearest y; the met4 track
# nearest x that keeps clear of the power straps and of the stripes taken.
proc zu::tile_met2_x {x} { lassign [zu::tile_track met2] x0 pt; return [zu::tile_snap [expr {$x0 + $pt * round(($x - $x0) / $pt)}]] }
proc zu::tile_met3_y {y} { lassign [zu::tile_track met3] y0 pt; return [zu::tile_snap [expr {$y0 + $pt * round(($y - $y0) / $pt)}]] }
proc zu::tile_met4_x {p x taken} {
    lassign [zu::tile_track met4] x0 pt
    set hw [expr {[zu::tile_lay stripe_w] / 2.0}]
    set k0 [expr {round(($x - $x0) / $pt)}]
    foreach d {0 1 -1 2 -2 3 -3 4 -4 5 -5 6 -6} {
        set c [expr {$x0 + $pt * ($k0 + $d)}]
        if {$c - $hw < 0.3 || $c + $hw > [dict get $p width] - 0.3} continue
        set ok 1
        foreach s [dict get $p straps] {
            lassign $s - a b
            if {$c + $hw > $a - 0.3 && $c - $hw < $b + 0.3} { set ok 0 }
        }
        foreach u $taken { if {abs($u - $c) < $pt - 1e-6} { set ok 0 } }
        if {$ok} { return [zu::tile_snap $c] }
    }
    error "placement of [dict get $p name]: no free met4 track near x $x"
}

# ---- the placement check: what a routed tile's DEF must hold

# Faults of a placement: cells off their rows or sites, beyond the die,
# overlapping; a row not filled from edge to edge; an edge port without its
# partner exactly opposite (the pairs: <kind>_partners); a pin off the edge
# it names.  Empty when the placement is sound.
proc zu::tile_place_faults {p partners} {
    set f {}
    set S [dict get $p sites]; set N [dict get $p rows]
    set occ [dict create]
    set widths [dict create]
    foreach {c w} [zu::tile_lay fill] { dict set widths $c $w }
    dict set widths [zu::tile_lay tap_cell] 1
    set lefw [zu::lef_macros [dict get $p lef]]
    dict for {m v} $lefw { dict set widths $m [zu::tile_sites_of [lindex [dict get $v size] 0] [dict get $p site] $m] }
    foreach i [dict get $p insts] {
        lassign $i n cell r x o
        if {![dict exists $widths $cell]} { lappend f "$n: cell $cell has no known width"; continue }
        set w [dict get $widths $cell]
        if {$r < 0 || $r >= $N} { lappend f "$n: row $r is outside rows 0..[expr {$N - 1}]"; continue }
        if {$x < 0 || $x + $w > $S} { lappend f "$n: sites $x..[expr {$x + $w - 1}] leave the row's 0..[expr {$S - 1}]"; continue }
        set want [expr {$r % 2 ? "MX" : "R0"}]
        if {$o ne $want} { lappend f "$n: orientation $o on row $r, which is $want" }
        set told 0
        for {set k $x} {$k < $x + $w} {incr k} {
            if {[dict exists $occ $r,$k]} {
                # named once; the cell's other sites still count as held
                if {!$told} { lappend f "$n overlaps [dict get $occ $r,$k] at row $r site $k"; set told 1 }
                continue
            }
            dict set occ $r,$k $n
        }
    }
    for {set r 0} {$r < $N} {incr r} {
        set gaps 0
        for {set k 0} {$k < $S} {incr k} { if {![dict exists $occ $r,$k]} { incr gaps } }
        if {$gaps} { lappend f "row $r: $gaps sites hold no cell (the rails would break)" }
    }
    set W [dict get $p width]; set H [dict get $p height]
    set at [dict create]
    foreach pin [dict get $p pins] {
        lassign $pin port layer x1 y1 x2 y2
        set e {}
        if {abs($y2 - $H) < 1e-6} { lappend e n }
        if {abs($y1) < 1e-6} { lappend e s }
        if {abs($x2 - $W) < 1e-6} { lappend e e }
        if {abs($x1) < 1e-6} { lappend e w }
        if {![llength $e]} { lappend f "pin $port ($layer $x1 $y1 $x2 $y2) touches no edge" }
        foreach ed $e { dict set at $port,$ed [list $layer $x1 $y1 $x2 $y2] }
    }
    foreach {a ea b eb} $partners {
        if {![dict exists $at $a,$ea]} { lappend f "port $a has no pin on edge $ea"; continue }
        if {![dict exists $at $b,$eb]} { lappend f "port $b has no pin on edge $eb"; continue }
        lassign [dict get $at $a,$ea] la ax1 ay1 ax2 ay2
        lassign [dict get $at $b,$eb] lb bx1 by1 bx2 by2
        if {$la ne $lb} { lappend f "ports $a ($ea) and $b ($eb) are on $la and $lb"; continue }
        if {$ea in {n s}} { set same [expr {abs($ax1 - $bx1) < 1e-6 && abs($ax2 - $bx2) < 1e-6}] } else {
            set same [expr {abs($ay1 - $by1) < 1e-6 && abs($ay2 - $by2) < 1e-6}]
        }
        if {!$same} { lappend f "port $a ($ea edge, $ax1 $ay1 $ax2 $ay2) is not opposite $b ($eb edge, $bx1 $by1 $bx2 $by2)" }
    }
    return $f
}
