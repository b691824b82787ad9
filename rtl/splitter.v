// First-order splitter of the quantizer level A into the B and C segments.
// The level plus the splitter's own remainder s (0..3) is divided by four, the quotient is B (0..16)
// and the new remainder is kept for the next clock. C is the change of the remainder (-3..3), which
// equals A - 4B, so it carries no signal. B and C are combinational from A and the state.
module splitter (
    input  wire              clk,
    input  wire              rst,
    input  wire        [5:0] A,
    output wire        [4:0] B,
    output wire signed [2:0] C
);

    reg  [1:0] remainder;

    wire [6:0] total = A + remainder;

    assign B = total[6:2];
    assign C = $signed({1'b0, total[1:0]}) - $signed({1'b0, remainder});

    always @(posedge clk) begin
        if (rst)
            remainder <= 2'd0;
        else
            remainder <= total[1:0];
    end

endmodule
