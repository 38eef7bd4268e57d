`timescale 1ns/1ps

// Bank of comparators on one CLK edge. Threshold k is the measured systematic
// threshold on its own taps, plus a fixed-seed offset draw under +mismatch=1.
module subadc #(
    parameter string NAME = "flash1",
    parameter int    COUNT = 14,
    parameter bit    ON_RISE = 1'b1,
    parameter real   SAMPLE_NS = 0.3,
    parameter real   DECISION_NS = 1.5
) (
    input  logic             clk,
    input  real              vin,
    output logic [COUNT-1:0] word
);
    import model_parameters::*;

    real threshold [0:COUNT-1];
    real sigma;
    integer seed;
    logic phase;

    // ideal thresholds: odd multiples of VR/16 for a stage, multiples of VR/8 for the last flash
    function automatic real ideal(input int k);
        if (COUNT == 14)
            return (2 * (k - 7) + 1) * 32.0;
        return (k - 7) * 64.0;
    endfunction

    initial begin
        sigma = enabled("mismatch") ? value("comparator_sigma_mv", 0.0) : 0.0;
        seed  = seed_of({NAME, "_seed"}, 1);
        for (int k = 0; k < COUNT; k++)
            threshold[k] = (value($sformatf("%s_threshold_mv[%0d]", NAME, k), ideal(k)) + sigma * $dist_normal(seed, 0, 1000000) * 1e-6) * 1e-3;
        word = '0;
    end

    assign phase = ON_RISE ? clk : ~clk;

    always @(posedge phase) begin
        real sample;
        #(SAMPLE_NS) sample = vin;
        #(DECISION_NS);
        for (int k = 0; k < COUNT; k++)
            word[k] = sample > threshold[k];
    end

endmodule
