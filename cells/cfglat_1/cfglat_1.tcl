# cells/cfglat_1/cfglat_1.tcl -- layout generator of zuloom__cfglat_1, the
# configuration latch (schematic: zuloom__cfglat_1.spice beside this file).
#
# Floor plan, left to right (one poly column = one n gate under one p gate):
#   n row:  XB -[A]- M -[RB]- VGND -[XB]- Q -[WLB]- A -[WL]- D  ||  VGND -[WL]- WLB
#   p row: VPWR-[A]- XB-[RB]- VPWR -[XB]- Q -[WL ]- A -[WLB]- D  || VPWR -[WL]- WLB
#          NAND2(A,RB)        Q inverter  feedback TG  write TG      WL inverter
# The n row needs one diffusion break: its diffusion graph has four odd nodes
# (WLB, VGND, D, XB), so no single chain holds all six nfets.  The two
# transmission gates cross (n gate WLB under p gate WL and vice versa), so
# their four gate halves are split poly, each with its own contact.
#
# Vertically: ndiff, then two rows of poly contacts (L, U), then pdiff.  li1
# runs vertically on contact and gate tracks; met1 runs horizontally on four
# tracks (T1 in the n row, TL and TU at the two contact rows, T4 in the p
# row).  The Q, A, D and WLB strips run straight from n to p and so block li1
# on the gate tracks beside them; gate tracks that carry li1 there (XB, both
# TG columns) get a wide gap (contacts 0.68 um apart) so that li1 fits
# between the strips; the other gaps are at the minimum (contact-gate 0.05,
# licon.11 for standard-cell gates).  Why 10 sites and not 6: see
# reports/unmet.txt.
namespace eval zu::gen {}

proc zu::gen::cfglat_1 {} {
    namespace upvar ::zu::paint licon lc
    set P ::zu::paint
    # ---- vertical plan (um) -------------------------------------------
    # ndiff 0.42 high, low enough that the first contact row is 0.19 above
    # it (licon.14) and high enough that li1 on its contacts stays 0.17
    # clear of the VGND li1 rail (and of a flipped row's).
    set nd_y1 0.295; set nd_y2 0.715
    # pdiff 0.42 high, 0.235 above the upper contact row (licon.9 + psdm.5a).
    set pd_y1 1.81;  set pd_y2 2.23
    set nc_y  0.37          ;# licon on ndiff (li1 0.29..0.62)
    set pc_y  1.905         ;# licon on pdiff (li1 1.825..2.155)
    set rowL  0.905         ;# lower poly-contact row (licon y)
    set rowU  1.405         ;# upper poly-contact row
    # met1 track y (mcon lower edge): in n row, at L, at U, in p row.
    set T1 0.41; set TL $rowL; set TU $rowU; set T4 $pc_y
    set poly_lo [expr {$nd_y1 - $zu::paint::endcap}]
    set poly_hi [expr {$pd_y2 + $zu::paint::endcap}]
    set padL_top [expr {$rowL + $lc + $zu::paint::poly_enc}]
    set padU_bot [expr {$rowU - $zu::paint::poly_enc}]

    # ---- horizontal plan: contact licon x (left edge) and gate x --------
    # k0..k10: contacts of the main chain; brk: li1 strip in the diffusion
    # break; p6, p7: contacts of the WL inverter.  gN: gate left edges.
    set k0  0.175; set g1 0.395; set k2 0.595; set g2 0.815; set k4 1.015
    set g3  1.365; set k6 1.695; set g4 2.045; set k8 2.375; set g5 2.755
    set k10 3.085; set brk 3.425; set p6 3.765; set g6 3.985; set p7 4.185
    set width [zu::tpl::width 10]
    set gl 0.15
    # gate-track licon x (centred on the gate)
    foreach g {g1 g2 g3 g4 g5} { set c$g [expr {[set $g] + $gl/2 - $lc/2}] }
    # The A and RB pads sit on neighbouring columns 0.42 apart: each is
    # shifted 0.03 away from the other so that its 0.33-wide poly pad keeps
    # 0.21 (poly.2) from the neighbour's gate.
    set cg1 [expr {$cg1 - 0.03}]
    set cg2 [expr {$cg2 + 0.03}]

    # ---- rails, wells ---------------------------------------------------
    $P\::rails $width
    $P\::wells $width

    # ---- diffusion ------------------------------------------------------
    set chain_x1 [expr {$k0 - $zu::paint::diff_enc}]
    set chain_x2 [expr {$k10 + $lc + $zu::paint::diff_enc}]
    set inv_x1   [expr {$p6 - $zu::paint::diff_enc}]
    set inv_x2   [expr {$p7 + $lc + $zu::paint::diff_enc}]
    foreach {x1 x2} [list $chain_x1 $chain_x2 $inv_x1 $inv_x2] {
        $P\::diff ndiff $x1 $x2 $nd_y1 $nd_y2
        $P\::diff pdiff $x1 $x2 $pd_y1 $pd_y2
    }
    # The Q inverter drives the pin, so it is wider where the row allows:
    # its diffusion grows into the free space below the ndiff row (to poly
    # 0.105 from the cell edge) and above the pdiff row (up to the top of the
    # contacts' li1 room), between its two contacts and 0.075 (poly.4) clear
    # of the neighbouring gates.
    set nq_y1 0.235;  set pq_y2 2.41
    set q_x1 [expr {$k4 + 0.025}]; set q_x2 [expr {$k6 + $lc - 0.025}]
    $P\::diff ndiff $q_x1 $q_x2 $nq_y1 $nd_y1
    $P\::diff pdiff $q_x1 $q_x2 $pd_y2 $pq_y2

    # ---- gates ----------------------------------------------------------
    # Shared columns: A, RB, WL inverter: one poly from n to p.
    foreach g [list $g1 $g2 $g6] {
        set x2 [expr {$g + $gl}]
        $P\::gate n $g $x2 $nd_y1 $nd_y2 $poly_lo $poly_hi
        $P\::gate p $g $x2 $pd_y1 $pd_y2 $poly_lo $poly_hi
    }
    # XB column: the wider Q inverter (n 0.48, p 0.60).
    set x2 [expr {$g3 + $gl}]
    set q_plo [expr {$nq_y1 - $zu::paint::endcap}]
    set q_phi [expr {$pq_y2 + $zu::paint::endcap}]
    $P\::gate n $g3 $x2 $nq_y1 $nd_y2 $q_plo $q_phi
    $P\::gate p $g3 $x2 $pd_y1 $pq_y2 $q_plo $q_phi
    # Split columns of the transmission gates: n half up to its L pad, p
    # half down to its U pad.
    foreach g [list $g4 $g5] {
        set x2 [expr {$g + $gl}]
        $P\::gate n $g $x2 $nd_y1 $nd_y2 $poly_lo $padL_top
        $P\::gate p $g $x2 $pd_y1 $pd_y2 $padU_bot $poly_hi
    }
    # Poly contacts: A (g1) at U, RB (g2) at L, XB (g3) at U (clear of the
    # RB pad), TG n halves at L, TG p halves at U, and the WL inverter's
    # shifted left over its VGND/VPWR contact column (free of li1 between the
    # rows, while its right neighbour is the WLB strip) at L.
    $P\::polycont $cg1 $rowU
    $P\::polycont $cg2 $rowL
    $P\::polycont $cg3 $rowU
    $P\::polycont $cg4 $rowL
    $P\::polycont $cg4 $rowU
    $P\::polycont $cg5 $rowL
    $P\::polycont $cg5 $rowU
    $P\::polycont $p6 $rowL

    # ---- diffusion contacts and their li1 ---------------------------------
    set nli1 [expr {$nc_y - $zu::paint::li_enc}]
    set nli2 [expr {$nc_y + $lc + $zu::paint::li_enc}]
    set pli1 [expr {$pc_y - $zu::paint::li_enc}]
    set pli2 [expr {$pc_y + $lc + $zu::paint::li_enc}]
    set h $zu::tpl::height
    # n contacts: rails go down to the VGND rail; the rest are strips.
    foreach x [list $k0 $k4 $k6 $k8 $k10 $p6 $p7] { $P\::diffcont n $x $nc_y }
    foreach x [list $k0 $k2 $k4 $k6 $k8 $k10 $p6 $p7] { $P\::diffcont p $x $pc_y }
    foreach x [list $k4 $p6] { $P\::li $x 0 [expr {$x + $lc}] $nli2 }
    foreach x [list $k0 $k4 $p6] { $P\::li $x $pli1 [expr {$x + $lc}] $h }
    # XB, n side: up to its TL mcon.
    $P\::li $k0 $nli1 [expr {$k0 + $lc}] [expr {$TL + $lc + $zu::paint::li_enc}]
    # XB, p side: its own pad in the p row (T4 mcon).
    $P\::li $k2 $pli1 [expr {$k2 + $lc}] $pli2
    # Q, A, D and WLB: n to p straight up (crossing strips).
    foreach x [list $k6 $k8 $k10 $p7] { $P\::li $x $nli1 [expr {$x + $lc}] $pli2 }

    # ---- gate li1 -----------------------------------------------------------
    set liL1 [expr {$rowL - $zu::paint::li_enc}]
    set liL2 [expr {$rowL + $lc + $zu::paint::li_enc}]
    set liU1 [expr {$rowU - $zu::paint::li_enc}]
    set liU2 [expr {$rowU + $lc + $zu::paint::li_enc}]
    # A pad (U) and RB pad (L; the RESET_B pin, a little taller for li.6 area).
    $P\::li $cg1 $liU1 [expr {$cg1 + $lc}] $liU2
    $P\::li $cg2 [expr {$liL1 - 0.015}] [expr {$cg2 + $lc}] [expr {$liL2 + 0.015}]
    # XB track on g3: from its TL mcon up to its T4 mcon.
    $P\::li $cg3 $liL1 [expr {$cg3 + $lc}] $pli2
    # TG column g4: n half (WLB) at L; p half (WL) from U up to T4.
    $P\::li $cg4 $liL1 [expr {$cg4 + $lc}] $liL2
    $P\::li $cg4 $liU1 [expr {$cg4 + $lc}] $pli2
    # TG column g5: n half (WL) from L down to T1; p half (WLB) at U.
    $P\::li $cg5 $T1 [expr {$cg5 + $lc}] $liL2
    $P\::li $cg5 $liU1 [expr {$cg5 + $lc}] $liU2
    # WL strip in the break (T1 to T4), joined at L to the WL inverter's pad.
    $P\::li $brk $T1 [expr {$brk + $lc}] [expr {$T4 + $lc}]
    $P\::li $brk $rowL [expr {$p6 + $lc}] [expr {$rowL + $lc}]
    $P\::li $p6 $liL1 [expr {$p6 + $lc}] $liL2

    # ---- mcons and met1 tracks --------------------------------------------
    set e $zu::paint::m1_enc_dir
    set e3 $zu::paint::m1_enc
    set std [list $e $e $e3]        ;# 0.23 high, 0.06 past the end mcons
    set tall [list $e3 $e3 $e]      ;# 0.29 high, 0.03 past the end mcons
    cfglat_1_run $T1 $std  [list $cg5 $brk]           ;# WL (write TG n gate)
    cfglat_1_run $TL $std  [list $k0 $cg3]            ;# XB (n contact to XB gate)
    cfglat_1_run $TL $std  [list $cg4 $p7]            ;# WLB (feedback TG n gate)
    cfglat_1_run $TU $tall [list $cg1 $k8]            ;# A (storage node to NAND)
    cfglat_1_run $TU $tall [list $cg5 $p7]            ;# WLB (write TG p gate)
    cfglat_1_run $T4 $std  [list $k2 $cg3]            ;# XB (p contact to XB gate)
    cfglat_1_run $T4 $std  [list $cg4 $brk]           ;# WL (feedback TG p gate)

    # ---- pins -------------------------------------------------------------
    # Each signal pin gets a 0.17 um label box centred on a router track
    # (x = 0.23 + 0.46k, y on a named y track), on li1 of its net; where the
    # net's li1 misses the track centre, a stub of li1 reaches it.
    # (Stubs are painted before their labels: Magic clips a new label's box
    # to the paint already under it.)
    # Q: stub left from its n contact over the Q inverter's gate to x 1.61.
    set qx [zu::tpl::xtrack 3]
    $P\::li [expr {$qx - 0.085}] $nli1 $k6 $nli2
    cfglat_1_label Q 3 t1
    # D: stub left from its p contact (the gate track beside it is free in
    # the p row) to x 2.99, tall enough for the label on t6.
    set dx [zu::tpl::xtrack 6]; set dy [zu::tpl::y t6]
    $P\::li [expr {$dx - 0.085}] $pli1 [expr {$k10 + $lc}] [expr {$dy + 0.085}]
    cfglat_1_label D 6 t6
    # RESET_B: stub left from its pad at row L to x 0.69 on t2; it joins
    # the pad at the pad's left edge only (0.17 from the corner of the VGND
    # contact strip below right, li.3) and rises 0.17 into the pad so that
    # the joint is a full li1 width (li.1).
    set rx [zu::tpl::xtrack 1]; set ry [zu::tpl::y t2]
    $P\::li [expr {$rx - 0.085}] [expr {$ry - 0.085}] [expr {$cg2 + 0.005}] [expr {$liL1 - 0.015 + $lc}]
    cfglat_1_label RESET_B 1 t2
    # WL: the WL inverter's pad li1, widened right to x 3.91 and up to t3.
    set wx [zu::tpl::xtrack 8]; set wy [zu::tpl::y t3]
    $P\::li $p6 $liL1 [expr {$wx + 0.085}] [expr {$wy + 0.085}]
    cfglat_1_label WL 8 t3
    $P\::pin VGND    metal1 0.145 -0.085 0.315 0.085
    $P\::pin VPWR    metal1 0.145 [expr {$h - 0.085}] 0.315 [expr {$h + 0.085}]
    $P\::pin VNB     pwell  0.145 -0.085 0.315 0.085
    $P\::pin VPB     nwell  0.145 [expr {$h - 0.085}] 0.315 [expr {$h + 0.085}]

    # Bands the leaf writes as mask hints: NPC over both contact rows.
    set npc [list [expr {$rowL - 0.1}] [expr {$rowU + $lc + 0.1}]]
    return [dict create width $width npc $npc]
}

# A met1 run on one horizontal track through mcons at xs (mcon left edges),
# at mcon height y.  ends = {left right vertical} met1 overlap of the end
# mcons: 0.06 past the ends and 0.03 above/below (0.23 high), or 0.03 past
# the ends and 0.06 above/below (0.29 high) where two runs meet end to end.
proc zu::gen::cfglat_1_run {y ends xs} {
    set lc $::zu::paint::licon
    foreach x $xs { ::zu::paint::mcon $x $y }
    lassign $ends el er ev
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - $el}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + $lc + $er}]
    ::zu::paint::m1 $x1 [expr {$y - $ev}] $x2 [expr {$y + $lc + $ev}]
}

# A signal pin label: a 0.17 um li1 box centred on x track k and named y
# track t; returns the centre {x y}.
proc zu::gen::cfglat_1_label {name k t} {
    set x [zu::tpl::xtrack $k]; set y [zu::tpl::y $t]
    ::zu::paint::pin $name locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    return [list $x $y]
}
