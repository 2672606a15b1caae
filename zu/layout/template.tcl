# zu/layout/template.tcl -- the row template every generator reads: one place for the
# cell height, site, rails, pin tracks and device rules, so that a cell drawn
# by any generator abuts sky130_fd_sc_hd and the kit's tap cell.
# All lengths in microns.
namespace eval zu::tpl {
    variable height     2.72     ;# row height (unithd)
    variable site       0.46     ;# site width; cell widths are whole sites
    variable site_name  unithd
    variable rail_w     0.48     ;# met1 rails centred on y=0 (VGND), y=height (VPWR)
    # Signal pins sit on li1 at track centres, as sky130hd's make_tracks sets them.
    variable li1_x0     0.23   li1_xpitch 0.46
    variable li1_y0     0.17   li1_ypitch 0.34
    variable met1_pitch 0.34   met2_pitch 0.46
    # y centres of the li1 pin tracks inside a cell (0.17 + 0.34k), named.
    variable ytrack {t0 0.17 t1 0.51 t2 0.85 t3 1.19 t4 1.53 t5 1.87 t6 2.21 t7 2.55}
    # Devices: nfet_01v8 and, for the latch, pfet_01v8_hvt, at L 0.15.  The
    # models bin from W 0.42 at L 0.15, so 0.42 is the floor that both draws
    # and simulates (0.36 draws but stops ngspice).
    variable lmin       0.15
    variable nfet_wmin  0.42
    variable pfet_wmin  0.42
    variable nfet_model sky130_fd_pr__nfet_01v8
    variable pfet_model sky130_fd_pr__pfet_01v8_hvt
    # Stress parameters the kit's CDL states; Magic's extraction omits them,
    # so the characterizer adds them to every device it simulates (ours and
    # the kit's alike).
    variable sa 0.265  sb 0.265  sd 0.28
    # In-cell wiring: li1 runs vertically, met1 horizontally (nonpreferred to
    # the router's met1/li1), leaving the router its own directions.
    # Wells and full-width implant bands (y, um), as the kit's cells have them:
    # bands that stop short of the cell edge leave slivers beside kit cells and
    # taps that KLayout's deck flags (psdm.1, nsdm.1, hvtp.2, npc.2).
    variable nwell_y1   1.305
    variable nsdm_y     {-0.19 1.015}
    variable psdm_y     {1.355 2.91}
    variable hvtp_y     {1.25 2.72}
}

proc zu::tpl::width {sites} { return [expr {$sites * $zu::tpl::site}] }

proc zu::tpl::xtrack {k} { return [expr {$zu::tpl::li1_x0 + $k * $zu::tpl::li1_xpitch}] }

proc zu::tpl::y {name} {
    variable ytrack
    if {![dict exists $ytrack $name]} { error "no y track '$name' (have [dict keys $ytrack])" }
    return [dict get $ytrack $name]
}

# met1:met2 track ratio against the 4:3 limit for stacked vias: met1 tracks
# per unit length over met2 tracks per unit length.
proc zu::tpl::track_ratio {} {
    variable met1_pitch; variable met2_pitch
    set r [expr {$met2_pitch / $met1_pitch}]
    set lim [expr {4.0 / 3.0}]
    return [list ratio $r limit $lim within [expr {$r <= $lim}]]
}

proc zu::tpl::report {} {
    set t [zu::tpl::track_ratio]
    return [format "template: height %.2f um, site %.2f um (%s), met1:met2 track ratio %.3f against the 4:3 limit %.3f (%s)" \
        $zu::tpl::height $zu::tpl::site $zu::tpl::site_name [dict get $t ratio] [dict get $t limit] \
        [expr {[dict get $t within] ? "within" : "over"}]]
}
