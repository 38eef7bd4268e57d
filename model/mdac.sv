`timescale 1ns/1ps

// Flip-around stage with a gain of eight. It samples just after one CLK edge, and its
// residue at the end of the amplify phase, half a period later, is
//   (1 - settling) * (gain * vin - reference * D + offset)
// with D formed from the sub-ADC word by the DAC's own function.
module mdac #(
    parameter string NAME = "mdac1",
    parameter bit    SAMPLE_ON_RISE = 1'b1,
    parameter real   UNIT_AREA_UM2 = 100.0,
    parameter real   SAMPLE_NS = 0.3
) (
    input  logic       clk,
    input  real        vin,
    input  logic [6:0] p,
    input  logic [6:0] n,
    output real        vout
);
    import model_parameters::*;

    // kit MIM matching, 0.47 %um
    localparam real MIM_MATCHING = 0.0047;

    real gain, reference, offset, settling;
    real unit [0:7];
    real sampled;
    integer seed;
    logic phase;

    initial begin
        gain      = value({NAME, "_gain"}, 8.0);
        reference = value({NAME, "_reference_mv"}, 512.0) * 1e-3;
        offset    = value({NAME, "_offset_mv"}, 0.0) * 1e-3;
        settling  = value({NAME, "_settling"}, 0.0);
        seed      = seed_of({NAME, "_seed"}, 1);

        // unit 0 flips around the amplifier, units 1..7 form the DAC
        for (int i = 0; i < 8; i++)
            unit[i] = 1.0;
        if (enabled("mismatch"))
            for (int i = 0; i < 8; i++)
                unit[i] = 1.0 + MIM_MATCHING / $sqrt(UNIT_AREA_UM2) * $dist_normal(seed, 0, 1000000) * 1e-6;
        sampled = 0.0;
        vout = 0.0;
    end

    // whole array against the flip unit, 1 when matched
    function automatic real array_gain();
        real total;
        total = 0.0;
        for (int i = 0; i < 8; i++)
            total = total + unit[i];
        return total / (8.0 * unit[0]);
    endfunction

    // +1 for both, -1 for neither, 0 otherwise, each weighted by its own unit
    function automatic real dac(input logic [6:0] p, input logic [6:0] n);
        real sum;
        sum = 0.0;
        for (int i = 0; i < 7; i++)
            sum = sum + unit[i + 1] / unit[0] * ((p[i] && n[i]) ? 1.0 : (!p[i] && !n[i]) ? -1.0 : 0.0);
        return sum;
    endfunction

    assign phase = SAMPLE_ON_RISE ? clk : ~clk;

    // the top plates open SAMPLE_NS after the edge, once the previous stage has delivered
    always @(posedge phase)
        #(SAMPLE_NS) sampled = vin;

    always @(negedge phase)
        vout = (1.0 - settling) * (gain * array_gain() * sampled - reference * dac(p, n) + offset);

endmodule
