// Second-order error-feedback modulator with NTF (1 - z^-1)^2 and a 64-level quantizer.
// The input is moved to the quantizer's mid-scale, so 0 dBFS spans +/-32 levels, and the last two
// quantization errors are added back as -2 e1 + e2. The sum is rounded half up to a level and limited
// to 0..63, and the new error is clamped to -2^20..2^20-1 so that an overloaded loop stays bounded.
// The arithmetic is 32-bit signed with 18 fractional bits, and A is combinational from x and the state.
module modulator (
    input  wire               clk,
    input  wire               rst,
    input  wire signed [23:0] x,
    output wire        [5:0]  A
);

    localparam signed [31:0] MID_SCALE = 32'sd8257536;
    localparam signed [31:0] HALF_STEP = 32'sd131072;
    localparam signed [31:0] ERROR_MAX = 32'sd1048575;
    localparam signed [31:0] ERROR_MIN = -32'sd1048576;

    reg  signed [31:0] e1;
    reg  signed [31:0] e2;

    wire signed [31:0] x_wide = x;
    wire signed [31:0] u = x_wide + MID_SCALE;
    wire signed [31:0] v = u - 2 * e1 + e2;

    // quantizer
    wire signed [31:0] rounded = (v + HALF_STEP) >>> 18;
    assign A = (rounded < 0) ? 6'd0 : (rounded > 63) ? 6'd63 : rounded[5:0];

    // error and clamp
    wire signed [31:0] error_raw = $signed({8'd0, A, 18'd0}) - v;
    wire signed [31:0] error = (error_raw < ERROR_MIN) ? ERROR_MIN :
                               (error_raw > ERROR_MAX) ? ERROR_MAX : error_raw;

    always @(posedge clk) begin
        if (rst) begin
            e1 <= 32'sd0;
            e2 <= 32'sd0;
        end else begin
            e1 <= error;
            e2 <= e1;
        end
    end

endmodule
