// Butterfly scrambler of LINES thermometer lines (a power of two) in log2(LINES) stages of swappers.
// Stage k pairs line i with line i + 2^k for every i whose bit k is clear, and swapper j of a stage
// takes the j-th such pair in order of i. The last stage drives the element bits. Each swapper holds
// one state bit, and the outputs are combinational from the inputs and the states.
module butterfly #(
    parameter LINES = 16
) (
    input  wire             clk,
    input  wire             rst,
    input  wire [LINES-1:0] in,
    output wire [LINES-1:0] out
);

    localparam STAGES = $clog2(LINES);

    // Every stage keeps its own nets. One flat vector over all stages, driven bit by bit from the
    // swappers, made Icarus about ten times slower.
    genvar k, j;
    generate
        for (k = 0; k < STAGES; k = k + 1) begin : stage
            wire [LINES-1:0] inputs;
            wire [LINES-1:0] outputs;

            if (k == 0) begin : first
                assign inputs = in;
            end else begin : next
                assign inputs = stage[k-1].outputs;
            end

            for (j = 0; j < LINES / 2; j = j + 1) begin : pair
                localparam LOW  = ((j >> k) << (k + 1)) | (j & ((1 << k) - 1));
                localparam HIGH = LOW + (1 << k);

                swapper swap (
                    .clk    (clk),
                    .rst    (rst),
                    .lo     (inputs[LOW]),
                    .hi     (inputs[HIGH]),
                    .out_lo (outputs[LOW]),
                    .out_hi (outputs[HIGH])
                );
            end
        end
    endgenerate

    assign out = stage[STAGES-1].outputs;

endmodule
