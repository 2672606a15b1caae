// zuloom__tbuf_2 -- configuration-enabled tri-state driver, drive 2:
// functional model with timing.
//
//   Z = A while EN = 1; Z is high impedance while EN = 0.
//
// Pins in netlist order: A EN VGND VNB VPB VPWR Z; the power pins are ports
// only under `USE_POWER_PINS, as in sky130_fd_sc_hd.  Unpowered (VPWR not 1
// or VGND not 0) Z is X.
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
module zuloom__tbuf_2 (
    A,
    EN,
`ifdef USE_POWER_PINS
    VGND,
    VNB,
    VPB,
    VPWR,
`endif
    Z
);
    input  A;
    input  EN;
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
    output Z;

    wire awake, a_powered;

    assign awake = (VPWR === 1'b1) && (VGND === 1'b0);
    // An unpowered cell drives X (enabled or not), so that a missing supply
    // is loud.
    assign a_powered = awake ? A : 1'bx;
    bufif1 out0 (Z, a_powered, awake ? EN : 1'b1);

    specify
        // Delays (ns) from the tt Liberty at the stated point (verilog_point
        // in spec.tcl).  A -> Z: (rise, fall) of Z, Z follows A (positive
        // unate).  EN -> Z: the enable (three_state_enable: z -> 1, z -> 0)
        // and the disable (three_state_disable: 1 -> z, 0 -> z), in the
        // six-delay form (0->1, 1->0, 0->z, z->1, 1->z, z->0).
        specparam tpd_A_Z_rise = 0.0;      // zu:lib Z A combinational cell_rise delay
        specparam tpd_A_Z_fall = 0.0;      // zu:lib Z A combinational cell_fall delay
        specparam ten_EN_Z_rise = 0.0;     // zu:lib Z EN three_state_enable cell_rise delay
        specparam ten_EN_Z_fall = 0.0;     // zu:lib Z EN three_state_enable cell_fall delay
        specparam tdis_EN_Z_rise = 0.0;    // zu:lib Z EN three_state_disable cell_rise delay
        specparam tdis_EN_Z_fall = 0.0;    // zu:lib Z EN three_state_disable cell_fall delay

        ( A +=> Z ) = ( tpd_A_Z_rise , tpd_A_Z_fall );
        // (t01, t10, t0z, tz1, t1z, tz0).  Liberty's tables: an enable's
        // cell_rise is z -> 1 and cell_fall z -> 0; a disable's cell_rise
        // is 0 -> z and cell_fall 1 -> z.  EN never moves Z between 0 and 1
        // (it turns Z on from z or off to z), so t01 and t10 repeat the
        // enable's z -> 1 and z -> 0.
        ( EN => Z ) = ( ten_EN_Z_rise , ten_EN_Z_fall , tdis_EN_Z_rise , ten_EN_Z_rise , tdis_EN_Z_fall , ten_EN_Z_fall );
    endspecify
endmodule
`endcelldefine

`default_nettype wire
