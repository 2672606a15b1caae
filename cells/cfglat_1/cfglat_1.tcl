# cells/cfglat_1/cfglat_1.tcl -- layout generator of zuloom__cfglat_1, the
# configuration latch (schematic: zuloom__cfglat_1.spice beside this file).
#
# Floor plan, left to right (one poly column = one n gate under one p gate;
# k* diffusion contact columns, g* gate columns):
#   n row:  XB -[A]- M  -[RB]- VGND -[XB]- Q -[WLB]- A -[WL ]- D  ||  WLB -[WL]- VGND
#   p row: VPWR-[A]- XB -[RB]- VPWR -[XB]- Q -[WL ]- A -[WLB]- D  ||  WLB -[WL]- VPWR
#   cols:  k0   g1   k2   g2   k4    g3   k6  g4    k8  g5    k10 pocket p6 g6  p7
#          NAND2(A,RB)          Q inverter  feedback TG  write TG       WL inverter
# The n row needs one diffusion break: its diffusion graph has four odd nodes
# (WLB, VGND, D, XB), so no single chain holds all six nfets.  The break sits
# at D, the end of both rows' main chains, and is the one routing pocket.
#
# The transmission gates cross (n gate WLB under p gate WL at g4, n WL under
# p WLB at g5).  Of their four gate halves only one is contacted inside the
# gates (g4p, WL, row U); the other three are joined in poly:
#   - low bar (WL):  g5n runs right, under the D strip and the pocket, into
#     the WL inverter's gate g6;
#   - mid bar (WLB): g4n rises, runs right under the A strip, takes g5p on
#     the way and ends in a poly contact in the pocket, whose li1 is the WLB
#     strip p6 beside it (WLB is the inverter's output, so no wire at all).
# The p row sits higher than a plain cell's (pdiff from 1.98) so that three
# poly levels fit between the rows (low bar, mid bar, row-U pads), each
# 0.21 (poly.2) from the next.
#
# Wiring: li1 vertical on contact and gate columns, met1 horizontal on two
# tracks: TL (y 0.85: A, from the NAND's A pad to the A strip) and TU (row U:
# XB, from the XB diffusions to the XB pad; WL, from the g4p pad to the WL
# pad beside g6).  Every n-to-p li1 strip (Q, A, D, WLB) is a node of its
# own column; the only gate pads between strips (g3 XB, g4p WL) have their
# neighbours 0.34 um away (0.17 li1 + 0.17 space), the gaps at the minimum
# elsewhere, except: XB leaves k0 up the cell's left edge (li1 0.085 from
# it), shifting g1 right by 0.04 so that g1's pad clears it; g1's and g2's
# pads sit side by side at row L, 0.21 apart (g2 0.06 further right).
# Router pin access (zu::pin_access, tests/cell_pinaccess.test): the router
# reaches an li1 pin through an mcon whose met1 pad (0.29 x 0.23) must keep
# 0.14 from the cell's met1, on a track crossing (x 0.23 + 0.46k, y 0.17 +
# 0.34j).  TL therefore sits centred on the met1 track y 0.85 and is only
# 0.14 high between its mcons, leaving y 0.51 and 1.19 free beside it; pins
# get li1 stubs onto free crossings: D (2.99, 0.85) (2.99, 2.21), RESET_B
# (1.15, 1.19), WL (3.91, 1.19) (3.91, 1.53), Q (1.61, 0.51) (1.61, 2.21).
# Why 9 sites and not 6: see reports/unmet.txt.
namespace eval zu::gen {}

proc zu::gen::cfglat_1 {} {
    namespace upvar ::zu::paint licon lc
    set P ::zu::paint
    set h $zu::tpl::height
    set gl $zu::tpl::lmin
    set cg 0.05                 ;# diffusion licon to gate (standard-cell licon.11)
    set lie $zu::paint::li_enc  ;# 0.08
    set sp 0.17                 ;# li1 spacing (li.3), li1 width (li.1)

    # ---- vertical plan (um) -------------------------------------------
    # ndiff 0.42 high: its contacts' li1 0.17 clear of the VGND li1 rail.
    set nd_y1 0.295; set nd_y2 0.715
    # pdiff 0.42 high, raised (endcap top 2.53, 0.19 under the top edge)
    # to leave room for three poly levels in between.
    set pd_y1 1.98;  set pd_y2 2.40
    set nc_y  0.37              ;# licon on ndiff (li1 0.29..0.62)
    set pc_y  2.105             ;# licon on pdiff (li1 2.025..2.355)
    set rowL  0.905             ;# row-L poly licon: 0.19 above ndiff (licon.14)
    set rowU  1.56              ;# row-U poly licon: pads 0.21 above the mid bar
    set lowbar {0.79 0.94}      ;# WL bar: 0.075 above ndiff (poly.4)
    set midbar {1.15 1.30}      ;# WLB bar: 0.21 above the low bar
    set rowM  1.20              ;# pocket licon on the mid bar (h pad 1.15..1.42)
    set poly_lo [expr {$nd_y1 - $zu::paint::endcap}]
    set poly_hi [expr {$pd_y2 + $zu::paint::endcap}]

    # ---- horizontal plan: contact licon x (left edge), gate x (left edge) --
    set k0  0.175
    set g1  0.435               ;# k0's XB li1 at 0.085..0.255, then 0.17, then g1's pad li1
    set k2  [expr {$g1 + $gl + $cg}]
    # g2: its pad (row L, 0.27 wide) 0.21 (poly.2) from g1's.
    set g2  [expr {$g1 + $gl/2 + 0.135 + 0.21 + 0.135 - $gl/2}]
    set k4  [expr {$g2 + $gl + $cg}]
    set g3  [expr {$k4 + $lc + $cg}]
    # Q strip 0.34 (centre to centre) from g3's pad and from g4's.
    set k6  [expr {$g3 + $gl/2 + 0.34 - $lc/2}]
    set g4  [expr {$k6 + $lc/2 + 0.34 - $gl/2}]
    set k8  [expr {$g4 + $gl/2 + 0.34 - $lc/2}]
    set g5  [expr {$k8 + $lc + $cg}]
    set k10 [expr {$g5 + $gl + $cg}]
    # Pocket: the WLB poly contact, its li1 0.17 clear of the D strip.
    set kp  [expr {$k10 + $lc + $sp}]
    # p6: the diffusion restarts 0.27 after D's (diff.3) and a little further
    # so that the D pin stub (to x 2.99) keeps 0.17 from the WLB strip.
    set p6  [expr {max($k10 + $lc + 0.04 + 0.27 + 0.04, [zu::tpl::xtrack 6] + 0.085 + $sp)}]
    # g6: 0.21 (poly.2) from the pocket's pad (h pad, 0.08 past the licon).
    set g6  [expr {max($p6 + $lc + $cg, $kp + $lc + 0.08 + 0.21)}]
    set p7  [expr {$g6 + $gl + $cg}]
    set width [zu::tpl::width 9]
    foreach v {k0 g1 k2 g2 k4 g3 k6 g4 k8 g5 k10 kp p6 g6 p7} { set $v [expr {round([set $v] * 200) / 200.0}] }
    if {$p7 + $lc + 0.04 + 0.135 > $width + 1e-9} { error "cfglat_1: plan is [expr {$p7 + $lc + 0.175}] um wide, over $width" }

    # ---- rails, wells ---------------------------------------------------
    $P\::rails $width
    $P\::wells $width

    # ---- diffusion ------------------------------------------------------
    set de $zu::paint::diff_enc
    foreach {x1 x2} [list [expr {$k0 - $de}] [expr {$k10 + $lc + $de}] [expr {$p6 - $de}] [expr {$p7 + $lc + $de}]] {
        $P\::diff ndiff $x1 $x2 $nd_y1 $nd_y2
        $P\::diff pdiff $x1 $x2 $pd_y1 $pd_y2
    }
    # The Q inverter drives the pin, so its diffusion grows 0.06 below the
    # ndiff row (n 0.48; endcap 0.105 from the bottom edge) and 0.08 above
    # the pdiff row (p 0.50; endcap 0.11 under the top edge).  The notch must
    # reach 0.25 past its gate on the source side (poly.7), which the 0.27
    # between g2 and g3 cannot hold with 0.075 (poly.4) to spare, so it spans
    # the RESET_B gate as well (RESET_B's two devices get the same widths):
    # from 0.25 left of g2 (0.08 clear of g1) to 0.25 right of g3.
    set nq_y1 0.235; set pq_y2 2.48
    set q_x1 [expr {$g2 - 0.25}]; set q_x2 [expr {$g3 + $gl + 0.25}]
    $P\::diff ndiff $q_x1 $q_x2 $nq_y1 $nd_y1
    $P\::diff pdiff $q_x1 $q_x2 $pd_y2 $pq_y2

    # ---- gates ----------------------------------------------------------
    # Whole columns at the row heights: A (NAND), WL (inverter).
    foreach g [list $g1 $g6] {
        $P\::gate n $g [expr {$g + $gl}] $nd_y1 $nd_y2 $poly_lo $poly_hi
        $P\::gate p $g [expr {$g + $gl}] $pd_y1 $pd_y2 $poly_lo $poly_hi
    }
    # RB and XB over the wider notch: endcaps 0.105 from the edges.
    foreach g [list $g2 $g3] {
        set lo [expr {$nq_y1 - $zu::paint::endcap}]; set hi [expr {$pq_y2 + $zu::paint::endcap}]
        $P\::gate n $g [expr {$g + $gl}] $nq_y1 $nd_y2 $lo $hi
        $P\::gate p $g [expr {$g + $gl}] $pd_y1 $pq_y2 $lo $hi
    }
    # Split columns of the transmission gates.
    lassign $lowbar lb1 lb2
    lassign $midbar mb1 mb2
    set padU_bot [expr {$rowU - $zu::paint::poly_enc}]   ;# h pad at U
    $P\::gate n $g4 [expr {$g4 + $gl}] $nd_y1 $nd_y2 $poly_lo $mb2     ;# WLB, up to the mid bar
    $P\::gate p $g4 [expr {$g4 + $gl}] $pd_y1 $pd_y2 $padU_bot $poly_hi ;# WL, down to its pad
    $P\::gate n $g5 [expr {$g5 + $gl}] $nd_y1 $nd_y2 $poly_lo $lb2     ;# WL, up to the low bar
    $P\::gate p $g5 [expr {$g5 + $gl}] $pd_y1 $pd_y2 $mb1 $poly_hi     ;# WLB, down to the mid bar
    # Bars: WL from g5 into g6; WLB from g4 through g5 to the pocket pad.
    $P\::poly $g5 $lb1 [expr {$g6 + $gl}] $lb2
    $P\::poly $g4 $mb1 [expr {$kp + $lc}] $mb2
    # Poly contacts.  v pads (0.27 wide) where a neighbouring gate is 0.42
    # away; h pads (0.27 high) where poly runs 0.21 above or below.
    $P\::polycont [expr {$g1 + $gl/2 - $lc/2}] $rowL v   ;# A
    $P\::polycont [expr {$g2 + $gl/2 - $lc/2}] $rowL v   ;# RB
    $P\::polycont [expr {$g3 + $gl/2 - $lc/2}] $rowU v   ;# XB
    $P\::polycont [expr {$g4 + $gl/2 - $lc/2}] $rowU h   ;# WL (feedback p gate)
    $P\::polycont $kp $rowM h                            ;# WLB (pocket)
    $P\::polycont $p7 $rowL v                            ;# WL, on a stub right of g6
    $P\::poly [expr {$g6 + $gl}] [expr {$rowL - 0.08}] [expr {$p7 + $lc/2}] [expr {$rowL + $lc + 0.08}]
    foreach v {cg1 cg2 cg3 cg4} g [list $g1 $g2 $g3 $g4] { set $v [expr {$g + $gl/2 - $lc/2}] }

    # ---- diffusion contacts and their li1 ---------------------------------
    set nli1 [expr {$nc_y - $lie}]; set nli2 [expr {$nc_y + $lc + $lie}]
    set pli1 [expr {$pc_y - $lie}]; set pli2 [expr {$pc_y + $lc + $lie}]
    # k0's n contact sits 0.015 lower (0.06 inside the diffusion's bottom,
    # licon.5c, as it is only 0.04 inside its left end) so that the A pad
    # beside it can reach down to the TL mcon (see TL below): li1 corner to
    # corner 0.179, not 0.166.
    set nc0_y [expr {$nd_y1 + 0.06}]
    $P\::diffcont n $k0 $nc0_y
    foreach x [list $k4 $k6 $k8 $k10 $p6 $p7] { $P\::diffcont n $x $nc_y }
    foreach x [list $k0 $k2 $k4 $k6 $k8 $k10 $p6 $p7] { $P\::diffcont p $x $pc_y }
    # Rails: VGND (n) at k4, p7; VPWR (p) at k0, k4, p7.
    foreach x [list $k4 $p7] { $P\::li $x 0 [expr {$x + $lc}] $nli2 }
    foreach x [list $k0 $k4 $p7] { $P\::li $x $pli1 [expr {$x + $lc}] $h }
    # Q, A, D, WLB: n to p straight up.
    foreach x [list $k6 $k8 $k10 $p6] { $P\::li $x $nli1 [expr {$x + $lc}] $pli2 }

    # ---- gate li1, mcons, met1 ------------------------------------------------
    set liL1 [expr {$rowL - $lie}]; set liL2 [expr {$rowL + $lc + $lie}]
    set liU1 [expr {$rowU - $lie}]; set liU2 [expr {$rowU + $lc + $lie}]
    # XB, n side: from k0's contact up the left edge (0.085 from it), past
    # g1's pad, to the TU mcon.
    $P\::li $k0 [expr {$nc0_y - $lie}] [expr {$k0 + $lc}] [expr {$nc0_y + $lc + $lie}]
    $P\::li 0.085 [expr {$nc0_y - $lie}] [expr {0.085 + $lc}] [expr {$rowU + $lc}]
    $P\::li 0.085 [expr {$liL2 + $sp}] [expr {$k0 + $lc}] [expr {$rowU + $lc}]
    # XB, p side: from k2's contact down to the TU mcon.
    $P\::li $k2 $rowU [expr {$k2 + $lc}] $pli2
    # Gate pads.
    # A's pad reaches down to the TL mcon (TL below).
    set tl_y [expr {[zu::tpl::y t2] - $lc / 2}]
    $P\::li $cg1 $tl_y [expr {$cg1 + $lc}] $liL2
    $P\::li $cg2 $liL1 [expr {$cg2 + $lc}] $liL2
    $P\::li $cg3 $liU1 [expr {$cg3 + $lc}] $liU2
    $P\::li $cg4 $liU1 [expr {$cg4 + $lc}] $liU2
    # WLB pocket pad, joined to the WLB strip p6.
    $P\::li $kp [expr {$rowM - $lie}] [expr {$p6 + $lc}] [expr {$rowM + $lc + $lie}]
    # WL: p7's column between the rails' contacts, pad at L up to the TU mcon.
    $P\::li $p7 $liL1 [expr {$p7 + $lc}] [expr {$rowU + $lc}]

    set e  $zu::paint::m1_enc_dir    ;# 0.06 past the end mcons
    set e3 $zu::paint::m1_enc        ;# 0.03 above and below
    # TL: A, from the NAND's A pad to the A strip.  Its mcons sit centred on
    # the met1 track t2 (y 0.85) and between them the run is met1's minimum
    # width (0.14) on that track, so that it blocks no other track: a router
    # via's met1 pad (0.23 high) on t1 (y 0.51: Q) or t3 (y 1.19: RESET_B)
    # keeps 0.155 from it (met1 spacing 0.14).  With the run 0.23 high at
    # y 0.875-1.105 (as before) RESET_B, under it, had no access point.
    cfglat_1_run $tl_y $e $e3 [list $cg1 $k8] 0.14
    cfglat_1_run $rowU $e $e3 [list $k0 $k2 $cg3]        ;# TU: XB (both diffusions to the XB pad)
    cfglat_1_run $rowU $e $e3 [list $cg4 $p7]            ;# TU: WL (g4p pad to the WL pad)

    # ---- pins -------------------------------------------------------------
    # Each signal pin gets a 0.17 um label box centred on a router track
    # (x = 0.23 + 0.46k, y on a named y track), on li1 of its net; where the
    # net's li1 misses the track centre, a stub of li1 reaches it.  (Stubs
    # are painted before their labels: Magic clips a new label's box to the
    # paint already under it.)
    # Q: stub left from its n contact, over the Q nfet's gate, to x 1.61.
    set qx [zu::tpl::xtrack 3]
    $P\::li [expr {$qx - 0.085}] [expr {[zu::tpl::y t1] - 0.085}] $k6 [expr {[zu::tpl::y t1] + 0.085}]
    $P\::track_pin Q 3 t1
    # A second router access point for Q: the same stub on t6 (y 2.21), in
    # the free met1 band between the TU runs and the VPWR rail.
    $P\::li [expr {$qx - 0.085}] [expr {[zu::tpl::y t6] - 0.085}] $k6 [expr {[zu::tpl::y t6] + 0.085}]
    # D: stub right from its strip, under the pocket pad, to x 2.99 on t2.
    set dx [zu::tpl::xtrack 6]; set dy [zu::tpl::y t2]
    $P\::li $k10 [expr {$dy - 0.085}] [expr {$dx + 0.085}] [expr {$dy + 0.085}]
    $P\::track_pin D 6 t2
    # A second access point for D: a stub on t6 (y 2.21), 0.21 clear of the
    # WLB strip p6.
    $P\::li $k10 [expr {[zu::tpl::y t6] - 0.085}] [expr {$dx + 0.085}] [expr {[zu::tpl::y t6] + 0.085}]
    # RESET_B: its pad grown up to t3 and right to x 1.15 (free of li1
    # there: k4's li1 stops at the rows).  Its one router access point is
    # (1.15, 1.19): the via's met1 pad (0.29 x 0.23) sits 0.155 above the thin
    # TL run and 0.225 below TU.  It has no second: the A pad, k4's rail
    # straps and the XB run box its li1 in on every other track.
    set rx [zu::tpl::xtrack 2]; set ry [zu::tpl::y t3]
    $P\::li $cg2 $liL1 [expr {$cg2 + $lc}] [expr {$ry + 0.085}]
    $P\::li $cg2 [expr {$ry - 0.085}] [expr {$rx + 0.085}] [expr {$ry + 0.085}]
    $P\::track_pin RESET_B 2 t3
    # WL: its li1 widened right to x 3.91 from t3 to t4 (two access points:
    # y 1.19 and 1.53; 0.145 from the cell's right edge).
    set wx [zu::tpl::xtrack 8]; set wy [zu::tpl::y t3]
    $P\::li $p7 [expr {$wy - 0.085}] [expr {$wx + 0.085}] [expr {[zu::tpl::y t4] + 0.085}]
    $P\::track_pin WL 8 t3
    $P\::supply_pins

    # Bands the leaf writes as mask hints: NPC over every poly contact row.
    set npc [list [expr {$rowL - 0.1}] [expr {$rowU + $lc + 0.1}]]
    return [dict create width $width npc $npc]
}

# A met1 run on one horizontal track through mcons at xs (mcon left edges),
# at mcon height y: 0.06 past the end mcons, 0.03 above and below (0.23 high).
# With thin (a height), the run is 0.23 high only over each mcon (0.06 past
# it left and right) and thin high between, centred on the mcons.
proc zu::gen::cfglat_1_run {y el ev xs {thin {}}} {
    set lc $::zu::paint::licon
    foreach x $xs { ::zu::paint::mcon $x $y }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - $el}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + $lc + $el}]
    if {$thin eq ""} {
        ::zu::paint::m1 $x1 [expr {$y - $ev}] $x2 [expr {$y + $lc + $ev}]
        return
    }
    foreach x $xs { ::zu::paint::m1 [expr {$x - $el}] [expr {$y - $ev}] [expr {$x + $lc + $el}] [expr {$y + $lc + $ev}] }
    set yc [expr {$y + $lc / 2.0}]
    ::zu::paint::m1 $x1 [expr {$yc - $thin / 2.0}] $x2 [expr {$yc + $thin / 2.0}]
}
