// RANSCA real-number model

`timescale 1ps / 1fs

module ransca_model (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vinp,
    input  real        vinn,
    output logic [9:0] code,
    output logic       valid,
    output logic       sample
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam int HALVES = 9;
    localparam int PARAMETERS = 33;
    localparam real UNSET = -1.0e300;

    // Block figures
    real vref;
    real temperature_c;
    real total_capacitance;
    real weight_ref [HALVES];
    real weight_ground [HALVES];
    real hold_p [4];
    real hold_n [4];
    real comparator_offset;
    real comparator_noise;
    real unit_area_um2;
    real aperture_ps;

    // Switches of the run
    int  mismatch_on;
    int  noise_on;
    int  mismatch_seed;
    int  noise_seed;

    // Weights of each side after mismatch
    real weight_ref_p [HALVES];
    real weight_ground_p [HALVES];
    real weight_ref_n [HALVES];
    real weight_ground_n [HALVES];

    // Held values at rest
    real rest_p;
    real rest_n;

    // Logic nets
    logic       comp_p;
    logic       comp_n;
    logic [8:0] dac_down;
    logic [8:0] dac_up;

    // Draw a standard normal number
    // Box-Muller on the simulator's seeded generator, so that a seed repeats a run.
    // Icarus takes only input ports on a function, so each stream has its own function.
    function automatic real normal(input int first_draw, input int second_draw);
        real first;
        real second;
        first = (real'($unsigned(first_draw) % 32'd2147483647) + 1.0) / 2147483648.0;
        second = real'($unsigned(second_draw) % 32'd2147483647) / 2147483648.0;
        return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
    endfunction

    function real mismatch_normal();
        int first_draw;
        int second_draw;
        first_draw = $random(mismatch_seed);
        second_draw = $random(mismatch_seed);
        return normal(first_draw, second_draw);
    endfunction

    function real noise_normal();
        int first_draw;
        int second_draw;
        first_draw = $random(noise_seed);
        second_draw = $random(noise_seed);
        return normal(first_draw, second_draw);
    endfunction

    // Evaluate a held-value cubic
    // The fit is in the input's distance from the 0.5 V common mode.
    function automatic real cubic(input real c0, input real c1, input real c2, input real c3,
                                  input real input_volts);
        real x;
        x = input_volts - 0.5;
        return c0 + x * (c1 + x * (c2 + x * c3));
    endfunction

    // Read the parameter file
    // One "name value" a line, from the block runs at one corner.
    task automatic read_parameters(input string path);
        int    file;
        int    count;
        int    index;
        int    weight;
        string side;
        string name;
        real   value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "ransca_model: cannot open the parameter file %s", path);

        // Mark every parameter unset
        vref = UNSET;
        temperature_c = UNSET;
        total_capacitance = UNSET;
        comparator_offset = UNSET;
        comparator_noise = UNSET;
        unit_area_um2 = UNSET;
        aperture_ps = UNSET;
        for (int k = 0; k < 4; k++) begin
            hold_p[k] = UNSET;
            hold_n[k] = UNSET;
        end
        for (int k = 0; k < HALVES; k++) begin
            weight_ref[k] = UNSET;
            weight_ground[k] = UNSET;
        end
        count = 0;
        while (!$feof(file)) begin
            if ($fscanf(file, "%s %f\n", name, value) == 2) begin
                count = count + 1;
                if (name == "vref")                   vref = value;
                else if (name == "temperature_c")     temperature_c = value;
                else if (name == "total_capacitance") total_capacitance = value;
                else if (name == "comparator_offset") comparator_offset = value;
                else if (name == "comparator_noise")  comparator_noise = value;
                else if (name == "unit_area_um2")     unit_area_um2 = value;
                else if (name == "aperture_ps")       aperture_ps = value;
                else if ($sscanf(name, "hold_p_%d", index) == 1) hold_p[index] = value;
                else if ($sscanf(name, "hold_n_%d", index) == 1) hold_n[index] = value;
                else if ($sscanf(name, "weight_%d%s", weight, side) == 2) begin
                    index = $clog2(weight);
                    if (side == "r") weight_ref[index] = value;
                    else if (side == "g") weight_ground[index] = value;
                    else $fatal(1, "ransca_model: unknown half %s in %s", name, path);
                end
                else $fatal(1, "ransca_model: unknown parameter %s in %s", name, path);
            end else begin
                $fatal(1, "ransca_model: unreadable line in %s", path);
            end
        end
        $fclose(file);
        if (count != PARAMETERS) $fatal(1, "ransca_model: %0d parameters in %s, %0d expected", count, path, PARAMETERS);

        // Refuse a file that leaves a parameter unset
        // A repeated name counts twice, so it also leaves one unset.
        if (vref == UNSET || temperature_c == UNSET || total_capacitance == UNSET
            || comparator_offset == UNSET || comparator_noise == UNSET
            || unit_area_um2 == UNSET || aperture_ps == UNSET)
            $fatal(1, "ransca_model: a block figure is missing from %s", path);
        for (int k = 0; k < 4; k++)
            if (hold_p[k] == UNSET || hold_n[k] == UNSET)
                $fatal(1, "ransca_model: hold coefficient %0d is missing from %s", k, path);
        for (int k = 0; k < HALVES; k++)
            if (weight_ref[k] == UNSET || weight_ground[k] == UNSET)
                $fatal(1, "ransca_model: weight %0d is missing from %s", 1 << k, path);
    endtask

    // Draw one half's mismatch
    // Every unit has a sigma of 1% over the square root of its area in um2 (cap_cmim
    // matching), so a half of 2^k units has that sigma over 2^(k/2).
    function real mismatch_scale(input int k);
        if (mismatch_on == 0) return 1.0;
        return 1.0 + 0.01 / $sqrt(unit_area_um2) / $sqrt(real'(1 << k)) * mismatch_normal();
    endfunction

    // Set up the run
    initial begin
        string path;
        real   change_p;
        real   change_n;
        if (!$value$plusargs("parameters=%s", path)) $fatal(1, "ransca_model: no +parameters=FILE");
        if (!$value$plusargs("mismatch=%d", mismatch_on)) mismatch_on = 1;
        if (!$value$plusargs("noise=%d", noise_on)) noise_on = 1;
        if (!$value$plusargs("mismatch_seed=%d", mismatch_seed)) mismatch_seed = 1;
        if (!$value$plusargs("noise_seed=%d", noise_seed)) noise_seed = 2;
        read_parameters(path);

        // Draw each side's halves
        // The total under each top plate moves with the halves' errors, so all weights
        // of a side are renormalised.
        for (int k = 0; k < HALVES; k++) begin
            weight_ref_p[k] = weight_ref[k] * mismatch_scale(k);
            weight_ground_p[k] = weight_ground[k] * mismatch_scale(k);
            weight_ref_n[k] = weight_ref[k] * mismatch_scale(k);
            weight_ground_n[k] = weight_ground[k] * mismatch_scale(k);
        end
        change_p = 0.0;
        change_n = 0.0;
        for (int k = 0; k < HALVES; k++) begin
            change_p = change_p + weight_ref_p[k] + weight_ground_p[k] - weight_ref[k] - weight_ground[k];
            change_n = change_n + weight_ref_n[k] + weight_ground_n[k] - weight_ref[k] - weight_ground[k];
        end
        for (int k = 0; k < HALVES; k++) begin
            weight_ref_p[k] = weight_ref_p[k] / (1.0 + change_p);
            weight_ground_p[k] = weight_ground_p[k] / (1.0 + change_p);
            weight_ref_n[k] = weight_ref_n[k] / (1.0 + change_n);
            weight_ground_n[k] = weight_ground_n[k] / (1.0 + change_n);
        end
        rest_p = 0.5;
        rest_n = 0.5;
        comp_p = 1'b0;
    end

    // Hold each side
    // The switches open an aperture delay after sample falls. The range halves then
    // return to rest, which leaves V_rest = F(v), the cubic fitted to the transistors'
    // held-value sweep. The mismatch of the range halves adds
    //   delta = (c32r + c32g - c32r' - c32g') v + (c32r' - c32r) VREF.
    // kT/C noise of the whole sampled capacitance adds to each side.
    always @(negedge sample) begin
        real held_p;
        real held_n;
        real kt_c;
        #(aperture_ps);
        held_p = vinp;
        held_n = vinn;
        rest_p = cubic(hold_p[0], hold_p[1], hold_p[2], hold_p[3], held_p)
            + (weight_ref[5] + weight_ground[5] - weight_ref_p[5] - weight_ground_p[5]) * held_p
            + (weight_ref_p[5] - weight_ref[5]) * vref;
        rest_n = cubic(hold_n[0], hold_n[1], hold_n[2], hold_n[3], held_n)
            + (weight_ref[5] + weight_ground[5] - weight_ref_n[5] - weight_ground_n[5]) * held_n
            + (weight_ref_n[5] - weight_ref[5]) * vref;
        if (noise_on != 0) begin
            kt_c = $sqrt(BOLTZMANN * (temperature_c + 273.15) / total_capacitance);
            rest_p = rest_p + kt_c * noise_normal();
            rest_n = rest_n + kt_c * noise_normal();
        end
    end

    // Move the top plates
    //   V_top = V_rest + sum_k c_k dV_k
    // where c_k is a half's capacitance over its side's total and dV_k its bottom plate's
    // move. On the P side dac_down takes the vref half to ground and dac_up the ground
    // half to vref, and on the N side the same registers drive the other halves.
    function automatic real top_p();
        real top;
        top = rest_p;
        for (int k = 0; k < HALVES; k++) begin
            if (dac_down[k]) top = top - weight_ref_p[k] * vref;
            if (dac_up[k])   top = top + weight_ground_p[k] * vref;
        end
        return top;
    endfunction

    function automatic real top_n();
        real top;
        top = rest_n;
        for (int k = 0; k < HALVES; k++) begin
            if (dac_down[k]) top = top + weight_ground_n[k] * vref;
            if (dac_up[k])   top = top - weight_ref_n[k] * vref;
        end
        return top;
    endfunction

    // Decide on the rising edge
    // The comparator takes V_top,p - V_top,n - V_offset plus its noise.
    // The comparator evaluates while clk is high and its latch holds through the low
    // phase, so the logic reads the decision on the falling edge.
    always @(posedge clk) begin
        real difference;
        if (!sample) begin
            difference = top_p() - top_n() - comparator_offset;
            if (noise_on != 0) difference = difference + comparator_noise * noise_normal();
            comp_p <= (difference > 0.0);
        end
    end

    assign comp_n = !comp_p;

    // SAR logic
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

endmodule
