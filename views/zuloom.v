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

// ---- zuloom__clkgate_1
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
        specparam tpd_CLK_GCLK_rise = 0.1216649;  // zu:lib GCLK CLK combinational cell_rise delay @ index_1[2]=0.0531329 index_2[2]=0.00336862
        specparam tpd_CLK_GCLK_fall = 0.1177102;  // zu:lib GCLK CLK combinational cell_fall delay @ index_1[2]=0.0531329 index_2[2]=0.00336862
        // GATE against the closing (rising) edge of CLK.
        specparam tsetup_GATE_rise  = 0.3226685;  // zu:lib GATE CLK setup_rising rise_constraint constraint @ index_1[0]=0.01 index_2[0]=0.01
        specparam tsetup_GATE_fall  = 0.09732992;  // zu:lib GATE CLK setup_rising fall_constraint constraint @ index_1[0]=0.01 index_2[0]=0.01
        specparam thold_GATE_rise   = -0.2153066;  // zu:lib GATE CLK hold_rising rise_constraint constraint @ index_1[0]=0.01 index_2[0]=0.01
        specparam thold_GATE_fall   = -0.07913005;  // zu:lib GATE CLK hold_rising fall_constraint constraint @ index_1[0]=0.01 index_2[0]=0.01

        ( CLK +=> GCLK ) = ( tpd_CLK_GCLK_rise , tpd_CLK_GCLK_fall );

        $setuphold ( posedge CLK , posedge GATE , tsetup_GATE_rise , thold_GATE_rise , notifier , awake , awake , CLK_delayed , GATE_delayed ) ;
        $setuphold ( posedge CLK , negedge GATE , tsetup_GATE_fall , thold_GATE_fall , notifier , awake , awake , CLK_delayed , GATE_delayed ) ;
    endspecify
endmodule
`endcelldefine

`default_nettype wire

// ---- zuloom__dfrtp_1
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
        specparam tpd_CLK_Q_rise     = 0.3216189;  // zu:lib Q CLK rising_edge cell_rise delay @ index_1[2]=0.0531329 index_2[2]=0.00352281
        specparam tpd_CLK_Q_fall     = 0.2828298;  // zu:lib Q CLK rising_edge cell_fall delay @ index_1[2]=0.0531329 index_2[2]=0.00352281
        specparam tpd_RESET_B_Q_fall = 0.3375418;  // zu:lib Q RESET_B clear cell_fall delay @ index_1[2]=0.0531329 index_2[2]=0.00352281
        specparam tsetup_D_rise      = -0.01920654;  // zu:lib D CLK setup_rising rise_constraint constraint @ index_1[0]=0.01 index_2[0]=0.01
        specparam tsetup_D_fall      = 0.06115845;  // zu:lib D CLK setup_rising fall_constraint constraint @ index_1[0]=0.01 index_2[0]=0.01
        specparam thold_D_rise       = 0.02763652;  // zu:lib D CLK hold_rising rise_constraint constraint @ index_1[0]=0.01 index_2[0]=0.01
        specparam thold_D_fall       = -0.011922;  // zu:lib D CLK hold_rising fall_constraint constraint @ index_1[0]=0.01 index_2[0]=0.01
        specparam trecovery_RESET_B  = -0.1076192;  // zu:lib RESET_B CLK recovery_rising rise_constraint constraint @ index_1[0]=0.01 index_2[0]=0.01
        specparam tremoval_RESET_B   = 0.1550108;  // zu:lib RESET_B CLK removal_rising rise_constraint constraint @ index_1[0]=0.01 index_2[0]=0.01
        // Pulse widths: the Liberty's rise_constraint is the high pulse (it
        // starts on a rising edge), fall_constraint the low one.
        specparam tpw_CLK_high       = 0.1358067;  // zu:lib CLK CLK min_pulse_width rise_constraint constraint @ index_1[0]=0.01
        specparam tpw_CLK_low        = 0.2170664;  // zu:lib CLK CLK min_pulse_width fall_constraint constraint @ index_1[0]=0.01
        specparam tpw_RESET_B_low    = 0.2552055;  // zu:lib RESET_B RESET_B min_pulse_width fall_constraint constraint @ index_1[0]=0.01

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

// ---- zuloom__tbuf_2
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
        specparam tpd_A_Z_rise = 0.1011879;      // zu:lib Z A combinational cell_rise delay @ index_1[2]=0.0531329 index_2[2]=0.00590717
        specparam tpd_A_Z_fall = 0.1117865;      // zu:lib Z A combinational cell_fall delay @ index_1[2]=0.0531329 index_2[2]=0.00590717
        specparam ten_EN_Z_rise = 0.1074284;     // zu:lib Z EN three_state_enable cell_rise delay @ index_1[2]=0.0531329 index_2[2]=0.00590717
        specparam ten_EN_Z_fall = 0.04732068;     // zu:lib Z EN three_state_enable cell_fall delay @ index_1[2]=0.0531329 index_2[2]=0.00590717
        specparam tdis_EN_Z_rise = 0.01220375;    // zu:lib Z EN three_state_disable cell_rise delay @ index_1[2]=0.0531329 index_2[2]=0.00590717
        specparam tdis_EN_Z_fall = 0.1106332;    // zu:lib Z EN three_state_disable cell_fall delay @ index_1[2]=0.0531329 index_2[2]=0.00590717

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

// ---- zuloom__tgmux2_1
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
        specparam tpd_A0_X_rise = 0.1202371;  // zu:lib X A0 combinational cell_rise delay @ index_1[2]=0.0531329 index_2[2]=0.00351048
        specparam tpd_A0_X_fall = 0.2259307;  // zu:lib X A0 combinational cell_fall delay @ index_1[2]=0.0531329 index_2[2]=0.00351048
        specparam tpd_A1_X_rise = 0.1177588;  // zu:lib X A1 combinational cell_rise delay @ index_1[2]=0.0531329 index_2[2]=0.00351048
        specparam tpd_A1_X_fall = 0.2347654;  // zu:lib X A1 combinational cell_fall delay @ index_1[2]=0.0531329 index_2[2]=0.00351048
        specparam tpd_S_X_rise = 0.1088794;   // zu:lib X S combinational cell_rise delay @ index_1[2]=0.0531329 index_2[2]=0.00351048
        specparam tpd_S_X_fall = 0.2130517;   // zu:lib X S combinational cell_fall delay @ index_1[2]=0.0531329 index_2[2]=0.00351048

        ( A0 +=> X ) = ( tpd_A0_X_rise , tpd_A0_X_fall );
        ( A1 +=> X ) = ( tpd_A1_X_rise , tpd_A1_X_fall );
        ( S => X ) = ( tpd_S_X_rise , tpd_S_X_fall );
    endspecify
endmodule
`endcelldefine

`default_nettype wire
