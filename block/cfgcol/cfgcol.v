// cfgcol -- a configuration column: 16 zuloom__cfglat_1 written one word
// line at a time and read back through a mux into a flip-flop.
//
// Write: with we high, waddr picks a row; the row's kit clock gate
// (sky130_fd_sc_hd__dlclkp_1) passes clk onto its word line WL[i], so WL is a
// clock to STA and D is timed against WL's closing (falling) edge.  The gate
// latches its enable while clk is low: a write set up in one cycle pulses
// WL during the high phase of the next, and the latch takes bl then.
// Clear: rst_n low clears every latch at once (asynchronous, dominant).
// Read: raddr picks a latch; its Q goes through kit muxes into a flip-flop.
//
// The latches, the clock gates and the buffers of bl and rst_n are placed by
// hand and marked (* keep, dont_touch = 1 *): synthesis keeps them and the
// resizer leaves them (block/cfgcol/*_dont_touch.tcl lift the mark where PDN
// and CTS must connect them).  bl and rst_n each load 16 latches, more than
// max fanout, and the resizer cannot buffer a net whose loads are all
// dont_touch: two buffers per net, eight latches each, do it here.
module cfgcol (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       we,
    input  wire [3:0] waddr,
    input  wire       bl,
    input  wire [3:0] raddr,
    output reg        rdata
);
    // One-hot word-line enables, decoded by synthesis into kit gates.
    wire [15:0] wl_en = we ? (16'b1 << waddr) : 16'b0;
    wire [15:0] wl;
    wire [15:0] q;
    wire bl_lo, bl_hi, rst_lo, rst_hi;

    (* keep, dont_touch = 1 *) sky130_fd_sc_hd__buf_2 u_bl_lo  (.A(bl),    .X(bl_lo));
    (* keep, dont_touch = 1 *) sky130_fd_sc_hd__buf_2 u_bl_hi  (.A(bl),    .X(bl_hi));
    (* keep, dont_touch = 1 *) sky130_fd_sc_hd__buf_2 u_rst_lo (.A(rst_n), .X(rst_lo));
    (* keep, dont_touch = 1 *) sky130_fd_sc_hd__buf_2 u_rst_hi (.A(rst_n), .X(rst_hi));

    genvar i;
    generate
        for (i = 0; i < 16; i = i + 1) begin : row
            (* keep, dont_touch = 1 *) sky130_fd_sc_hd__dlclkp_1 u_wl (
                .CLK(clk), .GATE(wl_en[i]), .GCLK(wl[i]));
            (* keep, dont_touch = 1 *) zuloom__cfglat_1 u_lat (
                .D(i < 8 ? bl_lo : bl_hi), .RESET_B(i < 8 ? rst_lo : rst_hi),
                .WL(wl[i]), .Q(q[i]));
        end
    endgenerate

    always @(posedge clk) rdata <= q[raddr];
endmodule
