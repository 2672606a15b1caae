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
// so that the numbers are read from the Liberty, never typed, and cannot
// drift from it.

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
        specparam tpd_D_Q_rise       = 0.0;  // zu:lib Q D combinational cell_rise delay
        specparam tpd_D_Q_fall       = 0.0;  // zu:lib Q D combinational cell_fall delay
        specparam tpd_WL_Q_rise      = 0.0;  // zu:lib Q WL rising_edge cell_rise delay
        specparam tpd_WL_Q_fall      = 0.0;  // zu:lib Q WL rising_edge cell_fall delay
        specparam tpd_RESET_B_Q_fall = 0.0;  // zu:lib Q RESET_B clear cell_fall delay
        specparam tsetup_D_rise      = 0.0;  // zu:lib D WL setup_falling rise_constraint constraint
        specparam tsetup_D_fall      = 0.0;  // zu:lib D WL setup_falling fall_constraint constraint
        specparam thold_D_rise       = 0.0;  // zu:lib D WL hold_falling rise_constraint constraint
        specparam thold_D_fall       = 0.0;  // zu:lib D WL hold_falling fall_constraint constraint
        specparam trecovery_RESET_B  = 0.0;  // zu:lib RESET_B WL recovery_falling rise_constraint constraint
        specparam tremoval_RESET_B   = 0.0;  // zu:lib RESET_B WL removal_falling rise_constraint constraint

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
