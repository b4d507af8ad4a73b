// SAR register and switch control

module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp_p,
    // The NOR latch keeps comp_n at the inverse of comp_p, so it adds no
    // information and is not read. A late decision leaves the previous bit.
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic       comp_n,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic       sample,
    output logic [8:0] dac_down,
    output logic [8:0] dac_up,
    output logic [9:0] code,
    output logic       valid
);

    localparam logic [3:0] LAST_STATE = 4'd12;
    localparam logic [3:0] FIRST_DECISION = 4'd3;

    logic [1:0] reset_sync;
    logic       reset_done_n;
    logic [3:0] state;
    logic       armed;

    // Synchronise reset release
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_done_n = reset_sync[1];

    // Count states
    // Reset to the last state, so that the first falling edge after release
    // starts state 0 with sample high.
    always_ff @(negedge clk or negedge reset_done_n) begin
        if (!reset_done_n)            state <= LAST_STATE;
        else if (state == LAST_STATE) state <= 4'd0;
        else                          state <= state + 4'd1;
    end

    // Mark the first cycle after reset
    always_ff @(negedge clk or negedge reset_done_n) begin
        if (!reset_done_n) armed <= 1'b0;
        else               armed <= 1'b1;
    end

    // Drive the sampling switch
    always_ff @(negedge clk or negedge reset_done_n) begin
        if (!reset_done_n) sample <= 1'b0;
        else               sample <= (state == LAST_STATE) || (state < 4'd2);
    end

    // Switch the DAC
    // Return to rest at the start of state 1, not state 0, so that the top
    // plate is near mid-rail when the sampling switch closes.
    always_ff @(negedge clk or negedge reset_done_n) begin
        if (!reset_done_n) begin
            dac_down <= '0;
            dac_up   <= '0;
        end else if (state == 4'd0) begin
            dac_down <= '0;
            dac_up   <= '0;
        end else if (state >= FIRST_DECISION && state < LAST_STATE) begin
            dac_down[4'd11 - state] <= comp_p;
            dac_up[4'd11 - state]   <= !comp_p;
        end
    end

    // Load the code
    always_ff @(negedge clk or negedge reset_done_n) begin
        if (!reset_done_n) begin
            code  <= '0;
            valid <= 1'b0;
        end else begin
            valid <= armed && (state == LAST_STATE);
            if (armed && state == LAST_STATE) code <= {dac_down, comp_p};
        end
    end

endmodule
