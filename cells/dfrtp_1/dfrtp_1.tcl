# cells/dfrtp_1/dfrtp_1.tcl -- layout generator of zuloom__dfrtp_1, the D
# flip-flop with asynchronous active-low reset (schematic:
# zuloom__dfrtp_1.spice beside this file).
#
# Floor plan, left to right (k* diffusion contact columns, g*/c* gate
# columns; a split column has its n and p halves on different nets, n/p):
#   n row: CKN-[CLK]-VGND-[CKN]-CKP || D-[CKN]-M-[CKP]-MFN-[MB]-VGND-[RB]-MN-[M]-MB ..... MB-[CKP]-S-[CKN]-SFN-[Q]-SFR-[RB]-VGND ..... -[S]-Q
#   p row: CKN-[CLK]-VPWR-[CKN]-CKP || D-[CKP]-M-[CKN]-MFP-[MB]-VPWR-[RB]-MB-[M]-VPWR || MB-[CKN]-S-[CKP]-SFP-[Q]-VPWR-[RB]-SFP || VPWR-[S]-Q
#   cols:  kA0 gA1  kA1  gA2 kA2    k0  c1  k1  c2      c3  k3   c4  k4  c5  k5     k5b c6  k6  c7  k7   c8  k8   c9  k9     k9b c10 k10
#          clock inverters 1, 2     TG1     feedback    master NAND2        TG2     slave clocked NAND2          output inverter
# The stacks are the reference schematic's, unchanged.  The n row is two
# chains (its diffusion graph has four odd nodes: CKN, CKP, D, Q); the p row
# is four: the clock inverters, and three for the latches, whose graph has
# six odd nodes (CKN, CKP, D, Q, MB, SFP: the NAND pull-ups are parallel).
# The p row breaks after k5 (VPWR) and k9 (SFP), where the n row runs on
# (MB from c5 to c6, VGND from c9 to c10).  The NAND columns c4, c5 are
# 0.55 in both rows, the output column c10 n 0.65 and p 1.00; the rest 0.42.
#
# Gates.  Whole columns: CLK, gA2 (CKN), c3 (MB), c4 (RB), c5 (M), c8 (Q),
# c9 (RB), c10 (S).  The transmission gates cross (TG1: c1 n CKN / p CKP;
# the master feedback's clocks c2 n CKP / p CKN; TG2: c6 n CKP / p CKN; the
# slave feedback's c7 n CKN / p CKP), with the M strip (k1) and the S strip
# (k6) between each pair, so that no pad fits beside them.  Instead:
#   c1n (CKN): a low bar (0.73-0.88) left, under the D and CKP strips, into
#       gA2's poly: the second clock inverter's gate and TG1's n gate are one
#       piece of poly;
#   c1p (CKP): a bar left (1.20-1.37) to a pad beside the CKP strip kA2,
#       whose li1 joins the strip;
#   c2n (CKP), c2p (CKN): pads right of c2, 0.17 of li1 from the M strip;
#   c6n (CKP): a bar left (0.895-1.045) under the MB strip to a pad in the p
#       break (k5-k5b), and a diagonal (1.275-1.425) right under the S strip
#       into c7p (CKP);
#   c6p (CKN): a bar left (1.635-1.785) to a second pad in the p break;
#   c7n (CKN): a pad right of c7, 0.17 of li1 from the S strip.
# So CKP reaches c1p and c7p in poly, CKN reaches gA2 in poly, and every
# other clock gate has a pad on a met1 run.  gA2's poly carries a pad of its
# own (CKN, left of the column), joined in li1 to the CKN strip kA0.
#
# Wiring.  li1 runs vertically: n-to-p strips on CKN (kA0), CKP (kA2), D
# (k0), M (k1), MB (k5b), S (k6), Q (k10), rail straps, and each pad's li1
# to its met1 run; one li1 run (y 1.85-2.02) carries MB from c3's pad to
# k4's p contact.  met1 runs horizontally, 0.14 high between mcons (0.29 x
# 0.23 over each), centred on:
#   CKP  y 0.51  kA2 -> c2n -> the p-break CKP pad        (3.5 um)
#   Q    y 0.51  c8's pad -> k10
#   RB   y 1.06  c4's pad -> c9's pad
#   M    y 1.45  k1 -> c5's pad
#   S    y 1.45  k6 -> c10's pad (left of c10, Q's strip to its right)
#   CKN  y 1.84  kA0 -> c2p -> the p-break CKN pad -> c7n  (5.5 um)
#   MB   y 2.21  k4 -> k5b (p contacts);  SFP y 2.21  k7 -> k9 (p contacts)
# CKN and CKP run only as far as their last gate; CLK's li1 and poly touch
# gA1 alone (the first inverter's two gates).
#
# Poly contact rows (licon bottom): CLK 0.845, c2n 0.845, c7n 0.845, c9
# 0.845; c4 0.975, the p-break CKP pad 0.975 (0.19 from the NAND's n
# diffusion corner at k5 + 0.2); c10 1.075 (between the output's rows);
# c1p's pad 1.20; c8 1.35; gA2 1.385, c2p 1.385; c5 1.48; the p-break CKN
# pad 1.515; c3 1.53 (0.235 under the NAND's p diffusion corner at c4 -
# 0.25).  Two pads on neighbouring gates 0.42 apart sit on rows far enough
# apart that their poly keeps 0.21 on the diagonal (c4/c5, c8/c9, c7n/c8).
# NPC: one full-width band 0.745-1.80 over every poly licon; the diffusion
# licons (n 0.335-0.505, p 2.19-2.36) lie 0.24 and 0.39 outside it.
#
# Pins (0.17 li1 boxes on router track crossings; access points as
# tests/cell_pinaccess.test finds them): CLK (0.69, 0.85) on a stub of its
# pad; D (1.61, 0.85) and (1.61, 2.21) on stubs left of its strip; RESET_B
# (3.45, 0.85) on c4's pad li1 and (6.67, 0.85) on a stub of c9's; Q on its
# strip widened right to x 7.675, (7.59, 0.51 ... 2.21).
#
# Width: 17 sites (7.82 um), the diffusion ending at 7.64 (0.18 from the
# edge).  Every pitch is the minimum (contact 0.42, no contact 0.36, p
# break 0.52) but for:
#   gA1-gA2 0.55 (+0.13): CLK's pad right of gA1 and CKN's pad left of gA2,
#     each 0.17 of li1 from a strip and 0.21 of poly from the other column;
#   kA2-k0 0.55 (+0.03): the CKP pad beside kA2 and 0.17 of li1 to D;
#   c2-c3 0.61 (+0.25): c2's two pads right of c2 (0.17 from M's strip) and
#     0.21 of poly from c3's pad;
#   c3-c4 0.475 (+0.055): the NAND's diffusion step, 0.075 after c3 and 0.25
#     before c4 (poly.7);
#   k5-k5b 0.61 (+0.09): the two p-break pads, 0.21 of poly from c5's pad
#     and 0.17 of li1 from the MB strip;
#   c7-c8 0.58 (+0.16): c7n's pad right of c7 (0.17 from S's strip), 0.21
#     of poly from c8.
# Those add 0.715 um to 7.06 um of minimum pitches and edges.  16 sites
# (7.36 um) would need 0.415 um of them gone: every one is a pad with
# nowhere else to go in this floor plan (the strips M, S, CKP, CKN, D and MB
# cross the band between the rows beside each of them), so 16 sites needs
# another floor plan, not a tighter one.
namespace eval zu::gen {}

proc zu::gen::dfrtp_1 {} {
    namespace upvar ::zu::paint licon lc
    set P ::zu::paint
    set h $zu::tpl::height
    set gl $zu::tpl::lmin
    set cg 0.05                 ;# diffusion licon to gate (standard-cell licon.11)
    set ps 0.21                 ;# poly spacing (poly.2)
    set de $zu::paint::diff_enc ;# 0.04
    set width [zu::tpl::width 17]

    # ---- vertical plan (um) -------------------------------------------
    set nd_y1 0.235; set pd_y2 2.485
    set nd_42 0.655; set nd_55 0.785; set nd_65 0.885   ;# n diffusion tops
    set pd_42 2.065; set pd_55 1.935; set pd_100 1.485  ;# p diffusion bottoms
    set poly_lo [expr {$nd_y1 - $zu::paint::endcap}]
    set poly_hi [expr {$pd_y2 + $zu::paint::endcap}]
    set nc_y 0.335; set pc_y 2.19
    set nli1 [expr {$nc_y - 0.08}]; set nli2 [expr {$nc_y + $lc + 0.08}]
    set pli1 [expr {$pc_y - 0.08}]; set pli2 [expr {$pc_y + $lc + 0.08}]

    # ---- horizontal plan: contact licon x (k*) and gate x (g*, c*), left edges
    set kA0 0.175
    set gA1 [expr {$kA0 + $lc + $cg}]
    set gA2 [expr {$gA1 + 0.55}]
    set kA1 0.66                ;# rail contacts, midway between gA1 and gA2
    set kA2 [expr {$gA2 + $gl + $cg}]
    set k0  [expr {$kA2 + 0.55}]
    set c1  [expr {$k0 + $lc + $cg}]
    set k1  [expr {$c1 + $gl + $cg}]
    set c2  [expr {$k1 + $lc + $cg}]
    set c3  [expr {$c2 + 0.61}]
    set k3  [expr {$c3 + $gl + $cg}]
    set c4  [expr {$c3 + $gl + 0.075 + 0.25}]
    set k4  [expr {$c4 + $gl + $cg}]
    set c5  [expr {$k4 + $lc + $cg}]
    set k5  [expr {$c5 + $gl + $cg}]
    set k5b [expr {$k5 + 0.61}]
    set c6  [expr {$k5b + $lc + $cg}]
    set k6  [expr {$c6 + $gl + $cg}]
    set c7  [expr {$k6 + $lc + $cg}]
    set k7  [expr {$c7 + $gl + $cg}]
    set c8  [expr {$c7 + 0.58}]
    set k8  [expr {$c8 + $gl + $cg}]
    set c9  [expr {$k8 + $lc + $cg}]
    set k9  [expr {$c9 + $gl + $cg}]
    set k9b [expr {$k9 + $lc + $de + 0.27 + $de}]
    set c10 [expr {$k9b + $lc + $cg}]
    set k10 [expr {$c10 + $gl + $cg}]
    foreach v {kA0 gA1 gA2 kA1 kA2 k0 c1 k1 c2 c3 k3 c4 k4 c5 k5 k5b c6 k6 c7 k7 c8 k8 c9 k9 k9b c10 k10} {
        set $v [expr {round([set $v] * 200) / 200.0}]
    }
    set xend [expr {$k10 + $lc + $de}]
    if {$xend > $width - 0.135 + 1e-9} { error "dfrtp_1: diffusion ends at $xend, closer than 0.135 to the edge $width" }
    foreach g {gA1 gA2 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10} { set ${g}c [expr {[set $g] + $gl / 2}] }

    # ---- rails, wells ---------------------------------------------------
    $P\::rails $width
    $P\::wells $width

    # ---- diffusion ------------------------------------------------------
    set nA1 [expr {$kA0 - $de}]; set nA2 [expr {$kA2 + $lc + $de}]
    set xB1 [expr {$k0 - $de}]
    set xs1 [expr {$c4 - 0.25}]                 ;# NAND step (0.42 -> 0.55)
    set xs2 [expr {$c5 + $gl + 0.25}]           ;# back to 0.42 (n)
    set pB1e [expr {$k5 + $lc + $de}]
    set pB2s [expr {$k5b - $de}]
    set pB2e [expr {$k9 + $lc + $de}]
    set pB3s [expr {$k9b - $de}]
    set xs3 [expr {$c10 - 0.25}]                ;# n step to the output 0.65
    $P\::diff ndiff $nA1 $nA2 $nd_y1 $nd_42
    $P\::diff pdiff $nA1 $nA2 $pd_42 $pd_y2
    $P\::diff ndiff $xB1 $xs1 $nd_y1 $nd_42
    $P\::diff ndiff $xs1 $xs2 $nd_y1 $nd_55
    $P\::diff ndiff $xs2 $xs3 $nd_y1 $nd_42
    $P\::diff ndiff $xs3 $xend $nd_y1 $nd_65
    $P\::diff pdiff $xB1 $xs1 $pd_42 $pd_y2
    $P\::diff pdiff $xs1 $pB1e $pd_55 $pd_y2
    $P\::diff pdiff $pB2s $pB2e $pd_42 $pd_y2
    $P\::diff pdiff $pB3s $xend $pd_100 $pd_y2

    # ---- gates: full columns ---------------------------------------------
    foreach {g nt pb} [list $gA1 $nd_42 $pd_42 $gA2 $nd_42 $pd_42 $c3 $nd_42 $pd_42 \
                            $c4 $nd_55 $pd_55 $c5 $nd_55 $pd_55 $c8 $nd_42 $pd_42 $c9 $nd_42 $pd_42 \
                            $c10 $nd_65 $pd_100] {
        $P\::gate n $g [expr {$g + $gl}] $nd_y1 $nt $poly_lo $poly_hi
        $P\::gate p $g [expr {$g + $gl}] $pb $pd_y2 $poly_lo $poly_hi
    }

    # ---- gates: split columns and bars ----------------------------------
    # c1: n CKN rises to the low bar, left to gA2 (CKN); p CKP falls to the
    # CKP bar, left to the CKP pad beside kA2.
    set lb1 0.73; set lb2 0.88
    set ckp_y 1.20              ;# CKP pad licon (bar at its height)
    $P\::gate n $c1 [expr {$c1 + $gl}] $nd_y1 $nd_42 $poly_lo $lb2
    $P\::poly [expr {$gA2 + $gl}] $lb1 [expr {$c1 + $gl}] $lb2
    $P\::gate p $c1 [expr {$c1 + $gl}] $pd_42 $pd_y2 $ckp_y $poly_hi
    set xckp [expr {$kA2 + $lc + 0.04}]
    $P\::polycont $xckp $ckp_y v
    $P\::poly [expr {$xckp + $lc}] $ckp_y $c1 [expr {$ckp_y + $lc}]
    # c2: n CKP and p CKN, each to a pad right of the column.
    set x2p [expr {$c2 + 0.12}]
    set y2n 0.845; set y2p 1.385
    $P\::gate n $c2 [expr {$c2 + $gl}] $nd_y1 $nd_42 $poly_lo [expr {$y2n + $lc}]
    $P\::polycont $x2p $y2n v
    $P\::gate p $c2 [expr {$c2 + $gl}] $pd_42 $pd_y2 $y2p $poly_hi
    $P\::polycont $x2p $y2p v
    # c6: n CKP rises through the CKP bar (left, to the p-break CKP pad) to
    # the diagonal (right, into c7p); p CKN falls to the CKN bar (left, to
    # the p-break CKN pad).  c7: n CKN rises to its pad right of c7; p CKP
    # from the diagonal up.
    set xpb [expr {$k5 + $lc + 0.10}]           ;# p-break pads' licon x
    set ypbn 0.975; set ypbp 1.515
    set dg1 1.275; set dg2 1.425                ;# diagonal (CKP)
    set cb1 1.635; set cb2 1.785                ;# CKN bar
    $P\::gate n $c6 [expr {$c6 + $gl}] $nd_y1 $nd_42 $poly_lo $dg2
    $P\::polycont $xpb $ypbn v
    $P\::poly [expr {$xpb + $lc}] [expr {$ypbn - 0.08}] $c6 [expr {$ypbn - 0.08 + $gl}]
    $P\::poly $c6 $dg1 [expr {$c7 + $gl}] $dg2
    $P\::gate p $c6 [expr {$c6 + $gl}] $pd_42 $pd_y2 $cb1 $poly_hi
    $P\::polycont $xpb $ypbp v
    $P\::poly [expr {$xpb - 0.05}] $cb1 $c6 $cb2
    set x7n [expr {$k6 + $lc + 0.17}]
    set y7n 0.845
    $P\::gate n $c7 [expr {$c7 + $gl}] $nd_y1 $nd_42 $poly_lo [expr {$y7n + $lc + 0.05}]
    $P\::polycont $x7n $y7n h
    $P\::gate p $c7 [expr {$c7 + $gl}] $pd_42 $pd_y2 $dg1 $poly_hi

    # ---- poly contacts on full columns -----------------------------------
    # CLK pad right of gA1, CKN pad left of gA2 (li 0.17 from the strips).
    set xclk [expr {$kA0 + $lc + 0.17}]; set yclk 0.845
    set xckn [expr {$gA1 + $gl + $ps + 0.05}]
    set yckn 1.385
    $P\::polycont $xclk $yclk v
    $P\::polycont $xckn $yckn v
    set y3 1.53; set y4 0.975; set y5 1.48; set y8 1.35; set y9 0.845; set y10 1.075
    $P\::polycont [expr {$c3c - $lc / 2}] $y3 v
    $P\::polycont [expr {$c4c - $lc / 2}] $y4 v
    $P\::polycont [expr {$c5c - $lc / 2}] $y5 v
    $P\::polycont [expr {$c8c - $lc / 2}] $y8 v
    $P\::polycont [expr {$c9c - $lc / 2}] $y9 v
    set x10 [expr {$c10 - 0.14}]
    $P\::polycont $x10 $y10 h

    # ---- diffusion contacts and li ------------------------------------------
    foreach x [list $kA0 $kA1 $kA2 $k0 $k1 $k3 $k5b $k6 $k9 $k10] { $P\::diffcont n $x $nc_y }
    foreach x [list $kA0 $kA1 $kA2 $k0 $k1 $k3 $k4 $k5 $k5b $k6 $k7 $k8 $k9 $k9b $k10] { $P\::diffcont p $x $pc_y }
    # strips n to p
    foreach x [list $kA0 $kA2 $k0 $k1 $k5b $k6] { $P\::li $x $nli1 [expr {$x + $lc}] $pli2 }
    # Q strip, widened right to the x track of its pin
    set qx [zu::tpl::xtrack 16]
    $P\::li $k10 $nli1 [expr {$qx + 0.085}] $pli2
    # rails
    foreach x [list $kA1 $k3 $k9] { $P\::li $x 0 [expr {$x + $lc}] $nli2 }
    foreach x [list $kA1 $k5 $k8 $k9b] { $P\::li $x $pli1 [expr {$x + $lc}] $h }
    $P\::li [expr {$k3 - 0.08}] $pc_y [expr {$k3 + $lc + 0.08}] [expr {$pc_y + $lc}]
    $P\::li $k3 $pc_y [expr {$k3 + $lc}] $h
    # p-only contacts: SFP (k7, k9), MB (k4, with its drop to the MB run)
    set mbr1 1.85; set mbr2 2.02
    foreach x [list $k7 $k9] { $P\::li $x $pli1 [expr {$x + $lc}] $pli2 }
    $P\::li $k4 $mbr1 [expr {$k4 + $lc}] $pli2

    # ---- pad li ---------------------------------------------------------------
    # CLK: pad, stub right to the pin (0.69, 0.85)
    $P\::li $xclk [expr {$yclk - 0.08}] [expr {$xclk + $lc}] [expr {$yclk + $lc + 0.08}]
    $P\::li $xclk [expr {0.85 - 0.085}] [expr {[zu::tpl::xtrack 1] + 0.085}] [expr {0.85 + 0.085}]
    # CKN: pad on gA2, run left to the kA0 strip
    $P\::li $xckn [expr {$yckn - 0.08}] [expr {$xckn + $lc}] [expr {$yckn + $lc + 0.08}]
    $P\::li $kA0 $yckn [expr {$xckn + $lc}] [expr {$yckn + $lc}]
    # CKP pad beside kA2, bridged to it
    $P\::li $xckp [expr {$ckp_y - 0.08}] [expr {$xckp + $lc}] [expr {$ckp_y + $lc + 0.08}]
    $P\::li $kA2 [expr {$ckp_y - 0.08}] [expr {$xckp + $lc}] [expr {$ckp_y + $lc + 0.08}]
    # D: stub left from k0 to the pin (1.61, 0.85)
    set dx [zu::tpl::xtrack 3]
    $P\::li [expr {$dx - 0.085}] 0.765 [expr {$k0 + $lc}] 0.935
    $P\::li [expr {$dx - 0.085}] [expr {2.21 - 0.085}] [expr {$k0 + $lc}] [expr {2.21 + 0.085}]
    # c2 pads: CKP down to its mcon at 0.51, CKN up to its mcon at 1.84
    set yCKP 0.51; set yCKN 1.84; set yM 1.45; set yRB 1.06; set yS 1.45; set yQ 0.51; set yMB 2.21; set ySFP 2.21
    $P\::li $x2p [expr {$yCKP - 0.085}] [expr {$x2p + $lc}] [expr {$y2n + $lc + 0.08}]
    $P\::li $x2p [expr {$y2p - 0.08}] [expr {$x2p + $lc}] [expr {$yCKN + 0.085}]
    # c3 MB pad, up to the MB run, run right to k4's drop
    set x3 [expr {$c3c - $lc / 2}]
    $P\::li $x3 [expr {$y3 - 0.08}] [expr {$x3 + $lc}] $mbr2
    $P\::li $x3 $mbr1 [expr {$k4 + $lc}] $mbr2
    # c4 RB pad (h li), down to the pin (3.45, 0.85)
    set x4 [expr {$c4c - $lc / 2}]
    $P\::li [expr {$x4 - 0.08}] $y4 [expr {$x4 + $lc + 0.08}] [expr {$y4 + $lc}]
    $P\::li [expr {$x4 - 0.08}] 0.765 [expr {$x4 + $lc + 0.08}] [expr {$y4 + $lc}]
    # c5 M pad, down to the M mcon
    set x5 [expr {$c5c - $lc / 2}]
    $P\::li [expr {$x5 - 0.08}] $y5 [expr {$x5 + $lc + 0.08}] [expr {$y5 + $lc}]
    $P\::li $x5 [expr {$yM - 0.085}] [expr {$x5 + $lc}] [expr {$y5 + $lc}]
    # p-break pads: CKP down to 0.51, CKN up to 1.84
    $P\::li $xpb [expr {$yCKP - 0.085}] [expr {$xpb + $lc}] [expr {$ypbn + $lc + 0.08}]
    $P\::li $xpb [expr {$ypbp - 0.08}] [expr {$xpb + $lc}] [expr {$yCKN + 0.085}]
    # c7n CKN pad, up to 1.84
    $P\::li $x7n [expr {$y7n - 0.08}] [expr {$x7n + $lc}] [expr {$yCKN + 0.085}]
    # c8 Q pad, down to 0.51
    set x8 [expr {$c8c - $lc / 2}]
    $P\::li $x8 [expr {$yQ - 0.085}] [expr {$x8 + $lc}] [expr {$y8 + $lc + 0.08}]
    # c9 RB pad, up to the RB mcon, and a stub right to RESET_B's second
    # router access point (6.67, 0.85)
    set x9 [expr {$c9c - $lc / 2}]
    $P\::li $x9 [expr {$y9 - 0.08}] [expr {$x9 + $lc}] [expr {$yRB + 0.085}]
    $P\::li $x9 0.765 [expr {[zu::tpl::xtrack 14] + 0.085}] 0.935
    # c10 S pad, up to the S mcon
    $P\::li $x10 [expr {$y10 - 0.08}] [expr {$x10 + $lc}] [expr {$yS + 0.085}]

    # ---- mcons and met1 ------------------------------------------------------
    # CKP 0.51: kA2 -> c2n -> p-break CKP pad
    dfrtp_1_run $yCKP [list $kA2 $x2p $xpb]
    # CKN 1.84: kA0 -> c2p -> p-break CKN pad -> c7n
    dfrtp_1_run $yCKN [list $kA0 $x2p $xpb $x7n]
    # M 1.485: k1 -> c5
    dfrtp_1_run $yM [list $k1 $x5]
    # RB 1.06: c4 -> c9
    dfrtp_1_run $yRB [list $x4 $x9]
    # MB 2.21: k4 -> k5b
    dfrtp_1_run $yMB [list $k4 $k5b]
    # SFP 2.21: k7 -> k9
    dfrtp_1_run $ySFP [list $k7 $k9]
    # S 1.49: k6 -> c10 pad
    dfrtp_1_run $yS [list $k6 $x10]
    # Q 0.51: c8 pad -> k10
    dfrtp_1_run $yQ [list $x8 $k10]

    # ---- pins -------------------------------------------------------------
    $P\::track_pin CLK 1 t2
    $P\::track_pin D 3 t2
    $P\::track_pin RESET_B 7 t2
    $P\::track_pin Q 16 t4
    $P\::supply_pins

    set npc [list [expr {0.845 - 0.1}] [expr {$y3 + $lc + 0.1}]]
    return [dict create width $width npc $npc]
}

# A met1 run centred on y through mcons centred on y at xs (mcon left
# edges): 0.29 x 0.23 over each mcon (met1.4, met1.5), 0.14 high between.
proc zu::gen::dfrtp_1_run {y xs} {
    set lc $::zu::paint::licon
    set y1 [expr {$y - $lc / 2.0}]
    foreach x $xs {
        ::zu::paint::mcon $x $y1
        ::zu::paint::m1 [expr {$x - 0.06}] [expr {$y1 - 0.03}] [expr {$x + $lc + 0.06}] [expr {$y1 + $lc + 0.03}]
    }
    if {[llength $xs] < 2} return
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.06}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + $lc + 0.06}]
    ::zu::paint::m1 $x1 [expr {$y - 0.07}] $x2 [expr {$y + 0.07}]
}
