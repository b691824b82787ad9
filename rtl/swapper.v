// Swapper cell of the butterfly scrambler.
// Equal inputs pass straight through. When exactly one input is high, the one goes to the low output
// if the state bit is clear and to the high output if it is set, and the state bit then toggles, so
// the two outputs take turns. The outputs are combinational from the inputs and the state.
module swapper (
    input  wire clk,
    input  wire rst,
    input  wire lo,
    input  wire hi,
    output wire out_lo,
    output wire out_hi
);

    reg  state;

    wire differ = lo ^ hi;

    assign out_lo = differ ? ~state : lo;
    assign out_hi = differ ?  state : hi;

    always @(posedge clk) begin
        if (rst)
            state <= 1'b0;
        else if (differ)
            state <= ~state;
    end

endmodule
