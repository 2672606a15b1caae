// zuloom__dfrtp_1 -- D flip-flop with asynchronous active-low clear:
// functional model with timing.
//
//   CLK rising   : Q takes D
//   CLK falling  : nothing is taken; D moving while CLK is high or low
//                  changes nothing
//   RESET_B = 0  : Q = 0 at once, whatever CLK and D do (dominant,
//                  asynchronous); its release takes nothing until the next
//                  rising edge of CLK
//
// Pins in netlist order: CLK D RESET_B VGND VNB VPB VPWR Q; the power pins
// are ports only under `USE_POWER_PINS, as in sky130_fd_sc_hd.  Unpowered
// (VPWR not 1 or VGND not 0) Q is X.
//
// Here, in cells/, the specparam values are placeholders (0, as the kit's
// own models carry).  In the library file views/zuloom.v, zu::write_verilog
// has replaced every value tagged "// zu:lib ..." with the tt Liberty's
// number at the point spec.tcl states (verilog_point: delays at input slew
// index_1[2], load index_2[2]; constraints and pulse widths at slews index
// [0][0]) and noted the slews and load after "@".  The tag names the Liberty
// table:
//   zu:lib <pin> <related_pin> <timing_type> <table> <point kind>
// so that the numbers are read from the Liberty, never typed, and cannot
// drift from it.

`timescale 1ns / 1ps
`default_nettype none

// The storage element: edge-triggered on clk's rising edge, with a dominant
// active-low clear.  Rows that keep a known value under an X input (CLK or
// RESET_B unknown while the outcome cannot differ) stop X from spreading
// needlessly.  A toggle of the notifier (a timing-check violation) makes Q
// unknown.  The clear's rows are level rows, which a UDP matches before its
// edge rows: while reset_b is 0 no edge of clk or d reaches q.
primitive zuloom__udp_dfrtp (q, d, clk, reset_b, notifier);
    output q;
    input  d, clk, reset_b, notifier;
    reg    q;
    table
    //  d   clk   reset_b notifier : q : q+
        ?   ?     0       ?        : ? : 0 ;   // clear dominates
        0   (01)  ?       ?        : ? : 0 ;   // rising edge takes 0 (clear cannot differ)
        1   (01)  1       ?        : ? : 1 ;   // rising edge takes 1
        0   (0x)  ?       ?        : 0 : 0 ;   // CLK to or from unknown, D equals Q
        1   (0x)  1       ?        : 1 : 1 ;
        0   (x1)  ?       ?        : 0 : 0 ;
        1   (x1)  1       ?        : 1 : 1 ;
        ?   (?0)  ?       ?        : ? : - ;   // falling edge takes nothing
        ?   (1x)  ?       ?        : ? : - ;   // from high: no rising edge
        *   ?     ?       ?        : ? : - ;   // D alone changes nothing
        ?   ?     (?1)    ?        : ? : - ;   // release of the clear: hold
        ?   ?     (?x)    ?        : 0 : 0 ;   // clear unknown while holding 0
        ?   ?     ?       *        : ? : x ;   // timing violation
    endtable
endprimitive

`celldefine
module zuloom__dfrtp_1 (
    CLK,
    D,
    RESET_B,
`ifdef USE_POWER_PINS
    VGND,
    VNB,
    VPB,
    VPWR,
`endif
    Q
);
    input  CLK;
    input  D;
    input  RESET_B;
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
    wire D_delayed, CLK_delayed, RESET_B_delayed;
    wire stored, stored_powered, awake, cond_capture, cond_clock;

    assign awake        = (VPWR === 1'b1) && (VGND === 1'b0);
    // Setup and hold apply only when an edge can land (clear released).
    assign cond_capture = awake && (RESET_B_delayed === 1'b1);
    // CLK's pulse widths matter only while the clear is released.
    assign cond_clock   = awake && (RESET_B === 1'b1);

    zuloom__udp_dfrtp ff0 (stored, D_delayed, CLK_delayed, RESET_B_delayed, notifier);
    // An unpowered cell drives X, so that a missing supply is loud.
    assign stored_powered = awake ? stored : 1'bx;
    buf out0 (Q, stored_powered);

    specify
        // Delays (ns) from the tt Liberty at the stated point (verilog_point
        // in spec.tcl): (rise, fall) where a path can do both.
        specparam tpd_CLK_Q_rise     = 0.0;  // zu:lib Q CLK rising_edge cell_rise delay
        specparam tpd_CLK_Q_fall     = 0.0;  // zu:lib Q CLK rising_edge cell_fall delay
        specparam tpd_RESET_B_Q_fall = 0.0;  // zu:lib Q RESET_B clear cell_fall delay
        specparam tsetup_D_rise      = 0.0;  // zu:lib D CLK setup_rising rise_constraint constraint
        specparam tsetup_D_fall      = 0.0;  // zu:lib D CLK setup_rising fall_constraint constraint
        specparam thold_D_rise       = 0.0;  // zu:lib D CLK hold_rising rise_constraint constraint
        specparam thold_D_fall       = 0.0;  // zu:lib D CLK hold_rising fall_constraint constraint
        specparam trecovery_RESET_B  = 0.0;  // zu:lib RESET_B CLK recovery_rising rise_constraint constraint
        specparam tremoval_RESET_B   = 0.0;  // zu:lib RESET_B CLK removal_rising rise_constraint constraint
        // Pulse widths: the Liberty's rise_constraint is the high pulse (it
        // starts on a rising edge), fall_constraint the low one.
        specparam tpw_CLK_high       = 0.0;  // zu:lib CLK CLK min_pulse_width rise_constraint constraint
        specparam tpw_CLK_low        = 0.0;  // zu:lib CLK CLK min_pulse_width fall_constraint constraint
        specparam tpw_RESET_B_low    = 0.0;  // zu:lib RESET_B RESET_B min_pulse_width fall_constraint constraint

        ( posedge CLK => ( Q +: D ) ) = ( tpd_CLK_Q_rise , tpd_CLK_Q_fall );
        // Clear only pulls Q down: the one delay serves both slots.
        ( negedge RESET_B => ( Q +: RESET_B ) ) = ( tpd_RESET_B_Q_fall , tpd_RESET_B_Q_fall );

        // D against the capturing (rising) edge of CLK; RESET_B release against it.
        $setuphold ( posedge CLK , posedge D , tsetup_D_rise , thold_D_rise , notifier , cond_capture , cond_capture , CLK_delayed , D_delayed ) ;
        $setuphold ( posedge CLK , negedge D , tsetup_D_fall , thold_D_fall , notifier , cond_capture , cond_capture , CLK_delayed , D_delayed ) ;
        $recrem ( posedge RESET_B , posedge CLK , trecovery_RESET_B , tremoval_RESET_B , notifier , awake , awake , RESET_B_delayed , CLK_delayed ) ;
        $width ( posedge CLK &&& cond_clock , tpw_CLK_high , 0 , notifier ) ;
        $width ( negedge CLK &&& cond_clock , tpw_CLK_low , 0 , notifier ) ;
        $width ( negedge RESET_B &&& awake , tpw_RESET_B_low , 0 , notifier ) ;
    endspecify
endmodule
`endcelldefine

`default_nettype wire
