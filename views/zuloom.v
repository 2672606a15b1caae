// zuloom.v -- the zuloom library's Verilog, written by zu::write_verilog; do not edit.
// Functional models of every cell (cells/<cell>/zuloom__<cell>.v) with specify numbers read
// from zuloom__tt_025C_1v80.lib: delays at input slew index_1[2], load index_2[2];
// constraints at index_1[0], index_2[0] (spec.tcl verilog_point).
// Each specparam names its table and the values it was read at.

// ---- zuloom__buf_4
// zuloom__buf_4 -- buffer, drive 4: functional model with timing.
//
//   X = A
//
// Pins in netlist order: A VGND VNB VPB VPWR X; the power pins are ports only
// under `USE_POWER_PINS, as in sky130_fd_sc_hd.  Unpowered (VPWR not 1 or
// VGND not 0) X is X.
//
// Here, in cells/, the specparam values are placeholders (0, as the kit's
// own models carry).  In the library file views/zuloom.v, zu::write_verilog
// has replaced every value tagged "// zu:lib ..." with the tt Liberty's
// number at the point spec.tcl states (verilog_point: delays at input slew
// index_1[2], load index_2[2]) and noted the slew and load after "@".  The
// tag names the Liberty table:
//   zu:lib <pin> <related_pin> <timing_type> <table> <point kind>
// so that the numbers are read, never typed, and cannot drift by hand.

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module zuloom__buf_4 (
    A,
`ifdef USE_POWER_PINS
    VGND,
    VNB,
    VPB,
    VPWR,
`endif
    X
);
    input  A;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    output X;

    wire awake, x_powered;

    assign awake = (VPWR === 1'b1) && (VGND === 1'b0);
    // An unpowered cell drives X, so that a missing supply is loud.
    assign x_powered = awake ? A : 1'bx;
    buf out0 (X, x_powered);

    specify
        // Delays (ns) from the tt Liberty at the stated point (verilog_point
        // in spec.tcl): (rise, fall) of X; X follows A (positive unate).
        specparam tpd_A_X_rise = 0.09733829;  // zu:lib X A combinational cell_rise delay @ index_1[2]=0.0531329 index_2[2]=0.00519629
        specparam tpd_A_X_fall = 0.13223;  // zu:lib X A combinational cell_fall delay @ index_1[2]=0.0531329 index_2[2]=0.00519629

        ( A +=> X ) = ( tpd_A_X_rise , tpd_A_X_fall );
    endspecify
endmodule
`endcelldefine

`default_nettype wire

// ---- zuloom__cfglat_1
// zuloom__cfglat_1 -- configuration latch: functional model with timing.
//
//   WL = 1       : Q follows D (transparent, written through a transmission gate)
//   WL = 0       : Q holds
//   RESET_B = 0  : Q = 0 whatever WL and D (dominant, asynchronous)
//
// Pins in netlist order: D RESET_B WL VGND VNB VPB VPWR Q; the power pins are
// ports only under `USE_POWER_PINS, as in sky130_fd_sc_hd.  Unpowered
// (VPWR not 1 or VGND not 0) Q is X.
//
// Here, in cells/, the specparam values are placeholders (0, as the kit's
// own models carry).  In the library file views/zuloom.v, zu::write_verilog
// has replaced every value tagged "// zu:lib ..." with the tt Liberty's
// number at the point spec.tcl states (verilog_point: delays at input slew
// index_1[2], load index_2[2]; constraints at slews index [0][0]) and noted
// the slews and load after "@".  The tag names the Liberty table:
//   zu:lib <pin> <related_pin> <timing_type> <table> <point kind>
// so that the numbers are read, never typed, and cannot drift by hand.

`timescale 1ns / 1ps
`default_nettype none

// The storage element.  Level-sensitive with a dominant active-low clear;
// rows that keep a known value under an X input (WL or RESET_B unknown while
// the outcome cannot differ) stop X from spreading needlessly.  A toggle of
// the notifier (a timing-check violation) makes Q unknown.
primitive zuloom__udp_cfglat (q, d, wl, reset_b, notifier);
    output q;
    input  d, wl, reset_b, notifier;
    reg    q;
    table
    //  d   wl  reset_b notifier : q : q+
        ?   ?   0       ?        : ? : 0 ;   // clear dominates
        0   1   ?       ?        : ? : 0 ;   // write 0 (clear cannot differ)
        1   1   1       ?        : ? : 1 ;   // write 1
        ?   0   1       ?        : ? : - ;   // hold
        0   x   ?       ?        : 0 : 0 ;   // WL unknown, D equals Q
        1   x   1       ?        : 1 : 1 ;
        ?   0   x       ?        : 0 : 0 ;   // RESET_B unknown, holding 0
        ?   ?   ?       *        : ? : x ;   // timing violation
    endtable
endprimitive

`celldefine
module zuloom__cfglat_1 (
    D,
    RESET_B,
    WL,
`ifdef USE_POWER_PINS
    VGND,
    VNB,
    VPB,
    VPWR,
`endif
    Q
);
    input  D;
    input  RESET_B;
    input  WL;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    output Q;

    reg  notifier;
    wire D_delayed, WL_delayed, RESET_B_delayed;
    wire stored, stored_powered, awake, cond_write;

    assign awake      = (VPWR === 1'b1) && (VGND === 1'b0);
    // Setup and hold apply only when a write can land (reset released).
    assign cond_write = awake && (RESET_B_delayed === 1'b1);

    zuloom__udp_cfglat latch0 (stored, D_delayed, WL_delayed, RESET_B_delayed, notifier);
    // An unpowered cell drives X, so that a missing supply is loud.
    assign stored_powered = awake ? stored : 1'bx;
    buf out0 (Q, stored_powered);

    specify
        // Delays (ns) from the tt Liberty at the stated point (verilog_point
        // in spec.tcl): (rise, fall) where a path can do both.
        specparam tpd_D_Q_rise       = 0.1938491;  // zu:lib Q D combinational cell_rise delay @ index_1[2]=0.0531329 index_2[2]=0.00340191
        specparam tpd_D_Q_fall       = 0.156569;  // zu:lib Q D combinational cell_fall delay @ index_1[2]=0.0531329 index_2[2]=0.00340191
        specparam tpd_WL_Q_rise      = 0.2246798;  // zu:lib Q WL rising_edge cell_rise delay @ index_1[2]=0.0531329 index_2[2]=0.00340191
        specparam tpd_WL_Q_fall      = 0.1630121;  // zu:lib Q WL rising_edge cell_fall delay @ index_1[2]=0.0531329 index_2[2]=0.00340191
        specparam tpd_RESET_B_Q_fall = 0.1455753;  // zu:lib Q RESET_B clear cell_fall delay @ index_1[2]=0.0531329 index_2[2]=0.00340191
        specparam tsetup_D_rise      = 0.03845298;  // zu:lib D WL setup_falling rise_constraint constraint @ index_1[0]=0.01 index_2[0]=0.01
        specparam tsetup_D_fall      = 0.04535239;  // zu:lib D WL setup_falling fall_constraint constraint @ index_1[0]=0.01 index_2[0]=0.01
        specparam thold_D_rise       = -0.01386719;  // zu:lib D WL hold_falling rise_constraint constraint @ index_1[0]=0.01 index_2[0]=0.01
        specparam thold_D_fall       = -0.00884196;  // zu:lib D WL hold_falling fall_constraint constraint @ index_1[0]=0.01 index_2[0]=0.01
        specparam trecovery_RESET_B  = -0.008161497;  // zu:lib RESET_B WL recovery_falling rise_constraint constraint @ index_1[0]=0.01 index_2[0]=0.01
        specparam tremoval_RESET_B   = 0.05656331;  // zu:lib RESET_B WL removal_falling rise_constraint constraint @ index_1[0]=0.01 index_2[0]=0.01

        ( D +=> Q ) = ( tpd_D_Q_rise , tpd_D_Q_fall );
        ( posedge WL => ( Q +: D ) ) = ( tpd_WL_Q_rise , tpd_WL_Q_fall );
        // Clear only pulls Q down: the one delay serves both slots.
        ( negedge RESET_B => ( Q +: RESET_B ) ) = ( tpd_RESET_B_Q_fall , tpd_RESET_B_Q_fall );

        // D against the closing (falling) edge of WL; RESET_B release against it.
        $setuphold ( negedge WL , posedge D , tsetup_D_rise , thold_D_rise , notifier , cond_write , cond_write , WL_delayed , D_delayed ) ;
        $setuphold ( negedge WL , negedge D , tsetup_D_fall , thold_D_fall , notifier , cond_write , cond_write , WL_delayed , D_delayed ) ;
        $recrem ( posedge RESET_B , negedge WL , trecovery_RESET_B , tremoval_RESET_B , notifier , awake , awake , RESET_B_delayed , WL_delayed ) ;
    endspecify
endmodule
`endcelldefine

`default_nettype wire
