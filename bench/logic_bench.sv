// SAR logic bench

`timescale 1ps / 1fs

module logic_bench;

    localparam real PERIOD_PS = 100000.0 / 13.0;
    localparam real COMMON_MODE = 0.5;
    localparam real CODES_PER_VOLT = 480.0;
    localparam int  STATES = 13;
    localparam int  RAMP_PROGRESS = 256;
    localparam int  RANDOM_CONVERSIONS = 300;
    localparam int  RANDOM_SEED = 1913;

    logic       clk;
    logic       rst_n;
    real        vinp;
    real        vinn;
    logic [9:0] code;
    logic       valid;
    logic       sample;

    // Planned and held conversions
    real   plan_difference [$];
    string plan_label [$];
    real   flight_difference [$];
    string flight_label [$];
    int    flight_number [$];
    int    conversions_held;
    int    codes_checked;

    // Reference sequence
    int         reference_edges;
    int         reference_state;
    logic       reference_sample;
    logic [8:0] reference_down;
    logic [8:0] reference_up;
    logic [9:0] reference_code;
    logic       reference_valid;

    // Sequence misses of the current conversion
    real   frame_start_ns;
    int    frame_checks;
    int    frame_misses;
    string frame_first;
    int    frames_checked;

    // Run state
    int    failures;
    bit    checking;
    int    random_seed;
    string vcd_path;

    ransca_model converter (
        .clk   (clk),
        .rst_n (rst_n),
        .vinp  (vinp),
        .vinn  (vinn),
        .code  (code),
        .valid (valid),
        .sample(sample)
    );

    // Count and print a miss
    task automatic fail(input string text);
        failures = failures + 1;
        $display("logic_bench: FAIL %s", text);
    endtask

    // Find the ideal code
    function automatic int ideal_code(input real difference);
        int position;
        position = $rtoi($floor(CODES_PER_VOLT * difference)) + 512;
        if (position < 0) return 0;
        if (position > 1023) return 1023;
        return position;
    endfunction

    // Place an input inside a code
    // A fraction of 0.5 is the code's centre.
    function automatic real code_input(input int target, input real fraction);
        return (real'(target) + fraction - 512.0) / CODES_PER_VOLT;
    endfunction

    // Queue one conversion
    task automatic plan(input real difference, input string label);
        plan_difference.push_back(difference);
        plan_label.push_back(label);
    endtask

    // Wait for every planned code
    // The wait is limited to the plan and three more conversions, counted in cycles.
    task automatic finish_plan(input string phase);
        int cycles;
        cycles = (plan_difference.size() + flight_difference.size() + 3) * STATES;
        while ((plan_difference.size() > 0 || flight_difference.size() > 0) && cycles > 0) begin
            @(negedge clk);
            cycles = cycles - 1;
        end
        if (plan_difference.size() > 0 || flight_difference.size() > 0) begin
            fail($sformatf("%s: %0d planned and %0d held conversions gave no code", phase,
                plan_difference.size(), flight_difference.size()));
            plan_difference.delete();
            plan_label.delete();
            flight_difference.delete();
            flight_label.delete();
            flight_number.delete();
        end
    endtask

    // Assert reset inside a conversion
    // Reset falls a third of a cycle after the edge that enters the given state, once
    // every planned input is held, and is released on a rising edge. first is the input
    // of the first conversion after release.
    task automatic reset_in_state(input int target, input int held_cycles, input real first,
                                  input string label);
        int cycles;
        cycles = 3 * STATES;
        do begin
            @(negedge clk);
            #(PERIOD_PS / 3.0);
            cycles = cycles - 1;
        end while ((reference_state != target || plan_difference.size() > 0) && cycles > 0);
        if (reference_state != target || plan_difference.size() > 0) begin
            fail($sformatf("reset %s: state %0d never came", label, target));
            return;
        end
        rst_n = 1'b0;
        $display("logic_bench: reset asserted in state %0d at %0.3f ns", target, $realtime / 1000.0);
        foreach (flight_label[k])
            $display("logic_bench: reset drops the conversion marked %s", flight_label[k]);
        flight_difference.delete();
        flight_label.delete();
        flight_number.delete();
        plan(first, $sformatf("first after reset in state %0d", target));

        // Release on a rising edge
        repeat (held_cycles) @(posedge clk);
        rst_n = 1'b1;
        $display("logic_bench: reset released on the rising edge at %0.3f ns", $realtime / 1000.0);
        finish_plan($sformatf("reset %s", label));
    endtask

    // Run the phases
    initial begin
        int mismatch_on;
        int noise_on;
        int target;

        // Refuse a model with mismatch or noise
        if (!$value$plusargs("mismatch=%d", mismatch_on) || mismatch_on != 0
            || !$value$plusargs("noise=%d", noise_on) || noise_on != 0)
            $fatal(1, "logic_bench: run the model with +mismatch=0 +noise=0");
        failures = 0;
        checking = 1'b0;
        conversions_held = 0;
        codes_checked = 0;
        frame_start_ns = 0.0;
        frame_checks = 0;
        frame_misses = 0;
        frames_checked = 0;
        random_seed = RANDOM_SEED;
        vinp = COMMON_MODE;
        vinn = COMMON_MODE;
        clk = 1'b1;

        // Reset at power-up
        // rst_n falls from unknown only after every process waits, so that the
        // asynchronous reset acts before the first clock edge.
        #1;
        rst_n = 1'b0;
        checking = 1'b1;
        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        $display("logic_bench: reset released on the rising edge at %0.3f ns", $realtime / 1000.0);

        // Ramp through every code
        $display("logic_bench: ramp of 1024 codes at their centres");
        for (int k = 0; k < 1024; k++) plan(code_input(k, 0.5), "ramp");
        finish_plan("ramp");

        // Over-range on both sides
        $display("logic_bench: over-range inputs and the conversions after them");
        plan(1.25, "over-range high");
        plan(code_input(700, 0.5), "after over-range high");
        plan(-1.25, "over-range low");
        plan(code_input(300, 0.5), "after over-range low");
        plan(2.0, "over-range high, full rail");
        plan(-2.0, "over-range low, full rail");
        plan(code_input(512, 0.5), "after full-rail over-range");
        finish_plan("over-range");

        // Reset inside a conversion
        $display("logic_bench: reset during the decisions of a conversion");
        plan(code_input(1000, 0.5), "dropped by reset");
        reset_in_state(7, 2, code_input(20, 0.5), "during the decisions");
        $display("logic_bench: reset during the sampling phase of a conversion");
        reset_in_state(1, 3, code_input(1003, 0.5), "during sampling");

        // Plan the random inputs
        // Each lies between 0.2 and 0.8 of its code, away from both transitions.
        $display("logic_bench: %0d random inputs, seed %0d", RANDOM_CONVERSIONS, RANDOM_SEED);
        for (int k = 0; k < RANDOM_CONVERSIONS; k++) begin
            target = $unsigned($random(random_seed)) % 1024;
            plan(code_input(target, 0.2 + 0.6 * real'($unsigned($random(random_seed)) % 1000) / 1000.0),
                "random");
        end

        // Dump the logic's activity
        // The dump starts in the sampling phase of an early random conversion and ends
        // with the run.
        if ($value$plusargs("vcd=%s", vcd_path)) begin
            target = 2 * STATES;
            do begin
                @(negedge clk);
                #1;
                target = target - 1;
            end while (sample !== 1'b1 && target > 0);
            $dumpfile(vcd_path);
            $dumpvars(0, logic_bench.converter.logic_core);
            $display("logic_bench: dumping logic_bench.converter.logic_core to %s", vcd_path);
        end
        finish_plan("random");

        // Summarise
        @(negedge clk);
        close_frame();
        if (vcd_path != "") $dumpflush;
        $display("logic_bench: %0d codes checked, %0d conversion sequences checked", codes_checked,
            frames_checked);
        $display("failures = %0d", failures);
        $finish;
    end

    // Run the clock
    always #(PERIOD_PS / 2.0) clk = !clk;

    // Set the input for each hold
    // The model reads the inputs an aperture after sample falls, and reset taking
    // sample low is not a hold. With nothing planned, the input rests at the centre of
    // code 512.
    always @(negedge sample) begin
        real difference;
        string label;
        if (rst_n === 1'b1 && checking) begin
            if (plan_difference.size() > 0) begin
                difference = plan_difference.pop_front();
                label = plan_label.pop_front();
            end else begin
                difference = code_input(512, 0.5);
                label = "idle";
            end
            vinp = COMMON_MODE + difference / 2.0;
            vinn = COMMON_MODE - difference / 2.0;
            conversions_held = conversions_held + 1;
            flight_difference.push_back(difference);
            flight_label.push_back(label);
            flight_number.push_back(conversions_held);
        end
    end

    // Check each code
    // valid and code change on the falling edge, so they are read on the rising one.
    always @(posedge clk) begin
        real difference;
        string label;
        int number;
        if (checking && valid === 1'b1) begin
            if (flight_difference.size() == 0) begin
                fail($sformatf("valid with no conversion held, code %0d at %0.3f ns", code,
                    $realtime / 1000.0));
            end else begin
                difference = flight_difference.pop_front();
                label = flight_label.pop_front();
                number = flight_number.pop_front();
                codes_checked = codes_checked + 1;
                if (code !== ideal_code(difference))
                    fail($sformatf("conversion %0d (%s): input %0.6f V gave code %0d, expected %0d",
                        number, label, difference, code, ideal_code(difference)));
                if (label.substr(0, 4) == "first")
                    $display("logic_bench: %s gave code %0d", label, code);
                if (label == "ramp" && (ideal_code(difference) + 1) % RAMP_PROGRESS == 0)
                    $display("logic_bench: ramp checked up to code %0d", ideal_code(difference));
            end
        end
    end

    // List the outputs off the reference
    function automatic string differences();
        string text;
        text = "";
        if (sample !== reference_sample)
            text = {text, $sformatf(" sample %b (expected %b)", sample, reference_sample)};
        if (converter.dac_down !== reference_down)
            text = {text, $sformatf(" dac_down %b (expected %b)", converter.dac_down, reference_down)};
        if (converter.dac_up !== reference_up)
            text = {text, $sformatf(" dac_up %b (expected %b)", converter.dac_up, reference_up)};
        if (valid !== reference_valid)
            text = {text, $sformatf(" valid %b (expected %b)", valid, reference_valid)};
        if (code !== reference_code)
            text = {text, $sformatf(" code %0d (expected %0d)", code, reference_code)};
        return text;
    endfunction

    // Name the reference state
    function automatic string state_name();
        if (reference_state < 0) return "reset";
        return $sformatf("state %0d", reference_state);
    endfunction

    // Check the sequence once
    task automatic check_sequence(input string where);
        string text;
        text = differences();
        frame_checks = frame_checks + 1;
        if (text != "") begin
            if (frame_misses == 0)
                frame_first = $sformatf("at the %s (%0.3f ns):%s", where, $realtime / 1000.0, text);
            frame_misses = frame_misses + 1;
        end
    endtask

    // Close one conversion's sequence
    // Misses are counted once a conversion, with the first one printed.
    task automatic close_frame();
        if (frame_misses > 0)
            fail($sformatf("sequence from %0.3f ns differs in %0d checks, first %s",
                frame_start_ns, frame_misses, frame_first));
        if (frame_checks > 0) frames_checked = frames_checked + 1;
        frame_start_ns = $realtime / 1000.0;
        frame_checks = 0;
        frame_misses = 0;
    endtask

    // Clear the reference
    task automatic reset_reference();
        reference_edges = 0;
        reference_state = -1;
        reference_sample = 1'b0;
        reference_down = '0;
        reference_up = '0;
        reference_code = '0;
        reference_valid = 1'b0;
    endtask

    // Follow reset at once
    initial reset_reference();

    always @(negedge rst_n) begin
        if (checking) close_frame();
        reset_reference();
    end

    // Step the reference on each falling edge
    // The outputs are compared before the edge moves them. The first two edges after
    // release pass through the synchroniser and the third enters state 0 without valid.
    // The edge that leaves state s (3 to 11) loads bit 11 - s from the comparator.
    always @(negedge clk) begin
        int entered;
        logic decision;
        if (checking) begin
            check_sequence({"falling edge that ends ", state_name()});
            decision = converter.comp_p;
            if (rst_n !== 1'b1) begin
                reset_reference();
            end else begin
                reference_edges = reference_edges + 1;
                if (reference_edges >= 3) begin
                    entered = (reference_edges - 3) % STATES;
                    reference_sample = (entered <= 2);
                    reference_valid = 1'b0;
                    if (entered == 0 && reference_edges > 3) begin
                        reference_code = {reference_down, decision};
                        reference_valid = 1'b1;
                    end
                    if (entered == 1) begin
                        reference_down = '0;
                        reference_up = '0;
                    end
                    if (entered >= 4) begin
                        reference_down[12 - entered] = decision;
                        reference_up[12 - entered] = !decision;
                    end
                    reference_state = entered;
                    if (entered == 0) close_frame();
                end
            end
        end
    end

    // Hold the outputs between falling edges
    always @(posedge clk) begin
        if (checking) check_sequence({"rising edge in ", state_name()});
    end

    // Catch a valid pulse out of place
    // valid may rise only at the falling edge that enters state 0 after a finished
    // conversion, never in reset nor in the first cycle after it.
    always @(posedge valid) begin
        if (checking) begin
            if (rst_n !== 1'b1)
                fail($sformatf("valid rose while rst_n is low at %0.3f ns", $realtime / 1000.0));
            else if (reference_edges == 3)
                fail($sformatf("valid rose in the first cycle after reset at %0.3f ns",
                    $realtime / 1000.0));
            else if (reference_valid !== 1'b1)
                fail($sformatf("valid rose out of sequence at %0.3f ns", $realtime / 1000.0));
        end
    end

endmodule
