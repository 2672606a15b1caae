# spec.tcl -- the one source of corners, SDC, derates, limits, RC rules and
# the figures zuloom is held to.  Every tool (characterizer, Liberty writer,
# block flow, tests) reads its numbers from here and nowhere else.
namespace eval zu::spec {
    variable library zuloom

    # Process corners: model corner, temperature (C), supply (V), the RC rule
    # deck the block flow extracts with, and the Liberty file the corner writes.
    variable corners {
        tt {model tt temp 25  vdd 1.80 rc rules.openrcx.sky130A.nom.calibre lib zuloom__tt_025C_1v80.lib kitlib sky130_fd_sc_hd__tt_025C_1v80.lib}
        ss {model ss temp 100 vdd 1.60 rc rules.openrcx.sky130A.max.calibre lib zuloom__ss_100C_1v60.lib kitlib sky130_fd_sc_hd__ss_100C_1v60.lib}
        ff {model ff temp -40 vdd 1.95 rc rules.openrcx.sky130A.min.calibre lib zuloom__ff_n40C_1v95.lib kitlib sky130_fd_sc_hd__ff_n40C_1v95.lib}
    }

    # Block constraints (the routed configuration column).
    variable sdc {
        clock_name clk  clock_port clk  period 10.0  uncertainty 0.10
        input_delay 2.0  output_delay 2.0  input_transition 0.10
        output_load 0.005  max_transition 1.5  max_fanout 10
    }
    variable derate {late 1.05 early 0.95}

    # Row template (also read by zu/template.tcl).
    variable row {height 2.72 site 0.46 site_name unithd rail_width 0.48}

    # Characterization conventions: the kit's own (50 % delay, 20-80 % slew).
    variable thresholds {delay 0.5 slew_lower 0.2 slew_upper 0.8}

    # Figures: target each leaf is held to.  A figure not met appears in
    # reports/unmet.txt, and nowhere else.
    variable figures {
        cfglat_1 {sites 6}
    }

    # Gate tolerances.  Each has must-fail cases just past it in tests/.
    variable limits {
        rebuild_rel 0.01   rebuild_abs_ps 0.5
        independent_rel 0.05 independent_abs_ps 2.0
        runmode_rail_frac 0.05
        specify_rel 0.01
        energy_rel 0.10
        drc_min_rules 200
    }
}

proc zu::spec::corner {name {key {}}} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner '$name': choose one of [join [dict keys $corners] {, }]"
    }
    if {$key eq {}} { return [dict get $corners $name] }
    return [dict get $corners $name $key]
}
