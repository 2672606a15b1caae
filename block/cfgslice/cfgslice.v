// cfgslice -- a configuration slice of the routing fabric, made of the five
// zuloom cells: two configuration columns of six zuloom__cfglat_1 each, the
// bits driving the selects of two 4:1 trees of zuloom__tgmux2_1 (connection
// boxes) and the enables of eight zuloom__tbuf_2 onto four shared tracks
// (a switch box), the tracks captured by kit flip-flops.
//
// Configuration: clk is the configuration clock.  Column c's clock passes
// through its own zuloom__clkgate_1, open only while that column loads
// (we high and wcol == c, set up while clk is low); the gated clock GCLK is
// the column's word line, so each bit takes its bit line bl[r] while GCLK
// is high, and in run mode (we low) clk stops at the two clkgate_1 CLK pins.
// The bit lines and the reset net are driven by zuloom__buf_4.  rst_n low
// clears every bit (asynchronous): every select 0, every driver off, so
// after reset no track has two drivers.
//
// Run mode: tree t picks one of in[4t+3:4t] by bits (sel); track k is driven
// by tree k%2 (enable bit 4+k) or by its incoming track xin[k] (enable bit
// 8+k); a kit flip-flop captures each track on clk into trk_q[k].
//
// Bit b = column b/6, row b%6: column 0 holds the selects (bits 0-3) and the
// tree drivers' enables of tracks 0 and 1 (bits 4, 5); column 1 the tree
// enables of tracks 2, 3 (bits 6, 7) and the incoming drivers' (bits 8-11).
//
// Every zuloom cell, the clock gates and the bit-line and reset buffers are
// instantiated here and marked (* keep, dont_touch = 1 *): synthesis keeps
// them and the resizer leaves them (block/cfgslice/*_dont_touch.tcl lift the
// mark where PDN and CTS must connect them).  The reset net loads 12 latches,
// more than max fanout, and the resizer cannot buffer a net whose loads are
// all dont_touch: two buffers, one a column, do it here.
module cfgslice (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       we,
    input  wire       wcol,
    input  wire [5:0] bl,
    input  wire [7:0] in,
    input  wire [3:0] xin,
    output reg  [3:0] trk_q
);
    localparam ROWS = 6;
    wire [11:0] bit_q;
    wire [1:0]  wl;
    wire [1:0]  rst_b;
    wire [5:0]  bl_b;
    // The column's enable, decoded by synthesis into kit gates.
    wire [1:0]  col_en = we ? (wcol ? 2'b10 : 2'b01) : 2'b00;
    // Each column's word line: its clock gate's GCLK.
    wire [1:0]  col_wl = wl;

    genvar c, r, t, k;
    generate
        for (r = 0; r < ROWS; r = r + 1) begin : bitline
            (* keep, dont_touch = 1 *) zuloom__buf_4 u_bl (.A(bl[r]), .X(bl_b[r]));
        end
        for (c = 0; c < 2; c = c + 1) begin : col
            (* keep, dont_touch = 1 *) zuloom__buf_4 u_rst (.A(rst_n), .X(rst_b[c]));
            (* keep, dont_touch = 1 *) zuloom__clkgate_1 u_cg (
                .CLK(clk), .GATE(col_en[c]), .GCLK(wl[c]));
            for (r = 0; r < ROWS; r = r + 1) begin : row
                (* keep, dont_touch = 1 *) zuloom__cfglat_1 u_lat (
                    .D(bl_b[r]), .WL(col_wl[c]), .RESET_B(rst_b[c]), .Q(bit_q[c * ROWS + r]));
            end
        end
        // Two 4:1 trees: the first level on sel bit 2t, the second on 2t+1.
        for (t = 0; t < 2; t = t + 1) begin : tree
            wire lo, hi, x;
            (* keep, dont_touch = 1 *) zuloom__tgmux2_1 u_lo (
                .A0(in[4 * t]),     .A1(in[4 * t + 1]), .S(bit_q[2 * t]),     .X(lo));
            (* keep, dont_touch = 1 *) zuloom__tgmux2_1 u_hi (
                .A0(in[4 * t + 2]), .A1(in[4 * t + 3]), .S(bit_q[2 * t]),     .X(hi));
            (* keep, dont_touch = 1 *) zuloom__tgmux2_1 u_out (
                .A0(lo),            .A1(hi),            .S(bit_q[2 * t + 1]), .X(x));
        end
        // Track k: two drivers, never both enabled by a sane configuration.
        for (k = 0; k < 4; k = k + 1) begin : track
            wire trk;
            (* keep, dont_touch = 1 *) zuloom__tbuf_2 u_tree (
                .A(k % 2 ? tree[1].x : tree[0].x), .EN(bit_q[4 + k]), .Z(trk));
            (* keep, dont_touch = 1 *) zuloom__tbuf_2 u_xin (
                .A(xin[k]), .EN(bit_q[8 + k]), .Z(trk));
            always @(posedge clk) trk_q[k] <= trk;
        end
    endgenerate
endmodule
