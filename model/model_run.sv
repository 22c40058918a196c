// Drives the modulator model with a DC level plus a sine and writes one bit a line.

module model_run;

    logic  clk = 1'b0;
    logic  bit_out;
    real   vin, y1, y2;
    real   amplitude, frequency_bin, points, level_before, level_after;
    int    cycles, change, out_file, trace_file;
    string out_path, trace_path;

    sorrel_model modulator (.clk(clk), .vin(vin), .bit_out(bit_out), .y1(y1), .y2(y2));

    initial begin
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model_run: give +out=FILE");
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "model_run: give +cycles=N");
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0;
        if (!$value$plusargs("bin=%f", frequency_bin)) frequency_bin = 0;
        if (!$value$plusargs("points=%f", points)) points = 65536;
        if (!$value$plusargs("dc=%f", level_before)) level_before = 0;
        if (!$value$plusargs("change=%d", change)) change = cycles;
        if (!$value$plusargs("dc_after=%f", level_after)) level_after = level_before;
        trace_file = 0;
        if ($value$plusargs("trace=%s", trace_path)) begin
            trace_file = $fopen(trace_path, "w");
            if (trace_file == 0) $fatal(1, "model_run: cannot write %s", trace_path);
            $fwrite(trace_file, "y1 y2\n");
        end
        out_file = $fopen(out_path, "w");
        if (out_file == 0) $fatal(1, "model_run: cannot write %s", out_path);

        // The input is set half a cycle ahead of each edge, where the circuit samples it in phase 1.
        for (int n = 0; n < cycles; n++) begin
            vin = ((n < change) ? level_before : level_after)
                  + amplitude * $sin(2.0 * 3.141592653589793 * frequency_bin * real'(n) / points);
            #5 clk = 1'b1;
            #5 clk = 1'b0;
            $fwrite(out_file, "%0d\n", bit_out);
            if (trace_file != 0) $fwrite(trace_file, "%.6e %.6e\n", y1, y2);
        end
        $fclose(out_file);
        if (trace_file != 0) $fclose(trace_file);
        $finish;
    end

endmodule
