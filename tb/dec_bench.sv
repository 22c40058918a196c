// Self-checking bench of the decimation filter, against a direct sinc3 sum over the last 382 bits
`timescale 1ns / 1ps

module dec_bench;

    localparam int Ratio = 128;
    localparam int Taps = 3 * (Ratio - 1) + 1;
    localparam longint Highest = 2097151;
    localparam longint Lowest = -2097152;
    localparam realtime HalfPeriod = 81.380ns;

    // The word strobed at rising edge N holds the bits sampled at edge N-3 and before. Bits before the
    // reset count as 0, which is the state that reset leaves in the filter.
    localparam int Lag = 3;

    // Each run lasts 8 words, so at least 4 of them see nothing but the run.
    localparam int RunWords = 8;
    localparam int LeastSettledWords = 4;
    localparam int LeastFileBits = 4 * Ratio;
    localparam int Runs = 6;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic               bit_in = 1'b0;
    logic signed [21:0] data_out;
    logic               valid;

    decimator dut (
        .clk(clk),
        .rst_n(rst_n),
        .bit_in(bit_in),
        .data_out(data_out),
        .valid(valid)
    );

    always #HalfPeriod clk = ~clk;

    // sinc3 weights
    longint weight [Taps];

    initial begin
        longint pair [2 * Ratio - 1];
        longint total;

        total = 0;
        for (int k = 0; k < 2 * Ratio - 1; k++)
            pair[k] = (k < Ratio) ? k + 1 : 2 * Ratio - 1 - k;
        for (int k = 0; k < Taps; k++) begin
            weight[k] = 0;
            for (int j = 0; j < Ratio; j++)
                if (k - j >= 0 && k - j < 2 * Ratio - 1)
                    weight[k] += pair[k - j];
            total += weight[k];
        end
        if (total != longint'(Ratio) * Ratio * Ratio)
            $fatal(1, "dec_bench: the weights add up to %0d", total);
    end

    // Every bit sampled since reset, with the segment it belongs to. Segment 0 is the file, and each run
    // after it has its own number and settled value.
    logic   stream [$];
    int     segment_of [$];
    int     segment = 0;
    longint settled_value [Runs + 1];
    int     settled_words [Runs + 1];

    int edges = 0;
    int words = 0;
    int wrong = 0;
    int missing = 0;
    int extra = 0;
    int failures = 0;
    int words_file = 0;

    function automatic longint reference(int newest);
        longint total = 0;
        for (int k = 0; k < Taps; k++)
            if (newest - k >= 1)
                total += stream[newest - k - 1] ? weight[k] : -weight[k];
        return (total > Highest) ? Highest : total;
    endfunction

    function automatic int settled_segment(int newest);
        if (newest - Taps + 1 < 1)
            return 0;
        for (int index = newest - Taps + 1; index <= newest; index++)
            if (segment_of[index - 1] != segment_of[newest - 1])
                return 0;
        return segment_of[newest - 1];
    endfunction

    task automatic report(string what, longint expected);
        if (failures <= 10)
            $display("dec_bench: edge %0d, %s: data_out %0d valid %b, expected %0d", edges, what, data_out, valid,
                     expected);
    endtask

    task automatic check();
        logic   strobe;
        longint expected;
        int     settled;

        strobe = (edges % Ratio == 0);
        if (strobe && valid !== 1'b1) begin
            missing++;
            failures++;
            report("missing strobe", 1);
        end
        if (!strobe && valid !== 1'b0) begin
            extra++;
            failures++;
            report("stray strobe", 0);
        end
        if (!strobe)
            return;

        words++;
        expected = reference(edges - Lag);
        if (words_file != 0)
            $fdisplay(words_file, "%0d %0d %0d", edges, data_out, expected);
        if (data_out !== expected[21:0]) begin
            wrong++;
            failures++;
            report("wrong word", expected);
        end

        // settled runs are also held to their known level
        settled = settled_segment(edges - Lag);
        if (settled != 0) begin
            settled_words[settled]++;
            if (data_out !== settled_value[settled][21:0]) begin
                wrong++;
                failures++;
                report("wrong settled word", settled_value[settled]);
            end
        end
    endtask

    always @(posedge clk) begin
        if (rst_n === 1'b1) begin
            edges++;
            stream.push_back(bit_in);
            segment_of.push_back(segment);
            #1 check();
        end
    end

    // stimulus
    task automatic drive(logic value);
        @(negedge clk);
        bit_in = value;
    endtask

    typedef enum {Ones, Zeros, Alternating} pattern_t;

    task automatic run(pattern_t pattern, longint level);
        @(negedge clk);
        if (segment == Runs)
            $fatal(1, "dec_bench: more than %0d runs", Runs);
        segment++;
        settled_value[segment] = level;
        settled_words[segment] = 0;
        for (int index = 0; index < RunWords * Ratio; index++) begin
            case (pattern)
                Ones:        bit_in = 1'b1;
                Zeros:       bit_in = 1'b0;
                Alternating: bit_in = index[0];
            endcase
            if (index < RunWords * Ratio - 1)
                @(negedge clk);
        end
    endtask

    task automatic read_bits(string path, output int count);
        int handle;
        int character;
        int line = 1;
        int in_line = 0;
        logic value;

        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "dec_bench: cannot open %s", path);
        count = 0;
        forever begin
            character = $fgetc(handle);
            if (character == 13)
                continue;
            if (character == "\n" || character == -1) begin
                if (in_line == 1) begin
                    drive(value);
                    count++;
                end else if (character == "\n" || in_line != 0) begin
                    $fatal(1, "dec_bench: %s line %0d is not one bit", path, line);
                end
                if (character == -1)
                    break;
                line++;
                in_line = 0;
            end else begin
                in_line++;
                if (character != "0" && character != "1")
                    in_line = 2;
                value = (character == "1");
            end
        end
        $fclose(handle);
    endtask

    initial begin
        string bits_path;
        string words_path;
        int    file_bits;

        if (!$value$plusargs("bits=%s", bits_path))
            $fatal(1, "dec_bench: give the bit file as +bits=FILE");
        if ($value$plusargs("words=%s", words_path)) begin
            words_file = $fopen(words_path, "w");
            if (words_file == 0)
                $fatal(1, "dec_bench: cannot write %s", words_path);
            $fdisplay(words_file, "# edge data_out expected");
        end

        // reset, released just after a rising edge so that edge 1 takes the first bit of the file
        repeat (4) @(posedge clk);
        #20 rst_n = 1'b1;

        read_bits(bits_path, file_bits);
        if (file_bits < LeastFileBits)
            $fatal(1, "dec_bench: %s holds %0d bits, fewer than %0d", bits_path, file_bits, LeastFileBits);

        run(Ones, Highest);
        run(Zeros, Lowest);
        run(Alternating, 0);
        run(Ones, Highest);
        run(Alternating, 0);
        run(Zeros, Lowest);
        repeat (Lag) @(negedge clk);

        for (int index = 1; index <= segment; index++)
            if (settled_words[index] < LeastSettledWords)
                $fatal(1, "dec_bench: run %0d gave %0d settled words", index, settled_words[index]);
        if (words != edges / Ratio)
            $fatal(1, "dec_bench: %0d words checked in %0d edges", words, edges);

        if (words_file != 0)
            $fclose(words_file);
        $display("dec_bench: %0d bits from %s, %0d words, %0d wrong, %0d missing strobes, %0d stray strobes",
                 file_bits, bits_path, words, wrong, missing, extra);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
