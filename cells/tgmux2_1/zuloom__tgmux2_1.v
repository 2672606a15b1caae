// zuloom__tgmux2_1 -- transmission-gate 2:1 mux with its own select
// inverter: functional model with timing.
//
//   X = S ? A1 : A0
//
// Pins in netlist order: A0 A1 S VGND VNB VPB VPWR X; the power pins are
// ports only under `USE_POWER_PINS, as in sky130_fd_sc_hd.  Unpowered (VPWR
// not 1 or VGND not 0) X is X.  With S unknown, X is A0 where A0 and A1
// agree and X where they differ (as a mux UDP resolves it).
//
// Here, in cells/, the specparam values are placeholders (0, as the kit's
// own models carry).  In the library file views/zuloom.v, zu::write_verilog
// has replaced every value tagged "// zu:lib ..." with the tt Liberty's
// number at the point spec.tcl states (verilog_point: delays at input slew
// index_1[2], load index_2[2]) and noted the slew and load after "@".  The
// tag names the Liberty table:
//   zu:lib <pin> <related_pin> <timing_type> <table> <point kind>
// so that the numbers are read from the Liberty, never typed, and cannot
// drift from it.

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module zuloom__tgmux2_1 (
    A0,
    A1,
    S,
`ifdef USE_POWER_PINS
    VGND,
    VNB,
    VPB,
    VPWR,
`endif
    X
);
    input  A0;
    input  A1;
    input  S;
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

    wire awake, sel, x_powered;

    assign awake = (VPWR === 1'b1) && (VGND === 1'b0);
    // The mux; an unknown select gives X only where the inputs differ.
    assign sel = (S === 1'b1) ? A1 : (S === 1'b0) ? A0 : ((A0 === A1) ? A0 : 1'bx);
    // An unpowered cell drives X, so that a missing supply is loud.
    assign x_powered = awake ? sel : 1'bx;
    buf out0 (X, x_powered);

    specify
        // Delays (ns) from the tt Liberty at the stated point (verilog_point
        // in spec.tcl): (rise, fall) of X.  X follows A0 and A1 (positive
        // unate); S moves X either way (X follows A1 - A0 as S rises), so
        // its path has no sense.
        specparam tpd_A0_X_rise = 0.0;  // zu:lib X A0 combinational cell_rise delay
        specparam tpd_A0_X_fall = 0.0;  // zu:lib X A0 combinational cell_fall delay
        specparam tpd_A1_X_rise = 0.0;  // zu:lib X A1 combinational cell_rise delay
        specparam tpd_A1_X_fall = 0.0;  // zu:lib X A1 combinational cell_fall delay
        specparam tpd_S_X_rise = 0.0;   // zu:lib X S combinational cell_rise delay
        specparam tpd_S_X_fall = 0.0;   // zu:lib X S combinational cell_fall delay

        ( A0 +=> X ) = ( tpd_A0_X_rise , tpd_A0_X_fall );
        ( A1 +=> X ) = ( tpd_A1_X_rise , tpd_A1_X_fall );
        ( S => X ) = ( tpd_S_X_rise , tpd_S_X_fall );
    endspecify
endmodule
`endcelldefine

`default_nettype wire
