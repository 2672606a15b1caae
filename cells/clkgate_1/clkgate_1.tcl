# cells/clkgate_1/clkgate_1.tcl -- layout generator of zuloom__clkgate_1, the
# latch-based clock gate (schematic: zuloom__clkgate_1.spice beside this file).
#
# Floor plan, left to right (one poly column = one n gate under one p gate;
# k* diffusion contact columns, c* gate columns; | a split column, - a
# column that has only one half):
#   n row:  X -[GATE]- VGND -[X ]- N1 -[Y]- Q -[CLK]- K -[N3]- VGND -[Q]- N3 -[CLK]- Y || VGND -[Y]- GCLK
#   p row:  X -[GATE]- VPWR ------------ -[Y]- Q -[CLK]- M -[X ]- VPWR -[Q]- Y  -[CLK]- VPWR ...... -[Y]- GCLK
#   cols:   k0   c1    k1     c2         c3  k3   c4    m    c5    k5    c6  k6   c7   k7       k8  c8   k9
#           GATE inverter     latch (c2 n-only, c5 split)            NAND2(CLK, Q)        output inverter
# Both rows are one diffusion each but for the n row's one break (after Y,
# before the output inverter): its diffusion graph has four odd nodes (X,
# VGND, Y, GCLK), so two chains are the fewest.  The p row runs unbroken
# from X to GCLK; over c2 and over the n break it is plain VPWR diffusion.
#
# Why this order.  The latch puts its clocked pfet (CLK) and the write-0
# feedback nfet (Y) beside Q, so c3 (Y over Y) and c4 (CLK over CLK) are whole
# columns either side of the Q contact column k3.  X drives a p gate at c5
# and an n gate at c2 (the write-0 stack Q-Y-N1-X-VGND shares VGND with the
# GATE inverter); N3 drives the keeper nfet under c5, two columns from the
# NAND node N3 it comes from.  The NAND sits next to the latch so that N3
# reaches the keeper on li1; the output inverter closes the row.
#
# Wiring.  li1 runs vertically on contact columns and horizontally in the
# band between the rows; met1 carries the four nets that must cross a
# vertical li1 strip or another net's pads:
#   X   met1 on the track y 2.21: from the X strip k0 to c5's p pad;
#   Y   met1 on the track y 1.87: from c3's pad to the Y column k6 (Y is
#       the NAND's output, the load that sets both GCLK delays: on 2.21,
#       beside the VPWR rail, Y coupled 0.43 fF to VPWR; on 1.87, 0.27 fF);
#   Q   met1 between tracks (y 1.27): from the Q strip to c6's pad;
#   CLK met1 on the track y 0.85: from c4's pad to k7, rising there to c7's
#       pad (on y 1.19).
# In the band (li1 bottom edges):
#   0.735  Y: from k7's n contact right to k8 (under c7's pad);
#   0.845  c4's CLK pad and c5's n-half N3 pad; N3 from k6 left to c5;
#   1.075  c8's Y pad over k8; 1.085 c2's X pad and the X run from k0;
#   1.105  c7's CLK pad over k7, up the x track 3.45 to 1.615 (CLK's pin);
#   1.185  c6's Q pad;  1.36 c5's p-half X pad, then left over M and up;
#   1.445  GATE's pin on its pad's li1 (x 0.69), pad offset right of c1;
#   1.58   c3's Y pad, offset 0.2 left of c3, up to the Y met1;
#   1.785  Y: from k6 right to k8, down k8 to c8's pad and the 0.735 run.
# Width (10 sites, 4.60 um, the diffusion ends 0.135 from the right edge):
# every pitch is the minimum but for
#   c2's pad, 0.11 left of c2 (0.21 of poly from c3): c1's poly jogs 0.06
#   left between 0.735 and 1.6 (after rising 0.2 straight past the n
#   diffusion, so that the jog's neck is 0.15 wide) to keep 0.21 from it;
#   the Q strip, which jogs 0.13 left between 0.415 and 1.425 (over c3's
#   gate, under c3's pad) so that c4's pad li1 keeps 0.17 from it (c4 sits
#   0.02 past its minimum pitch for the diagonal of that jog);
#   c4-c5 0.48: their L pads (v, 0.27 wide) keep 0.21 of poly;
#   c5-c6 0.60: the diffusion steps to the NAND's wider devices (n 0.42 ->
#   0.60, p 0.42 -> 0.87), 0.25 before c6 (poly.7), keep 0.19 from c5's n
#   pad (licon.14) and 0.235 from its p pad's corner (licon.9);
#   the n break (0.27, diff.3) between k7 and k8, which the p row spans.
# NPC: one full-width band over every poly contact (0.745..1.93); every
# diffusion contact lies 0.09 or more outside it (licon.4): n contacts at
# 0.335..0.505, p contacts at 2.19..2.36, one a device.
# The devices' widths are the reference schematic's; why each is what it is: see
# the README.
namespace eval zu::gen {}

proc zu::gen::clkgate_1 {} {
    namespace upvar ::zu::paint licon lc
    set P ::zu::paint
    set h $zu::tpl::height
    set gl $zu::tpl::lmin
    set cg 0.05                 ;# diffusion licon to gate (standard-cell licon.11)
    set lie $zu::paint::li_enc  ;# 0.08
    set sp 0.17                 ;# li1 spacing (li.3)
    set ps 0.21                 ;# poly spacing (poly.2)
    set width [zu::tpl::width 10]

    # ---- vertical plan (um) -------------------------------------------
    # n diffusion: latch and GATE inverter 0.42, NAND 0.60, output 0.65, all
    # from 0.235 (poly endcap 0.105 above the bottom edge).  p diffusion: 0.42,
    # 0.87, 1.00, all up to 2.485 (endcap 0.105 under the top edge).
    set nd_y1 0.235
    set nd_L 0.655; set nd_N 0.835; set nd_O 0.885
    set pd_y2 2.485
    set pd_L 2.065; set pd_N 1.615; set pd_O 1.485
    set poly_lo [expr {$nd_y1 - $zu::paint::endcap}]
    set poly_hi [expr {$pd_y2 + $zu::paint::endcap}]
    set nc_y 0.335              ;# n diffusion licons 0.335..0.505
    set pc_y 2.19               ;# p diffusion licons 2.19..2.36
    # Poly licon rows (bottoms): each 0.19 from the diffusion beside it
    # (licon.14) and each pad's li1 0.17 from the li1 runs it passes.
    set yL  0.845   ;# c4 CLK, c5n N3
    set yX  1.085   ;# c2 X (0.21 of poly from c1's straight part, see c1)
    set yO  1.075   ;# c8 Y (between the output's rows: 0.19 from each)
    set yC  1.105   ;# c7 CLK, mcon on the track y 1.19
    set yQ  1.185   ;# c6 Q (the Q met1's mcon)
    set yU  1.36    ;# c5p X (0.235 from the NAND's p diffusion, licon.9)
    set yY  1.785   ;# the Y run (0.17 over CLK's li1 up to its second access point)
    set yG  1.625   ;# GATE (0.21 of poly above c2's pad)
    set y3  1.66    ;# c3 Y (0.235 under the p diffusion)
    set yYlo 0.735  ;# Y from k7's n contact to k8 (li1 bottom)
    # met1 tracks of the in-cell runs (Q's sits on c6's pad, between tracks).
    set tX 2.21; set tY 1.87; set tC 0.85

    # ---- horizontal plan: contact licon x and gate x (left edges) --------
    set k0 0.175
    set c1 [expr {$k0 + $lc + $cg}]
    set k1 [expr {$c1 + $gl + $cg}]
    set c2 [expr {$k1 + $lc + $cg}]
    # c2's pad (v: 0.27 wide) sits left of c2, 0.21 of poly from c3; c3 is
    # at the minimum poly pitch from c2 (N1 needs no contact).
    set c3 [expr {$c2 + $gl + $ps}]
    set x2p [expr {$c3 - $ps - 0.27 + 0.05}]    ;# c2 pad licon left
    set k3 [expr {$c3 + $gl + $cg}]
    # c3's pad: 0.2 left of c3 (its li1 0.2 left of the Q strip k3, so
    # that the Q strip's jog below it keeps 0.17).
    set x3p [expr {$k3 - 0.2 - $lc}]
    # c4 0.02 past the minimum pitch: the Q strip jogs 0.13 left between the
    # rows (over c3's gate), so that c4's pad li1 keeps 0.17 from it.
    set qj 0.13
    set c4 [expr {$k3 + $lc + $cg + 0.02}]
    # c5: its L pad (v, 0.27) 0.21 of poly from c4's.
    set c5 [expr {$c4 + 0.48}]
    # c6: far enough that the diffusion steps to the NAND's wider devices
    # (0.42 -> 0.60 n, 0.42 -> 0.87 p), 0.25 before c6 (poly.7), keep 0.19
    # from c5's n pad (licon.14) and 0.235 from its p pad (licon.9).
    set c6 [expr {$c5 + 0.60}]
    set xs1 [expr {$c6 - 0.25}]
    set k5 [expr {($c5 + $gl + $c6 - $lc) / 2.0}]
    set k6 [expr {$c6 + $gl + $cg}]
    set c7 [expr {$k6 + $lc + $cg}]
    set k7 [expr {$c7 + $gl + $cg}]
    # n break: k7's diffusion ends 0.04 past its licon, the output's starts
    # 0.27 (diff.3) later and 0.04 before k8's licon.
    set n7e [expr {$k7 + $lc + 0.04}]
    set k8 [expr {$n7e + 0.27 + 0.04}]
    set c8 [expr {$k8 + $lc + $cg}]
    set k9 [expr {$c8 + $gl + $cg}]
    # p step 0.87 -> 1.00 between c7 and c8.
    set xs2 3.60
    foreach v {k0 c1 k1 c2 c3 x2p k3 x3p c4 c5 c6 xs1 k5 k6 c7 k7 n7e k8 c8 k9} { set $v [expr {round([set $v] * 200) / 200.0}] }
    set xend [expr {$k9 + $lc + 0.04}]
    # GCLK's li1 reaches the x track 4.37 (its pin and access points).
    set gx [zu::tpl::xtrack 9]
    set g_li2 [expr {$gx + 0.085}]
    if {$xend > $width - 0.135 + 1e-9} { error "clkgate_1: diffusion ends at $xend, closer than 0.135 to the edge $width" }
    if {$g_li2 > $width - 0.085 + 1e-9} { error "clkgate_1: GCLK li1 ends at $g_li2, closer than 0.085 to the edge" }
    if {$k5 + $lc + $cg > $c6 + 1e-9} { error "clkgate_1: k5 at $k5 does not fit before c6 $c6" }
    if {$xs1 < $c5 + $gl + 0.075 - 1e-9} { error "clkgate_1: the c5-c6 diffusion step at $xs1 is closer than 0.075 to c5" }
    if {$xs2 < $c7 + $gl + 0.075 - 1e-9 || $xs2 > $c8 - 0.25 + 1e-9} { error "clkgate_1: the c7-c8 p step at $xs2 does not fit" }
    set c1c [expr {$c1 + $gl / 2}]; set c4c [expr {$c4 + $gl / 2}]; set c5c [expr {$c5 + $gl / 2}]; set c6c [expr {$c6 + $gl / 2}]

    # ---- rails, wells, diffusion ------------------------------------------
    $P\::rails $width
    $P\::wells $width
    set dx1 [expr {$k0 - 0.04}]
    $P\::diff ndiff $dx1 $xs1 $nd_y1 $nd_L
    $P\::diff ndiff $xs1 $n7e $nd_y1 $nd_N
    $P\::diff ndiff [expr {$k8 - 0.04}] $xend $nd_y1 $nd_O
    $P\::diff pdiff $dx1 $xs1 $pd_L $pd_y2
    $P\::diff pdiff $xs1 $xs2 $pd_N $pd_y2
    $P\::diff pdiff $xs2 $xend $pd_O $pd_y2

    # ---- gates --------------------------------------------------------------
    # c1 GATE: straight through the rows, but between 0.735 and 1.6 it runs
    # 0.06 further left, 0.21 from c2's pad; it rises straight 0.2 past the
    # n diffusion first (poly.8 asks 0.13; 0.2 keeps the jog's neck 0.15
    # wide, poly.1a) and its pad sits right of it (GATE's li1 0.17 from the X
    # strip k0).
    set jg 0.06
    $P\::gate n $c1 [expr {$c1 + $gl}] $nd_y1 $nd_L $poly_lo [expr {$nd_L + 0.2}]
    $P\::poly [expr {$c1 - $jg}] [expr {$nd_L + 0.08}] [expr {$c1 + $gl - $jg}] [expr {$yG - 0.015}]
    $P\::gate p $c1 [expr {$c1 + $gl}] $pd_L $pd_y2 [expr {$yG - 0.08}] $poly_hi
    set xg [expr {[zu::tpl::xtrack 1] - 0.175}]   ;# GATE licon left: li1 0.17 from k0's strip
    $P\::polycont $xg $yG v
    $P\::poly [expr {$c1 - $jg}] [expr {$yG - 0.08}] $xg [expr {$yG + $lc + 0.08}]
    # c2 X, n only: up to its pad, left of the column.
    $P\::gate n $c2 [expr {$c2 + $gl}] $nd_y1 $nd_L $poly_lo [expr {$yX + $lc + 0.08}]
    $P\::polycont $x2p $yX v
    # c3 Y, whole; pad left of the column, up under the p diffusion.
    $P\::gate n $c3 [expr {$c3 + $gl}] $nd_y1 $nd_L $poly_lo $poly_hi
    $P\::gate p $c3 [expr {$c3 + $gl}] $pd_L $pd_y2 $poly_lo $poly_hi
    $P\::polycont $x3p $y3 v
    # c4 CLK, whole; pad centred at L.
    $P\::gate n $c4 [expr {$c4 + $gl}] $nd_y1 $nd_L $poly_lo $poly_hi
    $P\::gate p $c4 [expr {$c4 + $gl}] $pd_L $pd_y2 $poly_lo $poly_hi
    $P\::polycont [expr {$c4c - $lc / 2}] $yL v
    # c5 split: n half N3 up to its L pad, p half X down to its pad.  The p
    # pad is an h pad (0.05 of poly above and below: 0.21 from the n pad)
    # 0.03 left of the column (0.21 from c4, and 0.235 from the corner of
    # the NAND's wider p diffusion, licon.9).
    set x5p [expr {$c5c - $lc / 2 - 0.03}]
    $P\::gate n $c5 [expr {$c5 + $gl}] $nd_y1 $nd_L $poly_lo [expr {$yL + $lc + 0.08}]
    $P\::polycont [expr {$c5c - $lc / 2}] $yL v
    $P\::gate p $c5 [expr {$c5 + $gl}] $pd_L $pd_y2 [expr {$yU - 0.05}] $poly_hi
    $P\::polycont $x5p $yU h
    # c6 Q, whole; pad centred at the Q run.
    $P\::gate n $c6 [expr {$c6 + $gl}] $nd_y1 $nd_N $poly_lo $poly_hi
    $P\::gate p $c6 [expr {$c6 + $gl}] $pd_N $pd_y2 $poly_lo $poly_hi
    $P\::polycont [expr {$c6c - $lc / 2}] $yQ v
    # c7 CLK, whole; pad right of it over k7.
    $P\::gate n $c7 [expr {$c7 + $gl}] $nd_y1 $nd_N $poly_lo $poly_hi
    $P\::gate p $c7 [expr {$c7 + $gl}] $pd_N $pd_y2 $poly_lo $poly_hi
    $P\::polycont $k7 $yC v
    $P\::poly [expr {$c7 + $gl - 0.05}] [expr {$yC - 0.08}] $k7 [expr {$yC + $lc + 0.08}]
    # c8 Y (output), whole; pad left of it over k8.
    $P\::gate n $c8 [expr {$c8 + $gl}] $nd_y1 $nd_O $poly_lo $poly_hi
    $P\::gate p $c8 [expr {$c8 + $gl}] $pd_O $pd_y2 $poly_lo $poly_hi
    $P\::polycont $k8 $yO v
    $P\::poly [expr {$k8 + $lc}] [expr {$yO - 0.08}] [expr {$c8 + 0.05}] [expr {$yO + $lc + 0.08}]

    # ---- diffusion contacts and their li1 ------------------------------------
    set n_top [expr {$nc_y + $lc}]
    set p_bot $pc_y
    # Rails: k1, k5 (n and p), k8 (n and p), k7 (p): li1 0.08 past the licon
    # left and right, and straight to the rail.
    foreach x [list $k1 $k5 $k8] {
        $P\::diffcont n $x $nc_y
        $P\::li [expr {$x - $lie}] $nc_y [expr {$x + $lc + $lie}] $n_top
        $P\::li $x 0 [expr {$x + $lc}] $n_top
    }
    foreach x [list $k1 $k5 $k7 $k8] {
        $P\::diffcont p $x $pc_y
        $P\::li [expr {$x - $lie}] $p_bot [expr {$x + $lc + $lie}] [expr {$p_bot + $lc}]
        $P\::li $x $p_bot [expr {$x + $lc}] $h
    }
    # Nets: li1 0.08 past the licon above and below.
    set nli1 [expr {$nc_y - $lie}]; set pli2 [expr {$pc_y + $lc + $lie}]
    foreach x [list $k0 $k3 $k6 $k7 $k9] { $P\::diffcont n $x $nc_y }
    foreach x [list $k0 $k3 $k6 $k9] { $P\::diffcont p $x $pc_y }
    # X strip k0: n contact to p contact.
    $P\::li $k0 $nli1 [expr {$k0 + $lc}] $pli2
    # Q strip k3: up from the n contact, 0.13 left between 0.415 and 1.425
    # (over c3's gate: c4's pad li1 0.17 to its right, c3's pad 0.17 above
    # its corner), back on k3 from 1.255 (0.17 from the corner of c4's pad
    # li1) to the p contact; the step between is 0.17 wide on its diagonal.
    set qa [expr {$k3 - $qj}]
    set qb2 1.425
    set qc1 1.255
    $P\::li $k3 $nli1 [expr {$k3 + $lc}] [expr {$nc_y + $lc + $lie}]
    $P\::li $qa [expr {$nc_y + $lie}] [expr {$k3 + $lc}] [expr {$nc_y + $lc + $lie}]
    $P\::li $qa [expr {$nc_y + $lie}] [expr {$qa + $lc}] $qb2
    $P\::li $qa $qc1 [expr {$k3 + $lc}] $qb2
    $P\::li $k3 $qc1 [expr {$k3 + $lc}] $pli2
    # GCLK strip k9, widened right to the x track 4.37.
    $P\::li $k9 $nli1 $g_li2 $pli2

    # ---- li1 in the band ------------------------------------------------------
    # X: from the strip to c2's pad.
    $P\::li $k0 $yX [expr {$x2p + $lc + $lie}] [expr {$yX + $lc}]
    # GATE: pad li1 down to the pin on y 1.53 (0.17 from the strip).
    set gy [zu::tpl::y t4]
    $P\::li $xg [expr {$gy - 0.085}] [expr {$xg + $lc + 0.09}] [expr {[zu::tpl::y t5] + 0.085}]
    # Y at c3: pad up to the Y met1's mcon.
    $P\::li $x3p [expr {$y3 - $lie}] [expr {$x3p + $lc}] [expr {max($tY + 0.085, $y3 + $lc + $lie)}]
    # CLK at c4: pad down to the CLK met1's mcon.
    $P\::li [expr {$c4c - $lc / 2}] [expr {$tC - 0.085}] [expr {$c4c + $lc / 2}] [expr {$yL + $lc + $lie}]
    # N3: c5's n pad, right along L to k6, down k6 to its n contact.
    $P\::li [expr {$c5c - $lc / 2}] [expr {$yL - $lie}] [expr {$c5c + $lc / 2}] [expr {$yL + $lc + $lie}]
    $P\::li [expr {$c5c - $lc / 2}] $yL [expr {$k6 + $lc}] [expr {$yL + $lc}]
    $P\::li $k6 $nli1 [expr {$k6 + $lc}] [expr {$yL + $lc}]
    # X at c5: p pad, then left over M (0.17 from k5's VPWR strap) and up
    # to the X met1's mcon.
    set xm [expr {$x5p - $lc}]
    $P\::li $x5p [expr {$yU - $lie}] [expr {$x5p + $lc}] [expr {$yU + $lc + $lie}]
    $P\::li $xm [expr {$yU + $lc + $lie - $lc}] [expr {$x5p + $lc}] [expr {$yU + $lc + $lie}]
    $P\::li $xm [expr {$yU + $lc + $lie - $lc}] [expr {$xm + $lc}] [expr {$tX + 0.085}]
    # Q at c6: pad li1 0.08 past it left and right (N3 below, Y above).
    $P\::li [expr {$c6c - $lc / 2 - $lie}] $yQ [expr {$c6c + $lc / 2 + $lie}] [expr {$yQ + $lc}]
    # Y: k6's p contact down to the Y run, right to k8, down k8 to the low
    # run (c8's pad on the way), left to k7's n contact, down to it.
    $P\::li $k6 $yY [expr {$k6 + $lc}] $pli2
    $P\::li $k6 $yY [expr {$k8 + $lc}] [expr {$yY + $lc}]
    $P\::li $k8 $yYlo [expr {$k8 + $lc}] [expr {$yY + $lc}]
    $P\::li $k7 $yYlo [expr {$k8 + $lc}] [expr {$yYlo + $lc}]
    $P\::li $k7 $nli1 [expr {$k7 + $lc}] [expr {$yYlo + $lc}]
    # CLK at c7: pad over k7, right to the x track 3.45 (the CLK pin), and
    # up that track to y 1.53 (a second router access point).
    set cx [zu::tpl::xtrack 7]
    $P\::li [expr {$k7 - $lie}] $yC [expr {max($cx + 0.085, $k7 + $lc + $lie)}] [expr {$yC + $lc}]
    $P\::li [expr {$cx - 0.085}] $yC [expr {max($cx + 0.085, $k7 + $lc + $lie)}] [expr {[zu::tpl::y t4] + 0.085}]

    # ---- mcons and met1 ----------------------------------------------------
    set e  $zu::paint::m1_enc_dir    ;# 0.06 past the end mcons
    set e3 $zu::paint::m1_enc        ;# 0.03 above and below
    # X on y 2.21: k0's strip to c5's p pad (its thin run 0.015 above the mcons' centre: 0.14 from the pad of a
    # router via on GATE at (0.69, 1.87), 0.185 from the VPWR rail).
    clkgate_1_run [expr {$tX - 0.085}] $e $e3 [list $k0 $xm] 0.14 0.015
    # Q between tracks: the Q strip's jog to c6's pad.
    clkgate_1_run $yQ $e $e3 [list [expr {$k3 - $qj}] [expr {$c6c - $lc / 2}]] 0.14
    # Y on y 1.87: c3's pad to k6.
    clkgate_1_run [expr {$tY - 0.085}] $e $e3 [list $x3p $k6] 0.14
    # CLK on y 0.85 from c4's pad to k7, up to c7's pad on y 1.19.
    clkgate_1_run [expr {$tC - 0.085}] $e $e3 [list [expr {$c4c - $lc / 2}]] 0.14
    $P\::mcon $k7 $yC
    $P\::m1 [expr {$k7 - $e}] [expr {$yC - $e3}] [expr {$k7 + $lc + $e}] [expr {$yC + $lc + $e3}]
    $P\::m1 [expr {$c4c - $lc / 2 - $e}] [expr {$tC - 0.07}] [expr {$k7 + $lc + $e}] [expr {$tC + 0.07}]
    $P\::m1 [expr {$k7 - $e}] [expr {$tC - 0.07}] [expr {$k7 + $lc + $e}] [expr {$yC + $lc / 2}]

    # ---- pins ---------------------------------------------------------------
    $P\::track_pin GATE 1 t4
    $P\::track_pin CLK 7 t4
    $P\::track_pin GCLK 9 t4
    $P\::supply_pins

    # NPC over every poly contact, 0.1 past the lowest and highest licons.
    set npc [list [expr {$yL - 0.1}] [expr {$y3 + $lc + 0.1}]]
    return [dict create width $width npc $npc]
}

# A met1 run on one horizontal track through mcons at xs (mcon left edges),
# at mcon height y: 0.06 past the end mcons, 0.03 above and below (0.23 high)
# over each mcon, and thin (a height) between, centred on the mcons.
proc zu::gen::clkgate_1_run {y el ev xs thin {shift 0.0}} {
    set lc $::zu::paint::licon
    foreach x $xs {
        ::zu::paint::mcon $x $y
        ::zu::paint::m1 [expr {$x - $el}] [expr {$y - $ev}] [expr {$x + $lc + $el}] [expr {$y + $lc + $ev}]
    }
    if {[llength $xs] < 2} return
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - $el}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + $lc + $el}]
    set yc [expr {$y + $lc / 2.0 + $shift}]
    ::zu::paint::m1 $x1 [expr {$yc - $thin / 2.0}] $x2 [expr {$yc + $thin / 2.0}]
}
