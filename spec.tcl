# spec.tcl -- the one source of corners, SDC, derates, limits, RC rules and
# the figures zuloom is held to.  Every tool (characterizer, Liberty writer,
# block flow, tests) reads its numbers from here and nowhere else.
namespace eval zu::spec {
    variable library zuloom

    # Process corners: model corner (a section of the kit's combined models,
    # libs.tech/combined), temperature (C), supply (V), the RC rule deck the
    # block flow extracts with, the Liberty file the corner writes and the
    # kit's it is calibrated against.  scale: the corner's delays and
    # transitions are the combined models' tt carried to its process by the
    # older models' ratio (libs.tech/ngspice corner over tt), all at the
    # corner's temperature and supply, because the kit's ss and ff Liberty
    # follow the older models' spread (KIT-NOTES, "Corners: which models the
    # kit's Liberty follows"; zu::char::scale).
    variable corners {
        tt {model tt temp 25  vdd 1.80 rc rules.openrcx.sky130A.nom.calibre lib zuloom__tt_025C_1v80.lib kitlib sky130_fd_sc_hd__tt_025C_1v80.lib}
        ss {model ss temp 100 vdd 1.60 rc rules.openrcx.sky130A.max.calibre lib zuloom__ss_100C_1v60.lib kitlib sky130_fd_sc_hd__ss_100C_1v60.lib
            scale {base {combined tt} num {ngspice ss} den {ngspice tt}}}
        ff {model ff temp -40 vdd 1.95 rc rules.openrcx.sky130A.min.calibre lib zuloom__ff_n40C_1v95.lib kitlib sky130_fd_sc_hd__ff_n40C_1v95.lib
            scale {base {combined tt} num {ngspice ff} den {ngspice tt}}}
    }

    # Block constraints (the routed configuration slice).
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

    # The items of the specification (../shared/SPEC.md) built and gated,
    # besides the cells (a cell is built when cells/<cell>/ holds its
    # definition): each with the test file and the test that gates it.  An
    # item neither here, nor a cell, nor in reports/unmet.txt (a row
    # `spec <item> built`) fails tests/spec_items.test, and so does one both
    # built and listed.
    variable spec_built {
        track-ratio    {tests/template.test template-1}
        fault-dwl-swap {tests/cell_function.test function-$c-damage-1}
        fault-sel-cut  {tests/cell_function.test function-$c-damage-cut-inverter}
        clock-energy   {tests/cell_energy.test energy-$c-$pin-source-share}
        clock-pin-c    {tests/cell_datasheet.test datasheet-clock-pin-c}
        calibration    {tests/cell_calibration.test calibration-$corner}
        block5         {tests/block_flow.test block-flow-cells}
        clock-walk     {tests/block_clock.test block-clock-walk}
        fault-ungated  {tests/block_clock.test block-clock-fault-ungated}
        runmode-100    {tests/block_runmode.test block-runmode-held}
        fault-lvs-wl   {tests/cell_lvs.test lvs-damage-wl-extracted-$lvs_cell}
        fault-lvs-ports {tests/cell_lvs.test lvs-damage-ports-schematic-$lvs_cell}
        tile           {tests/tile_report.test tile-report-gates}
    }

    # The figures each cell is held to stand in its definition
    # (cells/<cell>/definition.tcl); a figure not met appears in
    # reports/unmet.txt, and nowhere else.

    # Gate tolerances.  Each has must-fail cases just past it in tests/.
    # Calibration (tests/cell_calibration.test): at every corner the median
    # |error| of every kit peer's delays and transitions, characterized here,
    # against the kit's own Liberty is at most calibration_max_pct (the
    # goal calibration_goal_pct is a figure: a miss is listed); each cell's
    # ss/tt and ff/tt delay ratios within corner_ratio_rel of its peer's.
    # Independent re-simulation (tests/cell_independent.test, the independent
    # benches, written apart from the characterizer): delays and transitions within independent_rel or
    # independent_abs_ps; constraints and pulse widths within
    # independent_constraint_ps (the bench sweeps in 2 ps steps, the
    # characterizer bisects to < 1 ps: both resolutions and 1 ps of numerics);
    # pin capacitance independent_cap_rel; internal energy
    # independent_energy_rel or independent_energy_abs_fj (an input's own
    # energy can sit near zero); leakage independent_leak_rel.  Each is tighter
    # than a factor of 2, the other edge's value and the other state's value
    # at the points checked (the test shows it).
    # Liberty rebuild (tests/cell_rebuild_lib.test): each figure within
    # rebuild_rel or an absolute floor of its kind, whichever is larger:
    # time rebuild_abs_ps; pin capacitance rebuild_abs_cap_pf (0.01 fF, 0.5 %
    # of the smallest pin's 2 fF: below what a pin load changes); internal
    # energy rebuild_abs_energy_pj (0.01 fJ: the kit's split, supply energy
    # less 1/2 C V^2 of the load, crosses zero at mid loads, where no relative
    # tolerance holds; 0.01 fJ is 0.1 % of a write's energy); leakage
    # rebuild_abs_leak_nw (0.01 pW, 0.1 % of the cell's ~10 pW).
    # The tile's OpenSTA paths against ngspice on the configured tile of our
    # cells' extracted netlists (tests/tile_spice.test): at every net of
    # each path, |OpenSTA - ngspice| / ngspice within tile_spice_rel (as
    # independent_rel for a cell; the largest today 3.1 %, and a swapped
    # edge at the register's Q, min for max and a factor of 2 all lie past
    # it, the test shows by how much).
    variable limits {
        rebuild_rel 0.01   rebuild_abs_ps 0.5
        rebuild_abs_cap_pf 1e-5  rebuild_abs_energy_pj 1e-5  rebuild_abs_leak_nw 1e-5
        independent_rel 0.05 independent_abs_ps 2.0
        independent_constraint_ps 5.0  independent_cap_rel 0.05
        independent_energy_rel 0.05  independent_energy_abs_fj 0.2  independent_leak_rel 0.05
        runmode_rail_frac 0.05
        specify_rel 0.01
        energy_rel 0.10
        drc_min_rules 200
        drc_max_errors 0
        calibration_max_pct 5.0  calibration_goal_pct 3.0  corner_ratio_rel 0.10
        tile_spice_rel 0.05
    }

    # Sign-off damage cases (zu/signoff/damage.tcl, tests/cell_*.test): met1 probes
    # beside a rail, one space_under closer than the met1 spacing rule
    # (met1.2 / m1.2, 0.14 um) and one exactly at it; an inner li1 wire cut
    # by a band cut_h high; a LEF pin rectangle moved by lef_shift (one li1
    # track).  Microns.  lvs_past: how far past (and, for the twin that must
    # pass, inside) the tolerance of the kit's netgen set-up a device's W or
    # L is moved, as a fraction of that tolerance (the tolerance itself is
    # read from the set-up at run time, zu::netgen_tolerance).
    variable signoff {
        met1_space 0.14  space_under 0.01  probe_w 0.60  probe_h 0.17
        cut_h 0.17  lef_shift 0.46  lvs_past 0.01
    }

    # The point of the tt Liberty the library Verilog's specify numbers are
    # read at (zu::write_verilog): 0-based table positions.  Delays: input
    # slew index_1[2], load index_2[2] (0.053 ns, 0.0034 pF on the kit's
    # grid); constraints: both slews at index [0] (the smallest, nearest the
    # delay point's slew on a 3-point grid).
    variable verilog_point {
        delay      {index_1 2 index_2 2}
        constraint {index_1 0 index_2 0}
    }

    # Transistor-level function and run-mode benches (tests/cell_function,
    # tests/cell_runmode).  Times in ns, load in pF.  One vector step lasts
    # step_ns and Q is read sample_ns before its end; inputs move with
    # edge_ns ramps.  Run mode: D toggles every period_ns for runmode_cycles
    # cycles with WL low and RESET_B high, at a coarser largest time step
    # (ngspice still steps finely at every D edge; on a latch of this size
    # 0.05 and 0.02 ns gave the same extremes, 0.01 ns moved them by under
    # 1 mV, 0.05 % of VDD, at a quarter of the cost).
    variable bench {
        step_ns 5.0  sample_ns 0.2  edge_ns 0.02  load_pf 0.0034  max_step_ns 0.01
        runmode_period_ns 10.0  runmode_cycles 100  runmode_max_step_ns 0.05
    }

    # The routed block (zu/block/, tests/block_*.test): the configuration
    # slice (block/<design>/): `columns` columns of `rows` latches of `cell`,
    # each column's word line the GCLK of its own clock gate `gate`, built of every
    # cell in `cells`; routed and signed off at `corner` (the other corners
    # are extracted with their own RC deck and reported).  Slack floor (ns)
    # for setup, hold and each latch's closing-edge margin (max time borrow
    # less actual borrow); DRC uses drc_max_errors and drc_min_rules.
    variable block {
        design cfgslice  cell cfglat_1  gate clkgate_1  columns 2  rows 6
        cells {cfglat_1 clkgate_1 tgmux2_1 tbuf_2 buf_4}
        corner tt  slack_min_ns 0.0
    }

    # Tiles of the fabric (zu/fabric/, tiles/<kind>/, tests/tile_*.test).
    # clb: `zu::tile clb -lut K -tracks W`: K LUT inputs within lut {min
    # max}, W tracks a side within tracks {min max}, the spec's tile (K 4,
    # W 4) at default (every K and W within them runs every tile gate); a configuration column holds `rows` bits (the bit
    # lines), so a tile has ceil(bits / rows) columns.  The bounds keep a
    # tile within the rules every generated net is checked against: no net
    # loads more than sdc max_fanout pins (a LUT4's first select drives 8,
    # a column's bit line rows + 1 = 10 with the next tile's buffer).
    # kit_map: the kit cell each of our cells is replaced by in the
    # same tile built of kit cells (tile-vs-kit; the specification names
    # the first four).  sta: the OpenSTA view of a configured tile (the
    # user clock is sdc clock_name; cfg_clock the configuration clock,
    # with the same period and delays).
    variable tile {
        clb {lut {3 4} tracks {2 4} default {lut 4 tracks 4} rows 9}
        kit_map {cfglat_1 dfxtp_1 tgmux2_1 mux2_1 tbuf_2 ebufn_2 clkgate_1 dlclkp_1 buf_4 buf_4 dfrtp_1 dfrtp_1}
        corner tt  cfg_clock cfg_clk
    }

    # Where the configuration clock may go in the routed block
    # (zu/block/clockwalk.tcl, tests/block_clock.test), walked in Magic's
    # extraction of the merged GDS: from the clock port (sdc clock_port)
    # through the buffers the flow inserts (cell pattern -> {input output}),
    # only to the `ungated` pins ({cell pin ...}: the clock gates' CLK and
    # the kit flip-flops' CLK); from each clock gate's GCLK only to the
    # `gated` pins of its own column (the latches' WL).  budget_ff bounds
    # the ungated net: the Liberty capacitance of every pin the walk reaches
    # (buffers' inputs too) plus the extracted capacitance of every net it
    # crosses, at the block's corner.
    variable clock_walk {
        buffers {sky130_fd_sc_hd__clkbuf_* {A X}}
        ungated {zuloom__clkgate_1 CLK sky130_fd_sc_hd__dfxtp_1 CLK}
        gated   {zuloom__cfglat_1 WL}
        budget_ff 65.0
    }

    # runmode-100 at the block (zu/block/runmode.tcl, tests/block_runmode.test):
    # one whole column of the routed block, extracted, in run mode beside a
    # column of as many `kit_cell` holding their bits, in one ngspice run at
    # `corner`; cycles, period and the rail band are the cell benches'
    # (bench runmode_*, limits runmode_rail_frac).
    variable block_runmode {
        column 0  corner tt  kit_cell sky130_fd_sc_hd__dfxtp_1
    }
}

# Characterization (zu/char.tcl).  Times in s, capacitance in F (SI inside
# the characterizer).  ngspice: reltol/chgtol tighter than the defaults (the
# default chgtol 1e-14 C is ten times a small cell's node charge, which left
# 20-80 % slews of fast edges 15 % long at 20 ps steps); tmax is the largest
# time step (50 ps moved tt delays < 0.1 ps and slews < 0.15 % against
# 20 ps).  Each event of a sequence is spaced 2 input ramps + settle_base
# (per corner: the slowest unloaded delay with margin) + settle_s_per_f *
# load apart; Q must end within settled_frac of the rail or the run stops.
# Constraints: bisect_steps bisection steps from a bracket bracket_margin
# beyond the edges' ramps (hold/removal's capturing end hold_fail_extra
# further); the steps whose outcome a window of hint_window either side of
# the answer expected from the table's earlier points already decides are
# not run (zu::char::bisect: where pass and fail are monotone, the same
# answer in fewer transients);
# violation = the kit's delay
# degradation (its violation_delay_degrade_pct) or, where Q must keep its
# value (hold, removal), Q moving by more than glitch_frac of the supply.
# The constraint load is the grid's load at constraint_load_index.  Leakage:
# each state held leak_hold, supply current averaged over its last leak_avg,
# at most leak_tmax a step, with gmin and abstol (default 1e-12, i.e. 1 pA
# a node against leakages of a few pA) lowered to leak_gmin, leak_abstol.
# The report's delays and energies are read at report_point (grid indices:
# slew 0.053 ns, load 0.0034 pF at tt).  Pin capacitance: the charge an
# input's source delivers during its ramp, at slew index pin_cap_slew_index
# (0.053 ns at tt), the largest over the states visited.
namespace eval zu::spec {
    variable char {
        reltol 1e-4  chgtol 1e-18  tstep 5e-12  tmax 50e-12
        settle_base {tt 0.5e-9 ss 1.5e-9 ff 0.4e-9}  settle_s_per_f 6e4  settled_frac 0.02
        bisect_steps 14  hint_window 10e-12  bracket_margin 0.1e-9  hold_fail_extra 1.0e-9  td_margin 10e-12
        glitch_frac 0.1  constraint_load_index 0
        leak_hold 1e-3  leak_avg 1e-4  leak_tmax 1e-5  leak_gmin 1e-15  leak_abstol 1e-15
        report_point {slew_index 2 load_index 2}  pin_cap_slew_index 2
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

# Router pin access (zu::pin_access, tests/cell_pinaccess.test).  An access
# point of a signal pin is a router via li1 -> met1 (the kit's L1M1_PR*
# vias) centred on a track crossing: x on the li1/met2 tracks (0.23 + 0.46k),
# y on the met1 tracks (0.17 + 0.34j) (zu::tpl li1_x0/li1_xpitch,
# li1_y0/li1_ypitch; the flow's make_tracks).  Its mcon must lie on the
# pin's li1 and its met1 pad, in either orientation, keep the met1 spacing
# from every met1 shape of the cell that is not the pin's own (OBS, the
# rails, other pins).  Numbers from the kit's tech LEF,
# $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
# (tests/cell_pinaccess.test reads them back from it):
#   mcon        LAYER mcon WIDTH 0.17 (mcon.1)
#   li1_enc     LAYER mcon ENCLOSURE BELOW 0 0 (li1 over mcon)
#   m1_enc      LAYER mcon ENCLOSURE ABOVE 0.03 0.06 (met1.4, met1.5): met1
#   m1_enc_end  0.03 on one pair of sides and 0.06 on the other, so the pad
#               is 0.29 x 0.23 or 0.23 x 0.29
#   met1_space  LAYER met1 SPACINGTABLE WIDTH 0 0.14 (met1.2)
#   met1_wide   SPACINGTABLE WIDTH 3 0.28 (met1.3b): shapes this wide need
#               more; a 2.72 um row cell has none, and the gate refuses one
#               rather than judge it with 0.14
# closer: how far past the spacing the limits cases move a shape (the
# 0.005 um manufacturing grid).  min_points: the fewest access points a
# signal pin may have (the router stops with DRT-0073 at none).
namespace eval zu::spec {
    variable pin_access {
        mcon 0.17  li1_enc 0.0  m1_enc 0.03  m1_enc_end 0.06
        met1_space 0.14  met1_wide 3.0
        closer 0.005  min_points 1
    }
}
