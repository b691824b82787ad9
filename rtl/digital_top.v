// Digital side of the DAC: modulator, splitter, thermometer decoders and the B and C scramblers.
// Each rising edge of clk takes one PCM sample x[n], updates every state once, and loads A, B, C
// and the element bits of that sample into the output registers. The latency is one clock, so the
// outputs of sample n are valid from the edge that samples x[n] until the next edge.
// rst is synchronous and active high, and clears every state bit and the output registers.
module digital_top (
    input  wire               clk,
    input  wire               rst,
    input  wire signed [23:0] x,
    output reg         [5:0]  A,
    output reg         [4:0]  B,
    output reg  signed [2:0]  C,
    output reg         [15:0] db,
    output reg         [7:0]  dc
);

    wire        [5:0]  level;
    wire        [4:0]  level_b;
    wire signed [2:0]  level_c;
    wire        [15:0] thermometer_b;
    wire        [7:0]  thermometer_c;
    wire        [15:0] elements_b;
    wire        [7:0]  elements_c;

    modulator modulator (
        .clk (clk),
        .rst (rst),
        .x   (x),
        .A   (level)
    );

    splitter splitter (
        .clk (clk),
        .rst (rst),
        .A   (level),
        .B   (level_b),
        .C   (level_c)
    );

    // C + 4 ones on the C lines
    wire [3:0] count_c = {level_c[2], level_c} + 4'd4;

    thermometer #(.LINES(16), .WIDTH(5)) decoder_b (
        .count (level_b),
        .lines (thermometer_b)
    );

    thermometer #(.LINES(8), .WIDTH(4)) decoder_c (
        .count (count_c),
        .lines (thermometer_c)
    );

    butterfly #(.LINES(16)) scrambler_b (
        .clk (clk),
        .rst (rst),
        .in  (thermometer_b),
        .out (elements_b)
    );

    butterfly #(.LINES(8)) scrambler_c (
        .clk (clk),
        .rst (rst),
        .in  (thermometer_c),
        .out (elements_c)
    );

    // output registers
    always @(posedge clk) begin
        if (rst) begin
            A  <= 6'd0;
            B  <= 5'd0;
            C  <= 3'sd0;
            db <= 16'd0;
            dc <= 8'd0;
        end else begin
            A  <= level;
            B  <= level_b;
            C  <= level_c;
            db <= elements_b;
            dc <= elements_c;
        end
    end

endmodule
