# cells/tgmux2_1/tgmux2_1.tcl -- layout generator of zuloom__tgmux2_1, a
# transmission-gate 2:1 mux with its own select inverter (schematic:
# zuloom__tgmux2_1.spice beside this file).
#
# Floor plan, left to right (one poly column = one n gate under one p gate;
# k* diffusion contact columns, g* gate columns), one unbroken diffusion a row
# (its graph has two odd nodes, SB and X, so one chain holds all six devices):
#   n row:  SB -[S ]- VGND -[A0]- A0B -[SB]- M -[S ]- A1B -[A1]- VGND -[M]- X
#   p row:  SB -[S ]- VPWR -[A0]- A0B -[S ]- M -[SB]- A1B -[A1]- VPWR -[M]- X
#   cols:   k0  g1    k1    g2    k2   g3  k3  g4    k4   g5    k5  g6  k6
#           select inv   A0 inv    A0 gate  A1 gate   A1 inv     output inv
# The two transmission gates cross: g3 is SB under S, g4 is S under SB, with
# M's strip k3 between them.  In poly and li1 alone one of the four gate
# halves is always shut in (the SB and S paths cross, and M's strip splits
# the pair), so:
#   - SB, band bar:  g3n rises, runs right under M's strip into g4p (which
#     continues up through its pfet); SB reaches it from the select
#     inverter's k0 strip over met1 on the top track, dropped onto a poly
#     contact on g4p's top end (TG1p sits low, TG0p high, so only g4p's top
#     is free above the p row);
#   - S, top bar:   a poly bar under the VPWR rail (0.105 from the cell's
#     edge) joins g1's top to g3p's top, over g2p's short top end; TG0p sits
#     high (1.97-2.39) so that the SB bar passes 0.41 under its gate end,
#     and low enough (0.075) for the top bar to pass over its diffusion;
#   - S, shut-in half: g4n (under the SB bar) gets the poly contact S_R,
#     and a met1 run on the t2 side joins it to S's pin contact on g1.
# M reaches the output gate g6 over met1 (its strip would otherwise cross
# A1B's); the pins A0, S and M's gate contact share the band's one contact
# row (col2's 0.65 nfet and the low pfets leave one row).
# Clearances that set the width (each from the sky130 rules Magic and the
# KLayout deck check): A0's contact sits centred on g2, so A0B's strip k2
# jogs right around it; M's strip jogs left around S_R; the chain
# A0 li1 - k2 jog - M jog - S_R li1 - col5's 0.65 ndiff (0.19 from S_R's
# poly licon) fixes g5; A1's poly contact on g5's top keeps 0.19 from the
# output pfet's 1.00 diffusion, which fixes g6.  The diffusion widens where
# a 0.65 device meets a 0.42 one (0.25 past the wider gate, 0.075 from the
# narrower: poly.7, poly.4), and steps between TG0p (high) and its low
# neighbours through a 0.185 connector (diff 0.15 wide at least).
# Pins on li1 at router track crossings: S (0.69, 1.19), A0 (1.15, 1.19),
# A1 (g5 on a track, 2.21; a second access point at 1.87), X (on its strip).
namespace eval zu::gen {}

proc zu::gen::tgmux2_1 {} {
    namespace upvar ::zu::paint licon lc
    set P ::zu::paint
    set h $zu::tpl::height
    set gl $zu::tpl::lmin
    set sp 0.17                 ;# li1 spacing (li.3) and width (li.1)
    set pc 0.19                 ;# poly licon to ndiff (licon.14)
    set pcp 0.235               ;# poly licon to pdiff (licon.9 with psdm.5a)
    set ov 0.25                 ;# diffusion past the wider gate (poly.7)
    set pd 0.075                ;# poly to diffusion (poly.4)
    set r5 {{x} {expr {round($x * 200) / 200.0}}}

    # ---- vertical plan (um) --------------------------------------------
    set nb 0.235                ;# ndiff bottom: poly endcap 0.105 above the edge
    set n42 0.655; set n65 0.885
    set pb 1.5                  ;# low pfets 1.50-1.92 (the SB bar passes 0.075 under)
    set p42 1.92
    set p3b 1.97; set p3t 2.39  ;# TG0p, high
    set p6b 1.485; set p6t 2.485 ;# output pfet 1.00
    set poly_lo [expr {$nb - $zu::paint::endcap}]
    set poly_hi [expr {$p6t + $zu::paint::endcap}]
    set ncy 0.335               ;# licon on ndiff: its li1 0.17 over the VGND rail's
    set pcy 1.595               ;# licon on pdiff
    set row 1.075               ;# the band's contact row: 0.19 over the 0.65 ndiff
    set srow [expr {$n42 + $pc}] ;# S_R on g4n: 0.19 over TG1n
    set bar1 [expr {$srow + $lc + 0.05 + 0.21}]   ;# SB bar: 0.21 over S_R's h pad
    set bar2 [expr {$bar1 + $gl}]
    set trow [expr {$p42 + $pcp}] ;# top contacts: 0.235 over the low pfets
    set tb1 [expr {$poly_hi - $gl}] ;# S top bar, 0.105 under the edge
    if {abs($pb - $bar2 - $pd) > 1e-9} { error "tgmux2_1: SB bar top $bar2 is not $pd under the pfets at $pb" }
    if {$p3t + $pd > $tb1 + 1e-9} { error "tgmux2_1: TG0p top $p3t within $pd of the S top bar $tb1" }
    if {$p3b - $zu::paint::endcap - $bar2 < 0.21 - 1e-9} { error "tgmux2_1: g3p's end within 0.21 of the SB bar" }

    # ---- horizontal plan: gate left edges g*, contact licon left edges --
    # g1 centred on the x track 0.69 (S's pin and contact there); g2 0.48
    # further (two centred v pads 0.21 apart), which also gives the n step
    # its 0.325.
    set g1 [expr {[zu::tpl::xtrack 1] - $gl / 2}]
    set g2 [expr {$g1 + 0.48}]
    set g3 [expr {$g2 + $gl + 0.335}]            ;# n step; k2p inside its low part
    set g4 [expr {$g3 + $gl + 0.335}]            ;# p staircase: M's licon in B34
    set g1c [expr {$g1 + $gl / 2}]; set g2c [expr {$g2 + $gl / 2}]
    set k0 0.215
    set k1 [expr {$g1 + $gl + 0.05}]
    set k2 [expr {$g2 + $gl + 0.05}]
    set k3 [expr {$g3 + $gl + $pd + 0.04}]       ;# in the connector, 0.04 inside
    # The rigid chain across the band at the contact row.
    set a0l [expr {$g2c - $lc / 2 - 0.02}]        ;# A0 li1, widened left for its label
    set a0r [expr {$g2c + $lc / 2}]
    set k2j [expr {$a0r + $sp}]                   ;# A0B's jog
    set mj  [expr {$k2j + $lc + $sp}]             ;# M's jog
    set s1  [expr {$mj + $lc + $sp}]              ;# S_R licon (and li1)
    if {$mj > $k3 + 1e-9} { error "tgmux2_1: M's jog at $mj is right of its strip $k3" }
    if {$s1 - 0.08 < $g3 + $gl + 0.21 - 1e-9} { error "tgmux2_1: S_R's pad within 0.21 of g3" }
    if {$s1 - 0.08 > $g4 + $gl || $s1 + $lc + 0.08 < $g4} { error "tgmux2_1: S_R's pad misses g4" }
    set k4 [expr {max($g4 + $gl + 0.05, $s1 + $lc + $sp)}]
    set sbx [expr {$g4 - $pd + $pcp}]             ;# SB's top licon: 0.235 from the connector B34
    # g5: 0.19 + 0.25 from S_R's licon to its 0.65 nfet, 0.21 between the
    # top pads, A1B's licon before it; centred on an x track.
    set g5min [expr {max($s1 + $lc + $pc + $ov, $sbx + $lc + 0.05 + 0.21 + 0.06, $k4 + $lc + 0.05)}]
    set t 0; while {[zu::tpl::xtrack $t] - $gl / 2 < $g5min - 1e-9} { incr t }
    set g5 [expr {[zu::tpl::xtrack $t] - $gl / 2}]
    set g5c [expr {$g5 + $gl / 2}]
    set g6 [expr {$g5c + $lc / 2 + $pcp + $ov}]   ;# A1's top licon 0.235 from the 1.00 pfet
    set k5 [expr {$g5c + $lc / 2 + $sp}]          ;# clear of A1's li1
    set k6 [expr {$g6 + $gl + 0.05}]
    set m6 [expr {$k6 - $sp - $lc}]               ;# M's licon, left of g6's centre
    if {$k5 + $lc + 0.05 > $g6 + 1e-9} { error "tgmux2_1: k5 does not fit before g6" }
    if {$m6 - 0.05 < $g5 + $gl + 0.21 - 1e-9} { error "tgmux2_1: M's pad within 0.21 of g5" }
    foreach v {g1 g2 g3 g4 g5 g6 g1c g2c g5c k0 k1 k2 k3 k4 k5 k6 a0l a0r k2j mj s1 sbx m6} { set $v [apply $r5 [set $v]] }
    set xt 0; while {[zu::tpl::xtrack $xt] - 0.085 < $k6} { incr xt }
    set xx [zu::tpl::xtrack $xt]                  ;# X's pin track
    set dxr [expr {$k6 + $lc + 0.04}]
    set sites [expr {int(ceil(max($dxr + 0.135, $xx + 0.085 + 0.085) / $zu::tpl::site - 1e-9))}]
    set width [zu::tpl::width $sites]

    # ---- rails, wells ----------------------------------------------------
    $P\::rails $width
    $P\::wells $width

    # ---- diffusion -------------------------------------------------------
    # n: the 0.42 band the whole way; 0.65 around g2 (0.25 each side) and
    # from 0.25 before g5 to the end.
    set dxl [expr {$k0 - 0.04}]
    $P\::diff ndiff $dxl $dxr $nb $n42
    $P\::diff ndiff [expr {$g2 - $ov}] [expr {$g2 + $gl + $ov}] $nb $n65
    $P\::diff ndiff [expr {$g5 - $ov}] $dxr $nb $n65
    # p: low band to 0.075 before g3; TG0p's 0.25 either side, high; the
    # connectors B23 and B34 between the heights; low band again from B34
    # to g6; the output pfet's 1.00 from 0.25 before g6.
    $P\::diff pdiff $dxl [expr {$g3 - $pd}] $pb $p42
    $P\::diff pdiff [expr {$g2 + $gl + $pd}] [expr {$g3 - $pd}] $pb $p3t
    $P\::diff pdiff [expr {$g3 - $ov}] [expr {$g3 + $gl + $ov}] $p3b $p3t
    $P\::diff pdiff [expr {$g3 + $gl + $pd}] [expr {$g4 - $pd}] $pb $p3t
    $P\::diff pdiff [expr {$g3 + $gl + $pd}] $dxr $pb $p42
    $P\::diff pdiff [expr {$g6 - $ov}] $dxr $p6b $p6t

    # ---- gates -----------------------------------------------------------
    $P\::gate n $g1 [expr {$g1 + $gl}] $nb $n42 $poly_lo $poly_hi
    $P\::gate p $g1 [expr {$g1 + $gl}] $pb $p42 $poly_lo $poly_hi
    $P\::gate n $g2 [expr {$g2 + $gl}] $nb $n65 $poly_lo [expr {$p42 + $zu::paint::endcap}]
    $P\::gate p $g2 [expr {$g2 + $gl}] $pb $p42 $poly_lo [expr {$p42 + $zu::paint::endcap}]
    $P\::gate n $g3 [expr {$g3 + $gl}] $nb $n42 $poly_lo $bar2                     ;# SB, up to the bar
    $P\::gate p $g3 [expr {$g3 + $gl}] $p3b $p3t [expr {$p3b - $zu::paint::endcap}] $poly_hi ;# S, to the top bar
    $P\::gate n $g4 [expr {$g4 + $gl}] $nb $n42 $poly_lo [expr {$srow}]           ;# S, to S_R's pad
    $P\::gate p $g4 [expr {$g4 + $gl}] $pb $p42 $bar1 [expr {$trow + $lc + 0.08}]  ;# SB, bar to the top pad
    $P\::gate n $g5 [expr {$g5 + $gl}] $nb $n65 $poly_lo [expr {$trow + $lc + 0.08}]
    $P\::gate p $g5 [expr {$g5 + $gl}] $pb $p42 $poly_lo [expr {$trow + $lc + 0.08}]
    $P\::gate n $g6 [expr {$g6 + $gl}] $nb $n65 $poly_lo $poly_hi
    $P\::gate p $g6 [expr {$g6 + $gl}] $p6b $p6t $poly_lo $poly_hi
    # Bars.
    $P\::poly $g3 $bar1 [expr {$g4 + $gl}] $bar2                                  ;# SB
    $P\::poly $g1 $tb1 [expr {$g3 + $gl}] $poly_hi                                ;# S
    # Poly contacts: v pads (0.27 wide) where neighbours are 0.21 away
    # sideways; S_R's h pad (0.27 high) so that the SB bar fits above it.
    $P\::polycont [expr {$g1c - $lc / 2}] $row v   ;# S (pin)
    $P\::polycont [expr {$g2c - $lc / 2}] $row v   ;# A0
    $P\::polycont $s1 $srow h                      ;# S on g4n (S_R)
    $P\::polycont $m6 $row v                       ;# M on g6
    $P\::polycont $sbx $trow v                     ;# SB on g4p's top
    $P\::polycont [expr {$g5c - $lc / 2}] $trow v  ;# A1 on g5's top

    # ---- diffusion contacts --------------------------------------------
    foreach x [list $k0 $k1 $k2 $k3 $k4 $k5 $k6] {
        $P\::diffcont n $x $ncy
        $P\::diffcont p $x $pcy
    }
    $P\::diffcont p $k6 [expr {$pcy + 0.34}]
    set nl1 [expr {$ncy - 0.08}]; set nl2 [expr {$ncy + $lc + 0.08}]
    set pl1 [expr {$pcy - 0.08}]; set pl2 [expr {$pcy + $lc + 0.08}]

    # ---- li1 -----------------------------------------------------------
    # Rails: k1, k5 straight down and up.
    foreach x [list $k1 $k5] {
        $P\::li $x 0 [expr {$x + $lc}] $nl2
        $P\::li $x $pl1 [expr {$x + $lc}] $h
    }
    # SB: k0 from its n contact to the top met1 track.
    set mtop [expr {$trow - 0.06}]                ;# mcon row of the SB met1: its pad 0.14 under VPWR's
    $P\::li $k0 $nl1 [expr {$k0 + $lc}] [expr {$mtop + $lc}]
    # A0B: k2 jogs right around A0's li1 (0.995-1.325), 0.17 clear.
    set a0b1 [expr {$row - 0.08}]; set a0b2 [expr {$row + $lc + 0.08}]
    $P\::li $k2 $nl1 [expr {$k2 + $lc}] [expr {$a0b1 - $sp}]
    $P\::li $k2j [expr {$a0b1 - $sp - $lc}] [expr {$k2j + $lc}] [expr {$a0b2 + $sp + $lc}]
    $P\::li $k2 [expr {$a0b2 + $sp}] [expr {$k2 + $lc}] $pl2
    # M: k3 jogs left around S_R's li1 (0.765-1.095), 0.17 clear.
    set sr1 [expr {$srow - 0.08}]; set sr2 [expr {$srow + $lc + 0.08}]
    $P\::li $k3 $nl1 [expr {$k3 + $lc}] [expr {$sr1 - $sp}]
    $P\::li $mj [expr {$sr1 - $sp - $lc}] [expr {$mj + $lc}] [expr {$sr2 + $sp + $lc}]
    $P\::li $k3 [expr {$sr2 + $sp}] [expr {$k3 + $lc}] $pl2
    # A1B, X: straight.
    $P\::li $k4 $nl1 [expr {$k4 + $lc}] $pl2
    $P\::li $k6 $nl1 [expr {$xx + 0.085}] [expr {$pcy + 0.34 + $lc + 0.08}]
    # Gate contacts' li1.
    $P\::li [expr {$g1c - $lc / 2}] [expr {$srow - 0.08}] [expr {$g1c + $lc / 2}] [expr {$row + $lc + 0.08}] ;# S, down to its mcon
    $P\::li $a0l [expr {$row - 0.08}] $a0r [expr {$row + $lc + 0.08}]
    $P\::li $s1 $sr1 [expr {$s1 + $lc}] $sr2
    $P\::li $m6 [expr {$row - 0.08}] [expr {$m6 + $lc}] [expr {$row + $lc + 0.08}]
    $P\::li $sbx [expr {$trow - 0.08}] [expr {$sbx + $lc}] [expr {$trow + $lc + 0.08}]
    # A1: from its top contact down to the t5 track (1.87) for a second access point.
    $P\::li [expr {$g5c - $lc / 2}] [expr {[zu::tpl::y t5] - 0.085}] [expr {$g5c + $lc / 2}] [expr {$trow + $lc + 0.08}]

    # ---- met1 ----------------------------------------------------------
    # SB: k0 to g4p's top contact, one run on the top track.
    $P\::mcon $k0 $mtop
    $P\::mcon $sbx $mtop
    $P\::m1 [expr {$k0 - 0.06}] [expr {$mtop - 0.03}] [expr {$sbx + $lc + 0.06}] [expr {$mtop + $lc + 0.03}]
    # S: g1's contact to S_R.  Pads at the mcons, a thin (0.14) run between,
    # flush with their bottoms, so that A0's access via at (1.15, 1.19)
    # keeps 0.14 above it.
    set sx1 [expr {$g1c - $lc / 2}]
    $P\::mcon $sx1 $srow
    $P\::mcon $s1 $srow
    set sm1 [expr {$srow - 0.05}]; set sm2 [expr {$srow + $lc + 0.03}]
    $P\::m1 [expr {$sx1 - 0.06}] $sm1 [expr {$sx1 + $lc + 0.06}] $sm2
    $P\::m1 [expr {$s1 - 0.06}] $sm1 [expr {$s1 + $lc + 0.06}] $sm2
    $P\::m1 [expr {$sx1 - 0.06}] $sm1 [expr {$s1 + $lc + 0.06}] [expr {$sm1 + 0.14}]
    # M: k3's strip (above its jog) to g6's contact.
    set my [expr {$sm2 + 0.14 + 0.03 + 0.0}]
    set my [expr {max($my, $sr2 + $sp)}]
    $P\::mcon $k3 $my
    $P\::mcon $m6 $row
    $P\::m1 [expr {$k3 - 0.06}] [expr {$my - 0.03}] [expr {$m6 + $lc + 0.06}] [expr {$my + $lc + 0.03}]
    $P\::m1 [expr {$m6 - 0.06}] [expr {$row - 0.03}] [expr {$m6 + $lc + 0.06}] [expr {$my}]

    # ---- pins --------------------------------------------------------------
    $P\::track_pin S 1 t3
    $P\::track_pin A0 2 t3
    $P\::track_pin A1 $t t6
    $P\::track_pin X $xt t2
    $P\::supply_pins

    # NPC: one full-width band over the band's contacts (S_R and the row);
    # Magic adds its own around the two top contacts, far from the edges.
    set npc [list [expr {$srow - 0.1}] [expr {$row + $lc + 0.1}]]
    return [dict create width $width npc $npc]
}
