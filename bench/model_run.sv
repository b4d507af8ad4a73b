// Model run bench

`timescale 1ps / 1fs

module model_run;

    localparam real PERIOD_PS = 100000.0 / 13.0;
    localparam real PI = 3.141592653589793;
    localparam real COMMON_MODE = 0.5;

    logic       clk;
    logic       rst_n;
    real        vinp;
    real        vinn;
    logic [9:0] code;
    logic       valid;
    logic       sample;

    // Run settings
    string mode;
    string out_path;
    string levels_path;
    int    count;
    int    bin;
    real   amplitude;
    real   frequency_ratio;
    real   levels [$];
    int    out_file;

    // Conversions
    int    held;
    int    written;

    ransca_model converter (
        .clk   (clk),
        .rst_n (rst_n),
        .vinp  (vinp),
        .vinn  (vinn),
        .code  (code),
        .valid (valid),
        .sample(sample)
    );

    // Read the DC levels
    task automatic read_levels(input string path);
        int  file;
        int  line_count;
        real level;
        string line;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model_run: cannot open the level file %s", path);
        line_count = 0;
        while ($fgets(line, file) != 0) begin
            line_count = line_count + 1;
            if (line.len() == 0 || line.substr(0, 0) == "#" || line == "\n") continue;
            if ($sscanf(line, "%f", level) != 1)
                $fatal(1, "model_run: %s line %0d is not a level", path, line_count);
            levels.push_back(level);
        end
        $fclose(file);
        if (levels.size() == 0) $fatal(1, "model_run: no levels in %s", path);
    endtask

    // Differential input at a time
    function automatic real differential(input real time_ps, input int conversion);
        real seconds;
        seconds = time_ps * 1e-12;
        if (mode == "steps") return levels[conversion];
        return amplitude * $sin(2.0 * PI * frequency_ratio / (13.0 * PERIOD_PS * 1e-12) * seconds + 0.3);
    endfunction

    // Set up the run
    // Amplitudes are differential peaks, and the histogram's sine runs at 112983/262144 of
    // the conversion rate so that 2^18 conversions fall on distinct phases.
    initial begin
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_run: no +mode");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model_run: no +out=FILE");
        if (mode == "tone") begin
            if (!$value$plusargs("count=%d", count) || !$value$plusargs("bin=%d", bin)
                || !$value$plusargs("amplitude=%f", amplitude))
                $fatal(1, "model_run: tone needs +count, +bin and +amplitude");
            frequency_ratio = real'(bin) / real'(count);
        end else if (mode == "histogram") begin
            if (!$value$plusargs("count=%d", count) || !$value$plusargs("amplitude=%f", amplitude))
                $fatal(1, "model_run: histogram needs +count and +amplitude");
            frequency_ratio = 112983.0 / 262144.0;
        end else if (mode == "steps") begin
            if (!$value$plusargs("levels=%s", levels_path)) $fatal(1, "model_run: steps needs +levels");
            read_levels(levels_path);
            count = levels.size();
        end else begin
            $fatal(1, "model_run: unknown mode %s", mode);
        end
        out_file = $fopen(out_path, "w");
        if (out_file == 0) $fatal(1, "model_run: cannot write %s", out_path);
        $fdisplay(out_file, "# Codes of the real-number model, mode %s, written by bench/model_run.sv", mode);
        $display("model_run: %s run of %0d conversions", mode, count);
        held = 0;
        written = 0;
        vinp = COMMON_MODE;
        vinn = COMMON_MODE;
        clk = 1'b1;
        rst_n = 1'b0;

        // Release reset on a rising edge
        // The half-period delays round to the femtosecond, so the bench waits for the
        // edge itself rather than for three periods.
        #(2.5 * PERIOD_PS);
        @(posedge clk);
        rst_n = 1'b1;
    end

    // Run the clock
    always #(PERIOD_PS / 2.0) clk = !clk;

    // Set the input for each hold
    // The model reads the inputs an aperture after sample falls, so the bench sets them
    // at the fall to their value at that instant.
    // Reset takes sample from unknown to low, which is not a hold.
    always @(negedge sample) begin
        real difference;
        if (rst_n && held < count) begin
            difference = differential($realtime + converter.aperture_ps, held);
            vinp = COMMON_MODE + difference / 2.0;
            vinn = COMMON_MODE - difference / 2.0;
        end
        if (rst_n) held = held + 1;
    end

    // Write each code
    // valid and code change on the falling edge, so they are read on the rising one.
    always @(posedge clk) begin
        if (valid) begin
            $fdisplay(out_file, "%0d", code);
            written = written + 1;
            if (written % 65536 == 0) $display("model_run: %0d conversions", written);
            if (written == count) begin
                $fclose(out_file);
                $display("model_run: %0d codes written to %s", written, out_path);
                $finish;
            end
        end
    end

endmodule
