// Thermometer decoder: line i is high for every i below count
module thermometer #(
    parameter LINES = 16,
    parameter WIDTH = 5
) (
    input  wire [WIDTH-1:0] count,
    output wire [LINES-1:0] lines
);

    genvar i;
    generate
        for (i = 0; i < LINES; i = i + 1) begin : line
            assign lines[i] = (count > i);
        end
    endgenerate

endmodule
