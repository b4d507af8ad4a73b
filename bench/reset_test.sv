// SAR logic reset test

`timescale 1ps / 1fs

// One copy of the logic and its reset
module reset_case #(
    parameter int  NUMBER = 0,
    parameter int  FALLING = 0,
    parameter real DELAY_PS = 0.0
) (
    input  logic        clk,
    output logic [15:0] unknowns,
    output logic        done,
    output logic        complete
);

    localparam real PERIOD_PS = 100000.0 / 13.0;
    localparam int  RUN_EDGES = 30;
    localparam int  OUTPUTS = 5;

    // Phases of the run
    localparam int BEFORE = 0;
    localparam int IN_RESET = 1;
    localparam int SYNCHRONISING = 2;
    localparam int RUNNING = 3;

    logic       rst_n;
    logic       comp_p;
    logic       comp_n;
    logic       sample;
    logic [8:0] dac_down;
    logic [8:0] dac_up;
    logic [9:0] code;
    logic       valid;

    int         phase;
    int         edges_after_release;
    int         valid_pulses;
    bit         seen [4][OUTPUTS];
    logic [7:0] decisions;
    string      release_point;

    sar_logic logic_core (
        .clk     (clk),
        .rst_n   (rst_n),
        .comp_p  (comp_p),
        .comp_n  (comp_n),
        .sample  (sample),
        .dac_down(dac_down),
        .dac_up  (dac_up),
        .code    (code),
        .valid   (valid)
    );

    // Drive the comparator
    // A known pseudo-random decision changes on each rising edge, as the comparator's does.
    initial begin
        decisions = 8'd1 + 8'(NUMBER);
        comp_p = decisions[0];
    end

    always @(posedge clk) begin
        decisions <= {decisions[6:0], decisions[7] ^ decisions[5] ^ decisions[4] ^ decisions[3]};
        comp_p <= decisions[7];
    end

    assign comp_n = !comp_p;

    // Name the phase
    function automatic string phase_name(input int which);
        case (which)
            IN_RESET:      return "in reset";
            SYNCHRONISING: return "while the synchroniser releases";
            default:       return "after the synchroniser's two falling edges";
        endcase
    endfunction

    // Look for unknown outputs
    // Each output counts once in each phase in which it is ever seen unknown. The
    // outputs are looked at from 1 ps after reset is first asserted, since they are reset
    // asynchronously, and not before.
    task automatic look(input string where);
        logic [4:0] unknown;
        string names [OUTPUTS];
        names = '{"sample", "dac_down", "dac_up", "code", "valid"};
        if (phase == BEFORE) return;
        unknown = {$isunknown(sample), $isunknown(dac_down), $isunknown(dac_up),
                   $isunknown(code), $isunknown(valid)};
        for (int k = 0; k < OUTPUTS; k++) begin
            if (unknown[OUTPUTS - 1 - k] && !seen[phase][k]) begin
                seen[phase][k] = 1'b1;
                unknowns = unknowns + 16'd1;
                $display("reset_test: case %0d (%s): %s unknown %s at %0.3f ns, %s", NUMBER,
                    release_point, names[k], phase_name(phase), $realtime / 1000.0, where);
            end
        end
    endtask

    always @(sample or dac_down or dac_up or code or valid) look("on an output change");
    always @(posedge clk) look("at a rising edge");

    // Count the synchroniser's edges
    always @(negedge clk) begin
        look("at a falling edge");
        if (phase == SYNCHRONISING) begin
            edges_after_release = edges_after_release + 1;
            if (edges_after_release == 2) phase = RUNNING;
        end
    end

    always @(posedge valid) if (phase == RUNNING) valid_pulses = valid_pulses + 1;

    // Release on the chosen edge
    task automatic release_reset();
        if (FALLING != 0) @(negedge clk);
        else @(posedge clk);
        if (DELAY_PS > 0.0) #(DELAY_PS);
        rst_n = 1'b1;
        phase = SYNCHRONISING;
        edges_after_release = 0;
    endtask

    // Run the case
    initial begin
        int first_pulses;
        if (FALLING != 0) release_point = $sformatf("released %0.3f ps after a falling edge", DELAY_PS);
        else release_point = $sformatf("released %0.3f ps after a rising edge", DELAY_PS);
        unknowns = 16'd0;
        done = 1'b0;
        complete = 1'b0;
        phase = BEFORE;
        valid_pulses = 0;

        // Assert reset from power-up
        // rst_n falls from unknown after every process waits, so the falling edge is seen.
        #100;
        rst_n = 1'b0;
        #1;
        phase = IN_RESET;
        look("1 ps after reset");
        repeat (3) @(posedge clk);
        release_reset();
        repeat (RUN_EDGES) @(negedge clk);
        first_pulses = valid_pulses;

        // Assert reset inside a conversion
        // Each case asserts at a different state.
        repeat (NUMBER) @(negedge clk);
        #(PERIOD_PS / 5.0);
        rst_n = 1'b0;
        #1;
        phase = IN_RESET;
        look("1 ps after reset");
        repeat (3) @(posedge clk);
        release_reset();
        repeat (RUN_EDGES) @(negedge clk);
        complete = (first_pulses > 0) && (valid_pulses > first_pulses);
        $display("reset_test: case %0d (%s): %0d valid pulses, %0d unknown outputs", NUMBER,
            release_point, valid_pulses, unknowns);
        done = 1'b1;
    end

endmodule

// Twelve release points
module reset_test;

    localparam real PERIOD_PS = 100000.0 / 13.0;
    localparam int  CASES = 12;
    localparam int  EDGE_LIMIT = 400;

    logic                 clk;
    logic [CASES*16-1:0]  counts;
    logic [CASES-1:0]     done;
    logic [CASES-1:0]     complete;

    // Release points
    // Six in each half period, from each edge: on it, 1 ps after, an eighth, a quarter
    // and three eighths of a period after, and 1 ps before the next edge. Together they
    // hold the eight offsets k/8 of a period and both edges with 1 ps either side.
    for (genvar k = 0; k < CASES; k++) begin : cases
        localparam int SLOT = k % 6;
        localparam real DELAY = SLOT == 0 ? 0.0
                              : SLOT == 1 ? 1.0
                              : SLOT == 2 ? PERIOD_PS / 8.0
                              : SLOT == 3 ? PERIOD_PS / 4.0
                              : SLOT == 4 ? 3.0 * PERIOD_PS / 8.0
                              : PERIOD_PS / 2.0 - 1.0;
        reset_case #(.NUMBER(k), .FALLING(k / 6), .DELAY_PS(DELAY)) copy (
            .clk     (clk),
            .unknowns(counts[k*16 +: 16]),
            .done    (done[k]),
            .complete(complete[k])
        );
    end

    // Run the clock
    initial clk = 1'b1;
    always #(PERIOD_PS / 2.0) clk = !clk;

    // Wait for every case
    initial begin
        int total;
        int edges;
        $display("reset_test: %0d copies of sar_logic, each released twice", CASES);
        edges = 0;
        while (done !== {CASES{1'b1}} && edges < EDGE_LIMIT) begin
            @(negedge clk);
            edges = edges + 1;
        end
        if (done !== {CASES{1'b1}})
            $fatal(1, "reset_test: cases %b did not finish within %0d clock cycles", ~done, EDGE_LIMIT);
        if (complete !== {CASES{1'b1}})
            $fatal(1, "reset_test: cases %b gave no valid pulse after a release, so the test did not run",
                ~complete);
        total = 0;
        for (int k = 0; k < CASES; k++) total = total + counts[k*16 +: 16];
        $display("reset_unknowns = %0d", total);
        $finish;
    end

endmodule
