# cells/buf_4/buf_4.tcl -- layout generator of zuloom__buf_4, a buffer of
# drive 4 (schematic: zuloom__buf_4.spice beside this file).
#
# Floor plan, left to right (one poly column = one n gate under one p gate;
# k* diffusion contact columns, g* gate columns), one unbroken diffusion a row:
#   n row:  AN -[A ]- VGND -[AN]- X -[AN]- VGND -[AN]- X -[AN]- VGND
#   p row:  AN -[A ]- VPWR -[AN]- X -[AN]- VPWR -[AN]- X -[AN]- VPWR
#   cols:   k0   g1    k1    g2   k2  g3    k3   g4   k4  g5    k5
#           input inverter    output inverter, four fingers
# The input inverter's output AN must be an end column of the chain (no
# device of the output stage has AN on its diffusion), so it is k0 at the
# left edge, and the rail column k1 is shared by both stages.
#
# The middle band between the rows (ndiff top 0.885, pdiff bottom 1.485)
# holds one row of poly contacts (0.19 from both diffusions, licon.14) and
# every crossing wire:
#   - A's poly contact sits left of g1, over the k0 column, on a pad that
#     g1's poly reaches out to; its li1 is the A pin.
#   - AN's k0 contacts (n below, p above A's li1) join around A's li1
#     through two runs (over g1's gates) and an upright, which also takes
#     AN's own poly contact in the band between g1 and g2.  That contact's
#     pad keeps 0.21 (poly.2) from g1 and joins g2; a poly bar at the top
#     of the band takes it to g3..g5.
#   - X: its two drain columns k2 and k4 run straight from n to p contacts
#     and a li1 bar across the band over k3 (whose rail straps stop at their
#     rows) joins them, under the poly bar, not over it.
# g2..k5 sit 0.13 right of the tightest pitch (the cell has 0.14 to spare):
# that is what lets AN's contact and upright fit between g1 and the X
# column k2 (0.21 poly, 0.17 li1), and it puts k4, the X column, right on
# the x track 2.07, so that X's pin and access points need no stub.
# The shared rail column k1 has one contact a row (the bottom of n, the top
# of p), under and over AN's runs.
#
# Sizes (see README): the input inverter is the kit buf_4's (n 0.65, p 1.00),
# the output fingers a little narrower (n 0.63, p 0.98): with the kit's
# finger widths the extracted cell's A->X delays at the report point came
# within 0.2 % of the kit's, either side as the wiring moved, too close for
# a figure it must not exceed; the narrower fingers load AN less and make
# both edges about 0.8 % faster.
# The diffusion therefore steps down 0.02 (n at the bottom, p at the top)
# 0.25 right of g1 (poly.7: the wider device's diffusion reaches 0.25 past
# its gate), 0.15 from g2 (poly.4 asks 0.075).
#
# Capacitance of A: the A pin could reach a second router track crossing,
# (0.23, 1.53), on a stub up over AN's p diffusion, but that stub cost 2 %
# of A's capacitance (0.045 fF, mostly coupling to AN, which moves against
# A), so A keeps the one crossing (0.23, 1.19) and its li1 is the pad's.
# AN's upright sits midway between A's li1 and the X column k2 for the
# same reason: AN couples to both, and both couplings count twice.
#
# No met1 but the rails: every crossing is on li1 or poly, which leaves
# the router all met1 tracks over the cell.
namespace eval zu::gen {}

proc zu::gen::buf_4 {} {
    namespace upvar ::zu::paint licon lc
    set P ::zu::paint
    set h $zu::tpl::height
    set gl $zu::tpl::lmin
    set cg 0.05                 ;# diffusion licon to gate (standard-cell licon.11)
    set lie $zu::paint::li_enc  ;# 0.08
    set sp 0.17                 ;# li1 spacing (li.3), li1 width (li.1)
    set width [zu::tpl::width 6]

    # ---- vertical plan (um) -------------------------------------------
    # Input inverter: ndiff 0.65 from the lowest row (poly endcap 0.105 above
    # the bottom edge), pdiff 1.00 to the highest (endcap 0.105 under the top
    # edge).  Output fingers: n 0.63, p 0.98, trimmed at the cell's edges so
    # that the band between the rows stays as it is.
    set nd_y1 0.235; set nd_y2 0.885     ;# input inverter, n 0.65
    set pd_y1 1.485; set pd_y2 2.485     ;# input inverter, p 1.00
    set nf_y1 0.255                      ;# fingers, n 0.63 (top nd_y2)
    set pf_y2 2.465                      ;# fingers, p 0.98 (bottom pd_y1)
    set poly_lo [expr {$nd_y1 - $zu::paint::endcap}]
    set poly_hi [expr {$pd_y2 + $zu::paint::endcap}]
    set row 1.075               ;# poly licon row: 0.19 above ndiff (licon.14)
    # Diffusion contact rows (licon bottoms).  At the cell's edge columns
    # (k0, k5) the diffusion is only 0.04 beyond the contact, so there it
    # must be 0.06 above and below (licon.5c); inside, 0.04 (licon.5a).
    # Contacts whose li1 is not a rail's stay 0.17 clear of the rails' li1
    # (0.085 from the edges) with their 0.08 li1 ends: n from 0.335 and p up
    # to 2.385 there.
    set n_rail {0.315 0.655}            ;# k3, k5: li1 to VGND
    set p_rail {1.545 1.885 2.225}      ;# k3, k5: li1 to VPWR
    set n_x    {0.335 0.675}            ;# k2, k4 (X)
    set p_x    {1.535 1.875 2.215}      ;# k2, k4 (X)
    set n_an   {0.295 0.635}            ;# k0 (AN): li1 over them left-right (see below)
    set p_an   {1.875 2.215}            ;# k0 (AN): above A's li1
    set n_k1   0.295                    ;# k1 (VGND): under AN's n run, 0.04 over the fingers' ndiff
    set p_k1   2.215                    ;# k1 (VPWR): over AN's p run

    # ---- horizontal plan: contact licon x (left edge), gate x (left edge) --
    set k0 0.175                                  ;# diffusion 0.04 beyond, 0.135 from the edge
    set g1 [expr {$k0 + $lc + $cg}]
    set k1 [expr {$g1 + $gl + $cg}]
    # AN's poly contact: its pad (0.05 beyond the licon) 0.21 from g1.
    set kp [expr {$g1 + $gl + 0.21 + $zu::paint::poly_enc}]
    # X's column k2: its li1 0.17 from that contact's li1; g2 0.05 left of it.
    set k2 [expr {$kp + $lc + $sp}]
    set g2 [expr {$k2 - $cg - $gl}]
    set g3 [expr {$k2 + $lc + $cg}]
    set k3 [expr {$g3 + $gl + $cg}]
    set g4 [expr {$k3 + $lc + $cg}]
    set k4 [expr {$g4 + $gl + $cg}]
    set g5 [expr {$k4 + $lc + $cg}]
    set k5 [expr {$g5 + $gl + $cg}]
    # The step between the input inverter's diffusion and the fingers'.
    set xs [expr {$g1 + $gl + 0.25}]
    foreach v {k0 g1 k1 kp k2 g2 g3 k3 g4 k4 g5 k5 xs} { set $v [expr {round([set $v] * 200) / 200.0}] }
    set dx1 [expr {$k0 - $zu::paint::diff_enc}]
    set dx2 [expr {$k5 + $lc + $zu::paint::diff_enc}]
    if {$dx2 > $width - 0.135 + 1e-9} { error "buf_4: diffusion ends at $dx2, closer than 0.135 to the edge $width" }
    if {$g2 - $xs < 0.075 - 1e-9 || $k1 + $lc > $xs + 1e-9} { error "buf_4: diffusion step at $xs does not fit between k1 and g2" }
    # X's column on the x track: the pin and its access points sit on it.
    set xk [zu::tpl::xtrack 4]
    if {abs($k4 + $lc / 2.0 - $xk) > 1e-6} { error "buf_4: X column k4 centred at [expr {$k4 + $lc / 2.0}], not on the track $xk" }

    # ---- rails, wells, diffusion ----------------------------------------------
    $P\::rails $width
    $P\::wells $width
    $P\::diff ndiff $dx1 $xs $nd_y1 $nd_y2
    $P\::diff ndiff $xs $dx2 $nf_y1 $nd_y2
    $P\::diff pdiff $dx1 $xs $pd_y1 $pd_y2
    $P\::diff pdiff $xs $dx2 $pd_y1 $pf_y2

    # ---- gates ----------------------------------------------------------
    # Five whole columns; AN's four are joined across the band by a bar.
    $P\::gate n $g1 [expr {$g1 + $gl}] $nd_y1 $nd_y2 $poly_lo $poly_hi
    $P\::gate p $g1 [expr {$g1 + $gl}] $pd_y1 $pd_y2 $poly_lo $poly_hi
    foreach g [list $g2 $g3 $g4 $g5] {
        $P\::gate n $g [expr {$g + $gl}] $nf_y1 $nd_y2 $poly_lo $poly_hi
        $P\::gate p $g [expr {$g + $gl}] $pd_y1 $pf_y2 $poly_lo $poly_hi
    }
    # Poly contacts: v pads (0.27 wide, 0.33 high) so that AN's stays 0.21
    # from g1.  A's licon is centred 0.02 right of the x track 0.23 (0.01
    # left of k0's), so that its pad keeps 0.115 from the cell's edge (0.23,
    # poly.2 0.21, to a mirrored neighbour's).
    set ka [expr {$k0 - 0.01}]
    $P\::polycont $ka $row v                                       ;# A
    $P\::polycont $kp $row v                                       ;# AN
    set pb1 [expr {$row - $zu::paint::poly_enc_dir}]
    set pb2 [expr {$row + $lc + $zu::paint::poly_enc_dir}]
    $P\::poly [expr {$ka + $lc}] $pb1 $g1 $pb2                     ;# A's pad to g1
    # AN's bar, g2..g5: minimum width (0.15) at the top of the band, 0.075
    # under pdiff (poly.4), so that X's li1 bar below it does not overlap it
    # (that overlap would couple AN to X, which moves against it).
    set ab2 [expr {$pd_y1 - 0.075}]
    set ab1 [expr {$ab2 - $gl}]
    $P\::poly [expr {$kp + $lc}] $ab1 [expr {$g5 + $gl}] $ab2

    # ---- diffusion contacts and their li1 ---------------------------------
    # Rails: k3, k5 both rows; k1 one contact a row.
    foreach x [list $k3 $k5] {
        foreach y $n_rail { $P\::diffcont n $x $y }
        foreach y $p_rail { $P\::diffcont p $x $y }
        $P\::li $x 0 [expr {$x + $lc}] [expr {[lindex $n_rail end] + $lc + $lie}]
        $P\::li $x [expr {[lindex $p_rail 0] - $lie}] [expr {$x + $lc}] $h
    }
    $P\::diffcont n $k1 $n_k1
    $P\::diffcont p $k1 $p_k1
    set vgnd_k1_top [expr {$n_k1 + $lc + $lie}]
    set vpwr_k1_bot [expr {$p_k1 - $lie}]
    $P\::li $k1 0 [expr {$k1 + $lc}] $vgnd_k1_top
    $P\::li $k1 $vpwr_k1_bot [expr {$k1 + $lc}] $h
    # X: k2 and k4 straight from n to p, and a bar between them across k3's
    # band, 0.17 over k3's VGND strap and as thin as li1 goes (0.17).
    foreach x [list $k2 $k4] {
        foreach y $n_x { $P\::diffcont n $x $y }
        foreach y $p_x { $P\::diffcont p $x $y }
        $P\::li $x [expr {[lindex $n_x 0] - $lie}] [expr {$x + $lc}] [expr {[lindex $p_x end] + $lc + $lie}]
    }
    set xb1 [expr {[lindex $n_rail end] + $lc + $lie + $sp}]
    set xb2 [expr {$xb1 + $lc}]
    if {$xb2 > $ab1 + 1e-9 || $xb2 + $sp > [lindex $p_rail 0] - $lie + 1e-9} { error "buf_4: X bar $xb1..$xb2 does not fit under the AN bar and k3's VPWR strap" }
    $P\::li $k2 $xb1 [expr {$k4 + $lc}] $xb2

    # AN.  n side: k0's two contacts under li1 that encloses them left and
    # right (0.095..0.425; 0.17 from k1's VGND strap), so that it ends at the
    # top contact, 0.27 under A's li1.  p side: k0's two contacts under a
    # strip enclosing them above and below (0.17 from k1's VPWR strap).
    # Runs: n just over k1's VGND strap, p just under k1's VPWR strap; the
    # upright joins them midway between A's li1 and X's k2 (0.28 from
    # each), and a piece at the poly contact row takes AN's contact.
    foreach y $n_an { $P\::diffcont n $k0 $y }
    foreach y $p_an { $P\::diffcont p $k0 $y }
    $P\::li [expr {$k0 - $lie}] [lindex $n_an 0] [expr {$k0 + $lc + $lie}] [expr {[lindex $n_an end] + $lc}]
    $P\::li $k0 [expr {[lindex $p_an 0] - $lie}] [expr {$k0 + $lc}] [expr {[lindex $p_an end] + $lc + $lie}]
    set rn1 [expr {$vgnd_k1_top + $sp}]
    set rp2 [expr {$vpwr_k1_bot - $sp}]
    set a_r [expr {$ka + $lc + $lie}]                            ;# A's li1 right edge
    set up1 [expr {round((($a_r + $k2) / 2.0 - $lc / 2.0) * 200) / 200.0}]
    set up2 [expr {$up1 + $lc}]
    if {$up1 < $a_r + $sp - 1e-9 || $up2 > $kp + $lc + 1e-9} { error "buf_4: AN upright at $up1 does not fit" }
    $P\::li $k0 $rn1 $up2 [expr {$rn1 + $lc}]                                  ;# n run
    $P\::li $k0 [expr {$rp2 - $lc}] $up2 $rp2                                  ;# p run
    $P\::li $up1 $rn1 $up2 $rp2                                                ;# upright
    $P\::li $up1 [expr {$row - $lie}] [expr {$kp + $lc}] [expr {$row + $lc + $lie}] ;# to AN's licon

    # ---- pins -------------------------------------------------------------
    # A: li1 over its licon enclosing it left and right (0.085..0.415: 0.085
    # from the edge; 0.19 over AN's n run), reaching up to cover the
    # router's via on (0.23, 1.19).
    set ay [zu::tpl::y t3]
    $P\::li [expr {$ka - $lie}] $row $a_r [expr {$ay + 0.085}]
    $P\::track_pin A 0 t3
    # X: on its column k4 at t3.
    $P\::track_pin X 4 t3
    $P\::supply_pins

    # Bands the leaf writes as mask hints: NPC 0.1 around the one poly
    # contact row.
    set npc [list [expr {$row - 0.1}] [expr {$row + $lc + 0.1}]]
    return [dict create width $width npc $npc]
}
