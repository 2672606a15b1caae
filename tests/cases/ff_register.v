// tests/cases/ff_register.v -- a small register with an asynchronous
// active-low reset, written for tests/cell_flipflop.test: Yosys's
// dfflibmap, given our Liberty alone, must map every bit onto the library's
// flip-flop, and the mapped netlist must simulate as this RTL.  A 4-bit
// counter with an enable and a 4-bit shift register, both cleared at once
// by rst_n low, whatever clk does.
module ff_register (
    input            clk,
    input            rst_n,
    input            en,
    input            din,
    output reg [3:0] count,
    output reg [3:0] shift
);
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= 4'd0;
            shift <= 4'd0;
        end else begin
            if (en) count <= count + 4'd1;
            shift <= {shift[2:0], din};
        end
    end
endmodule
