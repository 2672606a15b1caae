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
// so that the numbers are read from the Liberty, never typed, and cannot
// drift from it.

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
        specparam tpd_A_X_rise = 0.0;  // zu:lib X A combinational cell_rise delay
        specparam tpd_A_X_fall = 0.0;  // zu:lib X A combinational cell_fall delay

        ( A +=> X ) = ( tpd_A_X_rise , tpd_A_X_fall );
    endspecify
endmodule
`endcelldefine

`default_nettype wire
