`timescale 1ns/1ps

// Sample-and-hold: tracks while CLK is high and holds from PH1E falling,
// sample_delay_ns after the CLK falling edge.
module sha (
    input  logic clk,
    input  real  vin,
    output logic track,
    output real  vout
);
    import model_parameters::*;

    real gain, offset, delay, noise;
    integer seed;

    initial begin
        gain   = value("sha_gain", 1.0);
        offset = value("sha_offset_mv", 0.0) * 1e-3;
        delay  = value("sample_delay_ns", 0.0);
        noise  = enabled("noise") ? value("noise_uv", 0.0) * 1e-6 : 0.0;
        seed   = seed_of("noise_seed", 1);
        track  = 1'b1;
        vout   = 0.0;
    end

    // the source is read at the instant the track switch opens
    always @(negedge clk) begin
        #(delay) track = 1'b0;
        #0.001 vout = gain * vin + offset + noise * $dist_normal(seed, 0, 1000000) * 1e-6;
    end

    always @(posedge clk)
        track = 1'b1;

endmodule
