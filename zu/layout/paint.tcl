# zu/layout/paint.tcl -- painting primitives, in microns, that every cell generator
# uses (runs inside Magic).  Generators say what they want (a rail, a
# transistor, a contact, a wire); these procs know the layer names, the
# enclosures and the kit's quirks, so that no generator repeats them.
#
# Magic quirks handled here (KIT-NOTES, "Magic, batch Tcl"):
#  - `units microns` then `snap internal`, so that `box values` is in microns
#    and every 0.005 um coordinate is exact;
#  - the standard-cell device types are locked until `tech unlock`, and a gate
#    painted as poly over diffusion is plain nmos/pmos: the gate is repainted
#    as scnfet / scpfethvt so that GDS carries areaid.standardc;
#  - implants, HVTP and NPC are given as full-width mask hints (written into
#    the .mag by zu::leaf) because Magic's own bloats leave slivers at cell
#    edges that KLayout's deck flags beside kit cells and taps;
#  - Magic commands are called as ::magic::<cmd>: this Magic's dispatcher
#    rejects the global form ::paint (empty error), and an unqualified name
#    inside namespace zu could be shadowed.

namespace eval zu::paint {
    # Layer rules used when drawing (um): the kit's DRC values, here because
    # only the painter needs them.
    variable licon        0.17  ;# licon and mcon are one exact size
    variable li_enc       0.08  ;# li1 over licon, on one pair of sides (li.5)
    variable poly_enc     0.05  ;# poly over poly licon, all sides (licon.8)
    variable poly_enc_dir 0.08  ;# poly over poly licon, one pair of sides (licon.8a)
    variable m1_enc       0.03  ;# met1 over mcon, all sides (met1.4)
    variable m1_enc_dir   0.06  ;# met1 over mcon, one pair of sides (met1.5)
    variable diff_enc     0.04  ;# diffusion over licon (licon.5a)
    variable endcap       0.13  ;# poly past diffusion (poly.8)
}

# Make painting work in microns with exact coordinates and unlocked standard-
# cell device types.  Called once per generated cell.
proc zu::paint::setup {} {
    ::magic::units microns
    ::magic::snap internal
    ::magic::tech unlock scnfet
    ::magic::tech unlock scpfethvt
}

# One rectangle of one Magic layer.
proc zu::paint::rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "zu::paint::rect: empty $layer box $x1 $y1 $x2 $y2"
    }
    ::magic::box values ${x1}um ${y1}um ${x2}um ${y2}um
    ::magic::paint $layer
}

# Power rails of a row cell w um wide: met1 rails centred on y=0 (VGND) and
# y=height (VPWR), li1 rails under them and one mcon a site at the site
# centres, as the kit's cells carry them (abutted cells share one rail).
proc zu::paint::rails {w} {
    set h $zu::tpl::height
    set rw [expr {$zu::tpl::rail_w / 2.0}]
    set lh 0.085    ;# li1 rail half width (the kit's 0.17 rail)
    set n [expr {int(round($w / $zu::tpl::site))}]
    foreach yc [list 0.0 $h] {
        rect metal1 0 [expr {$yc - $rw}] $w [expr {$yc + $rw}]
        rect locali 0 [expr {$yc - $lh}] $w [expr {$yc + $lh}]
        for {set k 0} {$k < $n} {incr k} {
            set xc [zu::tpl::xtrack $k]
            rect viali [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
        }
    }
}

# Wells of the row cell: nwell over the top half, reaching 0.19 past the
# cell on each side as the kit's do (so neighbours' nwells merge), and pwell
# over the bottom half (body of the nfets, carrier of the VNB label).
proc zu::paint::wells {w} {
    set y1 $zu::tpl::nwell_y1
    rect nwell -0.19 $y1 [expr {$w + 0.19}] [expr {$zu::tpl::height + 0.19}]
    rect pwell 0 -0.085 $w $y1
}

# A diffusion rectangle, ndiff or pdiff.
proc zu::paint::diff {type x1 x2 y1 y2} {
    if {$type ni {ndiff pdiff}} { error "zu::paint::diff: type '$type' is not ndiff or pdiff" }
    rect $type $x1 $y1 $x2 $y2
}

# A gate: poly x1..x2 from py1 to py2, and the gate area over the diffusion
# (dy1..dy2) repainted as the standard-cell device type.
proc zu::paint::gate {type x1 x2 dy1 dy2 py1 py2} {
    switch -- $type {
        n { set dev scnfet }
        p { set dev scpfethvt }
        default { error "zu::paint::gate: type '$type' is not n or p" }
    }
    rect poly $x1 $py1 $x2 $py2
    rect $dev $x1 $dy1 $x2 $dy2
}

# A plain poly piece (gate extension, pad or jog).
proc zu::paint::poly {x1 y1 x2 y2} { rect poly $x1 $y1 $x2 $y2 }

# A diffusion contact (licon) with its lower-left corner at x,y on ndiff or
# pdiff; the li1 over it is drawn by the caller as a wire.
proc zu::paint::diffcont {type x y} {
    variable licon
    switch -- $type {
        n { set c ndiffc }
        p { set c pdiffc }
        default { error "zu::paint::diffcont: type '$type' is not n or p" }
    }
    rect $c $x $y [expr {$x + $licon}] [expr {$y + $licon}]
}

# A poly contact at x,y (lower-left of the licon) with its poly pad: poly
# 0.05 over the licon on all sides and 0.08 on the two sides across dir
# (licon.8, licon.8a): dir h widens the pad left and right (0.33 x 0.27),
# dir v up and down (0.27 x 0.33).
proc zu::paint::polycont {x y {dir h}} {
    variable licon; variable poly_enc; variable poly_enc_dir
    switch -- $dir {
        h { set ex $poly_enc_dir; set ey $poly_enc }
        v { set ex $poly_enc; set ey $poly_enc_dir }
        default { error "zu::paint::polycont: dir '$dir' is not h or v" }
    }
    rect poly [expr {$x - $ex}] [expr {$y - $ey}] \
        [expr {$x + $licon + $ex}] [expr {$y + $licon + $ey}]
    rect polycont $x $y [expr {$x + $licon}] [expr {$y + $licon}]
}

# li1 and met1 wires as rectangles.
proc zu::paint::li {x1 y1 x2 y2} { rect locali $x1 $y1 $x2 $y2 }
proc zu::paint::m1 {x1 y1 x2 y2} { rect metal1 $x1 $y1 $x2 $y2 }

# An mcon (viali) with its lower-left corner at x,y; the li1 under it and
# the met1 over it are the callers' wires.
proc zu::paint::mcon {x y} {
    variable licon
    rect viali $x $y [expr {$x + $licon}] [expr {$y + $licon}]
}

# A pin label on layer over box x1 y1 x2 y2; zu::leaf makes it a port (it
# knows order, class and use from the cell's reference schematic).
proc zu::paint::pin {name layer x1 y1 x2 y2} {
    ::magic::box values ${x1}um ${y1}um ${x2}um ${y2}um
    ::magic::label $name FreeSans 0.1um 0 0 0 c $layer
}

# A signal pin label: a 0.17 um li1 box centred on x track k and named y
# track t (zu::tpl::xtrack, zu::tpl::y), on plain li1 (Magic clips a label
# that overlaps an mcon); returns the centre {x y}.
proc zu::paint::track_pin {name k t} {
    set x [zu::tpl::xtrack $k]; set y [zu::tpl::y $t]
    pin $name locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    return [list $x $y]
}

# The supply pins every cell has, the kit's way: VGND and VPWR on the met1
# rails, VNB and VPB on the wells, each labelled at the left end of its rail.
proc zu::paint::supply_pins {} {
    set h $zu::tpl::height
    pin VGND metal1 0.145 -0.085 0.315 0.085
    pin VPWR metal1 0.145 [expr {$h - 0.085}] 0.315 [expr {$h + 0.085}]
    pin VNB  pwell  0.145 -0.085 0.315 0.085
    pin VPB  nwell  0.145 [expr {$h - 0.085}] 0.315 [expr {$h + 0.085}]
}

# Full-width bands (NSDM, PSDM, HVTP from the template; NPC from the
# generator as {y1 y2}, or empty) of a cell w um wide, as a dict
# layer -> {x1 y1 x2 y2} in um, for zu::leaf to write as MASKHINTS_<layer>.
proc zu::paint::mask_hints {w npc} {
    set out {}
    foreach {layer ys} [list NSDM $zu::tpl::nsdm_y PSDM $zu::tpl::psdm_y HVTP $zu::tpl::hvtp_y NPC $npc] {
        if {![llength $ys]} continue
        dict set out $layer [list 0 [lindex $ys 0] $w [lindex $ys 1]]
    }
    return $out
}
