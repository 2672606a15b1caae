# cells/tbuf_2/tbuf_2.tcl -- layout generator of zuloom__tbuf_2, a
# configuration-enabled tri-state driver of drive 2 (schematic:
# zuloom__tbuf_2.spice beside this file).
#
# Floor plan, left to right: two diffusion islands a row (k* contact
# columns, g* gate columns):
#   n row:  AB -[A ]- VGND -[EN]- ENB  ||  N -[EN ]- VGND -[EN ]- N -[AB]- Z -[AB]- N
#   p row:  AB -[A ]- VPWR -[EN]- ENB  ||  P -[ENB]- VPWR -[ENB]- P -[AB]- Z -[AB]- P
#   cols:   k0  g1   k1    g2   k2       k3  g3    k4    g4    k5  g5  k6  g6  k7
#           A inverter EN inverter          enable pair         data pair
# Why two islands: the stack's enable fingers must sit side by side, so
# that one poly bar joins each pair (EN under the band, ENB over it) and
# reaches its driver without crossing another gate.  In one chain (the
# only Euler path of the single-island graph) the two enable fingers sit at
# the stack's two ends, one of them shut in between the A inverter and the
# data pair; each would need both its halves contacted in a 0.6 um band,
# which needs the halves of that column apart (+0.48 um each): 10 sites.
# Here the shared nodes N and P (the enable pair's and the data pair's
# common node) take a contact at each end of the stack, joined over met1.
#   - EN bar (band bottom, 0.075 over the 0.65 nfets) from the EN
#     inverter's gate g2 through the gap into g3n and g4n;
#   - ENB bar (band top, 0.075 under the 0.94 pfets, 0.21 over the EN bar)
#     from a poly contact in the gap (0.235 from every pdiff: ENB's li1
#     is the inverter's k2 strip) into g3p and g4p;
#   - AB: the A inverter's k0 strip to the data pair over met1 (t4), down
#     onto a poly contact right of g6 on the AB bar that joins g5 and g6;
#   - N and P: met1 runs on t2 and t5 join k3, k5 and k7.
# The EN inverter's pfet is 0.64 (as the kit's) and sits high, its nfet
# 0.42 sits low, so that the band at g2 holds the EN pin's contact beside
# the bars.  Pins: A (0.69, 1.19/0.85), EN (1.15, 1.19/0.85), Z (2.99, 1.19).
namespace eval zu::gen {}

proc zu::gen::tbuf_2 {} {
    namespace upvar ::zu::paint licon lc
    set P ::zu::paint
    set h $zu::tpl::height
    set gl $zu::tpl::lmin
    set sp 0.17                 ;# li1 spacing and width
    set pc 0.19                 ;# poly licon to ndiff (licon.14)
    set pcp 0.235               ;# poly licon to pdiff (licon.9 with psdm.5a)
    set ov 0.25                 ;# diffusion past the wider gate (poly.7)
    set pd 0.075                ;# poly to diffusion (poly.4)
    set ec $zu::paint::endcap
    set r5 {{x} {expr {round($x * 200) / 200.0}}}

    # ---- vertical plan (um) --------------------------------------------
    set nb 0.235; set n65 0.885; set n42 0.655
    set pb 1.485; set pt 2.485          ;# 1.00 pfets (A inverter, data pair)
    set pe 1.545                        ;# enable pfets 0.94, top-aligned
    set pi 1.845                        ;# EN inverter pfet 0.64, top-aligned
    set poly_lo [expr {$nb - $ec}]; set poly_hi [expr {$pt + $ec}]
    set ncy 0.335                       ;# n licon (li1 0.17 over the VGND rail's)
    set pcy 1.64                        ;# p licon
    set row 1.075                       ;# band contacts: 0.19 over the 0.65 ndiff
    set enb1 [expr {$n65 + $pd}]; set enb2 [expr {$enb1 + $gl}]         ;# EN bar (and AB bar)
    set eb2 [expr {$pe - $pd}]; set eb1 [expr {$eb2 - $gl}]             ;# ENB bar
    if {$eb1 - $enb2 < 0.21 - 1e-9} { error "tbuf_2: ENB bar within 0.21 of the EN bar" }
    set erow [expr {$eb1 + 0.05}]       ;# ENB licon: its h pad's bottom on the ENB bar
    if {$erow + $lc + $pcp > $pi + 1e-9 || $erow < $enb2 + 0.21 + 0.05 - 1e-9} { error "tbuf_2: ENB contact does not fit" }

    # ---- horizontal plan -------------------------------------------------
    set k0 0.175
    set g1c 0.51; set g1 [expr {$g1c - $gl / 2}]
    set k1 [expr {$g1 + $gl + 0.05}]
    # EN's licon on the x track 1.15 (its li1 is the pin), 0.235 clear of
    # the A inverter's wider diffusion (0.25 past g1); g2 under its pad.
    set enx [expr {[zu::tpl::xtrack 2] - $lc / 2}]
    if {$enx < $g1 + $gl + $ov + $pc - 1e-9} { error "tbuf_2: EN licon too close to the A inverter's diffusion" }
    set g2 [expr {$enx + $lc + 0.05 - $gl}]      ;# g2's right edge under the pad's
    set k2 [expr {$g2 + $gl + 0.05}]
    set k2j [expr {$enx + $lc + $sp}]            ;# k2 jogs right around EN's li1
    set ebx [expr {$g2 + $gl + 0.21 + 0.08}]     ;# ENB licon: its h pad 0.21 from g2
    set dx1 [expr {$k2 + $lc + 0.04}]            ;# island 1 ends
    set pstart [expr {$ebx + $lc + $pcp}]        ;# stack pdiff: 0.235 from ENB's licon
    set nstart [expr {max($dx1 + 0.27, $pstart - 0.2)}]
    set k3 [expr {$pstart + 0.04}]
    set g3 [expr {$k3 + $lc + 0.05}]
    set k4 [expr {$g3 + $gl + 0.05}]
    set g4 [expr {$k4 + $lc + 0.05}]
    set g5 [expr {$g4 + $gl + $ov + $pd}]        ;# pfet step 0.94 -> 1.00
    set k5 [expr {$g4 + $gl + 0.05}]
    set k6 [expr {$g5 + $gl + 0.05}]
    set g6 [expr {$k6 + $lc + 0.05}]
    set k7 [expr {$g6 + $gl + 0.05}]
    set g6c [expr {$g6 + $gl / 2}]
    set abx [expr {$k6 + $lc + $sp}]             ;# AB's licon right of g6, clear of Z's strip
    foreach v {g1 k1 enx g2 k2 k2j ebx dx1 pstart nstart k3 g3 k4 g4 g5 k5 k6 g6 k7 g6c abx} { set $v [apply $r5 [set $v]] }
    set dx2 [expr {$k7 + $lc + 0.04}]
    set sites [expr {int(ceil(max($dx2 + 0.135, $abx + $lc + 0.05 + 0.105) / $zu::tpl::site - 1e-9))}]
    set width [zu::tpl::width $sites]
    if {$abx - 0.05 > $g6 + $gl} { error "tbuf_2: AB's pad misses g6" }

    # ---- rails, wells ----------------------------------------------------
    $P\::rails $width
    $P\::wells $width

    # ---- diffusion -------------------------------------------------------
    # Island 1: A inverter 0.65/1.00, EN inverter 0.42 (low) / 0.64 (high);
    # the A inverter's diffusion 0.25 past g1 at its full height.
    set dx0 [expr {$k0 - 0.04}]
    $P\::diff ndiff $dx0 $dx1 $nb $n42
    $P\::diff ndiff $dx0 [expr {$g1 + $gl + $ov}] $nb $n65
    $P\::diff pdiff $dx0 $dx1 $pi $pt
    $P\::diff pdiff $dx0 [expr {$g1 + $gl + $ov}] $pb $pt
    # Island 2: enable pair 0.65 / 0.94, data pair 0.65 / 1.00 (the wider
    # pdiff from 0.25 before g5).
    $P\::diff ndiff $nstart $dx2 $nb $n65
    $P\::diff pdiff $pstart $dx2 $pe $pt
    $P\::diff pdiff [expr {$g5 - $ov}] $dx2 $pb $pt

    # ---- gates -----------------------------------------------------------
    $P\::gate n $g1 [expr {$g1 + $gl}] $nb $n65 $poly_lo $poly_hi
    $P\::gate p $g1 [expr {$g1 + $gl}] $pb $pt $poly_lo $poly_hi
    $P\::gate n $g2 [expr {$g2 + $gl}] $nb $n42 $poly_lo $poly_hi
    $P\::gate p $g2 [expr {$g2 + $gl}] $pi $pt $poly_lo $poly_hi
    foreach g [list $g3 $g4] {
        $P\::gate n $g [expr {$g + $gl}] $nb $n65 $poly_lo $enb2     ;# EN, up to its bar
        $P\::gate p $g [expr {$g + $gl}] $pe $pt $eb1 $poly_hi       ;# ENB, down to its bar
    }
    foreach g [list $g5 $g6] {
        $P\::gate n $g [expr {$g + $gl}] $nb $n65 $poly_lo $poly_hi
        $P\::gate p $g [expr {$g + $gl}] $pb $pt $poly_lo $poly_hi
    }
    $P\::poly $g2 $enb1 [expr {$g4 + $gl}] $enb2                       ;# EN bar
    $P\::poly [expr {$ebx - 0.08}] $eb1 [expr {$g4 + $gl}] $eb2          ;# ENB bar
    $P\::poly $g5 $enb1 [expr {$g6 + $gl}] $enb2                       ;# AB bar
    $P\::polycont [expr {$g1c - $lc / 2}] $row v     ;# A
    $P\::polycont $enx $row v                        ;# EN
    $P\::polycont $ebx $erow h                       ;# ENB
    $P\::polycont $abx $row v                        ;# AB

    # ---- diffusion contacts ----------------------------------------------
    set k1p [expr {$pi + 0.06}]                      ;# VPWR in the EN inverter's part
    foreach x [list $k0 $k1 $k2 $k3 $k4 $k5 $k6 $k7] { $P\::diffcont n $x $ncy }
    $P\::diffcont n $k6 [expr {$ncy + 0.34}]
    $P\::diffcont p $k0 $pcy
    $P\::diffcont p $k0 [expr {$pcy + 0.34}]
    $P\::diffcont p $k1 $k1p
    $P\::diffcont p $k2 $k1p
    foreach x [list $k3 $k4 $k5 $k6] { $P\::diffcont p $x $pcy }
    $P\::diffcont p $k6 [expr {$pcy + 0.34}]
    set k7p [expr {$pcy + 0.16}]                     ;# P2: 0.235 over AB's li1
    $P\::diffcont p $k7 $k7p
    set nl1 [expr {$ncy - 0.08}]; set nl2 [expr {$ncy + $lc + 0.08}]
    set pl1 [expr {$pcy - 0.08}]; set pl2 [expr {$pcy + $lc + 0.08}]

    # ---- li1 -------------------------------------------------------------
    set rl1 [expr {$row - 0.08}]; set rl2 [expr {$row + $lc + 0.08}]
    # Rails: k1, k4 down and up.
    foreach x [list $k1 $k4] { $P\::li $x 0 [expr {$x + $lc}] $nl2 }
    $P\::li $k1 [expr {$k1p - 0.08}] [expr {$k1 + $lc}] $h
    $P\::li $k4 $pl1 [expr {$k4 + $lc}] $h
    # AB: k0, jogging left (0.085 from the edge) around A's li1; up to its
    # met1 mcon on t4.
    set abm [expr {[zu::tpl::y t4] - $lc / 2 + 0.08}]   ;# mcon bottom, on the strip above the jog
    $P\::li $k0 $nl1 [expr {$k0 + $lc}] $nl2
    $P\::li 0.085 $nl1 [expr {0.085 + $lc}] [expr {$rl2 + $sp + $lc}]
    $P\::li $k0 [expr {$rl2 + $sp}] [expr {$k0 + $lc}] [expr {$pcy + 0.34 + $lc + 0.08}]
    # A: its pad's li1, down to t2 and out to the x track 0.69 on t2 and t3.
    set ax [zu::tpl::xtrack 1]
    set t2 [zu::tpl::y t2]; set t3 [zu::tpl::y t3]
    $P\::li [expr {$g1c - $lc / 2}] [expr {$t2 - 0.085}] [expr {$g1c + $lc / 2}] $rl2
    $P\::li [expr {$g1c - $lc / 2}] [expr {$t2 - 0.085}] [expr {$ax + 0.085}] [expr {$t2 + 0.085}]
    $P\::li [expr {$g1c - $lc / 2}] [expr {$t3 - 0.085}] [expr {$ax + 0.085}] [expr {$t3 + 0.085}]
    # EN: its pad's li1, down to t2 (the x track 1.15 is its licon's).
    $P\::li [expr {$enx - 0.005}] [expr {$t2 - 0.085}] [expr {$enx + $lc}] $rl2
    # ENB: k2 from its n contact, jogging right around EN's li1, up to its p
    # contact; the ENB contact's li1 joins the jog.
    $P\::li $k2 $nl1 [expr {$k2 + $lc}] $nl2
    $P\::li $k2j $nl1 [expr {$k2j + $lc}] [expr {$rl2 + $sp + $lc}]
    $P\::li $k2 [expr {$rl2 + $sp}] [expr {$k2 + $lc}] [expr {$k1p + $lc + 0.08}]
    $P\::li $k2j [expr {$erow - 0.08}] [expr {$ebx + $lc}] [expr {$erow + $lc + 0.08}]
    # Stack: N and P pads, grown to their met1 rows; Z's strip with a stub
    # to the x track 2.99 on t3; AB's pad.
    set nm [expr {0.24 + 0.14 + 0.03}]               ;# N mcon row: its pad 0.14 over VGND's rail
    set pm [expr {[zu::tpl::y t5] - $lc / 2 + 0.05}]   ;# P mcon row
    foreach x [list $k3 $k5 $k7] { $P\::li $x $nl1 [expr {$x + $lc}] [expr {max($nm + $lc, $nl2)}] }
    foreach x [list $k3 $k5] { $P\::li $x $pl1 [expr {$x + $lc}] [expr {$pm + $lc}] }
    $P\::li $k7 [expr {$k7p - 0.08}] [expr {$k7 + $lc}] [expr {max($pm + $lc, $k7p + $lc + 0.08)}]
    $P\::li $k6 $nl1 [expr {$k6 + $lc}] [expr {$pcy + 0.34 + $lc + 0.08}]
    set zx [zu::tpl::xtrack 6]
    $P\::li [expr {$zx - 0.085}] [expr {$t3 - 0.085}] $k6 [expr {$t3 + 0.085}]
    $P\::li $abx $rl1 [expr {$abx + $lc}] $rl2

    # ---- met1 ------------------------------------------------------------
    # AB on t4: k0's strip to over AB's contact, then down onto it.
    set t4 [zu::tpl::y t4]
    $P\::mcon $k0 $abm
    $P\::mcon $abx $row
    $P\::m1 [expr {$k0 - 0.06}] [expr {$abm - 0.03}] [expr {$k0 + $lc + 0.06}] [expr {$abm + $lc + 0.03}]
    $P\::m1 [expr {$k0 - 0.06}] [expr {$t4 - 0.07}] [expr {$abx + $lc + 0.06}] [expr {$t4 + 0.07}]
    $P\::m1 [expr {$abx - 0.06}] [expr {$row - 0.03}] [expr {$abx + $lc + 0.06}] [expr {$t4 + 0.07}]
    # N on its row (0.14 over VGND's rail), P on t5's: k3, k5, k7.
    foreach {y lab} [list $nm N $pm P] {
        foreach x [list $k3 $k5 $k7] {
            $P\::mcon $x $y
            $P\::m1 [expr {$x - 0.06}] [expr {$y - 0.03}] [expr {$x + $lc + 0.06}] [expr {$y + $lc + 0.03}]
        }
        set yc [expr {$y + $lc / 2}]
        $P\::m1 [expr {$k3 - 0.06}] [expr {$yc - 0.07}] [expr {$k7 + $lc + 0.06}] [expr {$yc + 0.07}]
    }

    # ---- pins --------------------------------------------------------------
    $P\::track_pin A 1 t3
    $P\::track_pin EN 2 t3
    $P\::track_pin Z 6 t3
    $P\::supply_pins

    set npc [list [expr {$row - 0.1}] [expr {$row + $lc + 0.1}]]
    return [dict create width $width npc $npc]
}
