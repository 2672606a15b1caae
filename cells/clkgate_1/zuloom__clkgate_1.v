// zuloom__clkgate_1 -- latch-based clock gate: functional model with timing.
//
//   CLK = 0 : the latch is transparent (it follows GATE); GCLK = 0
//   CLK = 1 : the latch holds the GATE it had when CLK rose; GCLK = that value
//   GCLK    = CLK & latched GATE, so a change of GATE while CLK is high never
//             reaches GCLK before CLK has fallen and risen again
//
// Pins in netlist order: CLK GATE VGND VNB VPB VPWR GCLK; the power pins are
// ports only under `USE_POWER_PINS, as in sky130_fd_sc_hd.  Unpowered
// (VPWR not 1 or VGND not 0) GCLK is X.
//
// Here, in cells/, the specparam values are placeholders (0, as the kit's
// own models carry).  In the library file views/zuloom.v, zu::write_verilog
// replaces every value tagged "// zu:lib ..." with the tt Liberty's number at
// the point spec.tcl states (verilog_point) and notes the slews and load
// after "@".  The tag names the Liberty table:
//   zu:lib <pin> <related_pin> <timing_type> <table> <point kind>
// so that the numbers are read from the Liberty, never typed, and cannot
// drift from it.

`timescale 1ns / 1ps
`default_nettype none

// The latch.  Level-sensitive, transparent while CLK is low; rows that keep
// a known value under an unknown CLK (the outcome cannot differ) stop X from
// spreading needlessly.  A toggle of the notifier (a timing-check violation)
// makes the stored value unknown.
primitive zuloom__udp_clkgate (q, gate, clk, notifier);
    output q;
    input  gate, clk, notifier;
    reg    q;
    table
    //  gate clk notifier : q : q+
        0    0   ?        : ? : 0 ;   // transparent: follows GATE
        1    0   ?        : ? : 1 ;
        ?    1   ?        : ? : - ;   // CLK high: hold
        0    x   ?        : 0 : 0 ;   // CLK unknown, GATE equals the stored value
        1    x   ?        : 1 : 1 ;
        ?    ?   *        : ? : x ;   // timing violation
    endtable
endprimitive

`celldefine
module zuloom__clkgate_1 (
    CLK,
    GATE,
`ifdef USE_POWER_PINS
    VGND,
    VNB,
    VPB,
    VPWR,
`endif
    GCLK
);
    input  CLK;
    input  GATE;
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
    output GCLK;

    reg  notifier;
    wire CLK_delayed, GATE_delayed;
    wire latched, gated, gated_powered, awake;

    assign awake = (VPWR === 1'b1) && (VGND === 1'b0);

    zuloom__udp_clkgate latch0 (latched, GATE_delayed, CLK_delayed, notifier);
    // The NAND2(CLK, latched) and the output inverter of the circuit.
    and and0 (gated, CLK_delayed, latched);
    // An unpowered cell drives X, so that a missing supply is loud.
    assign gated_powered = awake ? gated : 1'bx;
    buf out0 (GCLK, gated_powered);

    specify
        // Delays (ns) from the tt Liberty at the stated point (verilog_point
        // in spec.tcl): GCLK follows CLK, both edges.
        specparam tpd_CLK_GCLK_rise = 0.0;  // zu:lib GCLK CLK combinational cell_rise delay
        specparam tpd_CLK_GCLK_fall = 0.0;  // zu:lib GCLK CLK combinational cell_fall delay
        // GATE against the closing (rising) edge of CLK.
        specparam tsetup_GATE_rise  = 0.0;  // zu:lib GATE CLK setup_rising rise_constraint constraint
        specparam tsetup_GATE_fall  = 0.0;  // zu:lib GATE CLK setup_rising fall_constraint constraint
        specparam thold_GATE_rise   = 0.0;  // zu:lib GATE CLK hold_rising rise_constraint constraint
        specparam thold_GATE_fall   = 0.0;  // zu:lib GATE CLK hold_rising fall_constraint constraint

        ( CLK +=> GCLK ) = ( tpd_CLK_GCLK_rise , tpd_CLK_GCLK_fall );

        $setuphold ( posedge CLK , posedge GATE , tsetup_GATE_rise , thold_GATE_rise , notifier , awake , awake , CLK_delayed , GATE_delayed ) ;
        $setuphold ( posedge CLK , negedge GATE , tsetup_GATE_fall , thold_GATE_fall , notifier , awake , awake , CLK_delayed , GATE_delayed ) ;
    endspecify
endmodule
`endcelldefine

`default_nettype wire
