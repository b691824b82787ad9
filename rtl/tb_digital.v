// Icarus testbench of digital_top against the model's vector files, and writer of the element-bit stream
module tb_digital;

    localparam      HALF_PERIOD = 5;
    localparam      SHOWN       = 10;
    localparam      LINE        = 8 * 128;
    localparam      PATH        = 8 * 1024;
    localparam      TOKEN       = 8 * 32;

    reg               clk = 1'b0;
    reg               rst = 1'b1;
    reg signed [23:0] x   = 24'sd0;

    wire        [5:0]  A;
    wire        [4:0]  B;
    wire signed [2:0]  C;
    wire        [15:0] db;
    wire        [7:0]  dc;

    digital_top dut (
        .clk (clk),
        .rst (rst),
        .x   (x),
        .A   (A),
        .B   (B),
        .C   (C),
        .db  (db),
        .dc  (dc)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // string helpers (Icarus keeps a string right-justified, last character in the low byte)
    function integer text_length;
        input [PATH-1:0] text;
        begin
            text_length = 0;
            while (text_length < PATH / 8 && text[8*text_length +: 8] != 8'd0)
                text_length = text_length + 1;
        end
    endfunction

    // '0' and '1' differ only in bit 0, so a bit field reads 8'h30 in every byte with bit 0 masked
    function is_bits;
        input [TOKEN-1:0] text;
        input integer     width;
        reg   [TOKEN-1:0] field;
        begin
            field = {TOKEN{1'b1}} >> (TOKEN - 8 * width);
            is_bits = (text & ~field) == 0 && (text & field & {TOKEN/8{8'hfe}}) == (field & {TOKEN/8{8'h30}});
        end
    endfunction

    function [15:0] bits_of;
        input [TOKEN-1:0] text;
        integer i;
        begin
            for (i = 0; i < 16; i = i + 1)
                bits_of[i] = text[8*i];
        end
    endfunction

    // "tests/cases/vectors_sine.txt" gives "sine"
    function [PATH-1:0] case_name;
        input [PATH-1:0] path;
        integer length, i, cut;
        begin
            case_name = path;
            if (case_name[31:0] == ".txt")
                case_name = case_name >> 32;
            cut = -1;
            for (i = text_length(case_name) - 1; i >= 0; i = i - 1)
                if (case_name[8*i +: 8] == "/")
                    cut = i;
            if (cut >= 0)
                case_name = case_name & ((1'b1 << (8 * cut)) - 1'b1);
            length = text_length(case_name);
            if (length > 8 && case_name[8*(length-8) +: 64] == "vectors_")
                case_name = case_name & ((1'b1 << (8 * (length - 8))) - 1'b1);
        end
    endfunction

    // vector mode state
    reg  [PATH-1:0]  path;
    reg  [PATH-1:0]  name;
    reg  [LINE-1:0]  line;
    reg  [TOKEN-1:0] db_text;
    reg  [TOKEN-1:0] dc_text;
    reg  [TOKEN-1:0] extra;
    integer         file;
    integer         line_number;
    integer         fields;
    integer         clocks;
    integer         mismatches;
    integer         x_file, a_file, b_file, c_file;
    reg     [15:0]  db_file;
    reg     [7:0]   dc_file;
    reg             in_header;
    reg             have_line;

    // stream mode state
    integer         count;
    integer         n;
    real            amplitude;
    real            pi;

    task garbled;
        input [8*64-1:0] reason;
        begin
            $display("vectors %0s: line %0d is garbled (%0s): %0s", name, line_number, reason, line);
            $fatal(1, "garbled vector file %0s", path);
        end
    endtask

    // next clock line of the file into the *_file registers, comments skipped
    task next_line;
        integer first;
        reg     done;
        begin
            have_line = 1'b0;
            done = 1'b0;
            while (!done) begin
                first = $fgetc(file);
                line = 0;
                if (first == -1) begin
                    done = 1'b1;
                end else if (first == "#") begin
                    // Comments are skipped a character at a time, because vvp slows down in step
                    // with the width of the line buffer and a clock line is short.
                    line_number = line_number + 1;
                    if (!in_header)
                        garbled("comment after the first clock");
                    while (first != "\n" && first != -1)
                        first = $fgetc(file);
                end else begin
                    line_number = line_number + 1;
                    in_header = 1'b0;
                    first = $ungetc(first, file);
                    fields = $fgets(line, file);
                    if (line[7:0] == "\n")
                        line = line >> 8;
                    else if (!$feof(file))
                        garbled("too long");
                    if (line[7:0] == "\r")
                        line = line >> 8;

                    db_text = 0;
                    dc_text = 0;
                    extra = 0;
                    fields = $sscanf(line, "%d %d %d %d %s %s %s", x_file, a_file, b_file, c_file,
                                     db_text, dc_text, extra);
                    if (fields != 6)
                        garbled("not six fields");
                    if (x_file < -8388608 || x_file > 8388607)
                        garbled("x out of 24 bits");
                    if (!is_bits(db_text, 16))
                        garbled("DB is not 16 bits");
                    if (!is_bits(dc_text, 8))
                        garbled("DC is not 8 bits");
                    db_file = bits_of(db_text);
                    dc_file = bits_of(dc_text);
                    have_line = 1'b1;
                    done = 1'b1;
                end
            end
        end
    endtask

    task compare;
        begin
            if (A !== a_file || B !== b_file || $signed(C) !== c_file || db !== db_file || dc !== dc_file) begin
                mismatches = mismatches + 1;
                if (mismatches <= SHOWN)
                    $display("clock %0d: x %0d got A %0d B %0d C %0d DB %b DC %b, expected A %0d B %0d C %0d DB %b DC %b",
                             clocks, x, A, B, $signed(C), db, dc, a_file, b_file, c_file, db_file, dc_file);
            end
        end
    endtask

    task run_vectors;
        begin
            name = case_name(path);
            file = $fopen(path, "r");
            if (file == 0) begin
                $display("vectors %0s: cannot open %0s", name, path);
                $fatal(1, "missing vector file %0s", path);
            end

            line_number = 0;
            clocks = 0;
            mismatches = 0;
            in_header = 1'b1;

            // reset for two clocks, released on a falling edge
            repeat (2) @(posedge clk);
            @(negedge clk);
            rst = 1'b0;

            // x[n] is sampled at the next rising edge and its outputs are read on the falling edge after it
            next_line;
            while (have_line) begin
                x = x_file;
                @(negedge clk);
                compare;
                clocks = clocks + 1;
                next_line;
            end
            $fclose(file);

            $display("vectors %0s: %0d clocks, %0d mismatches", name, clocks, mismatches);
            if (clocks == 0)
                $fatal(1, "no clocks in %0s", path);
            if (mismatches > 0)
                $fatal(1, "%0d mismatches in %0s", mismatches, path);
            $finish;
        end
    endtask

    task run_stream;
        begin
            if (!$test$plusargs("tone"))
                $fatal(1, "stream mode needs +tone");
            if (!$value$plusargs("clocks=%d", count) || count <= 0)
                $fatal(1, "stream mode needs +clocks=N with N > 0");
            file = $fopen(path, "w");
            if (file == 0)
                $fatal(1, "cannot write %0s", path);

            pi = 3.141592653589793;
            amplitude = $pow(10.0, -1.0 / 20.0) * 8388608.0;

            repeat (2) @(posedge clk);
            @(negedge clk);
            rst = 1'b0;

            // A real rounds to the nearest integer with ties away from zero, where the model rounds ties
            // to even. No sample of this tone is a tie, and the two tones agree over all 266,240 clocks.
            for (n = 0; n < count; n = n + 1) begin
                x = amplitude * $sin(2.0 * pi * 43.0 * n / 262144.0);
                @(negedge clk);
                $fwrite(file, "%b %b\n", db, dc);
            end
            $fclose(file);

            $display("stream %0s: %0d clocks of the -1 dBFS tone", path, count);
            $finish;
        end
    endtask

    initial begin
        path = 0;
        if ($value$plusargs("vectors=%s", path))
            run_vectors;
        else if ($value$plusargs("stream=%s", path))
            run_stream;
        else
            $fatal(1, "give +vectors=PATH, or +stream=PATH +clocks=N +tone");
    end

endmodule
