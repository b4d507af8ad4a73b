// SAR logic for d_cosim

// Pack the ports into one input and one output vector, because
// ngspice vlnggen reorders separate ports. The first node listed on the
// d_cosim instance is the most significant bit of each vector.
module sar_cosim (
    input  logic [3:0]  inputs,
    output logic [29:0] outputs
);

    logic       sample;
    logic [8:0] dac_down;
    logic [8:0] dac_up;
    logic [9:0] code;
    logic       valid;

    sar_logic logic_core (
        .clk     (inputs[3]),
        .rst_n   (inputs[2]),
        .comp_p  (inputs[1]),
        .comp_n  (inputs[0]),
        .sample  (sample),
        .dac_down(dac_down),
        .dac_up  (dac_up),
        .code    (code),
        .valid   (valid)
    );

    assign outputs = {sample, dac_down, dac_up, code, valid};

endmodule
