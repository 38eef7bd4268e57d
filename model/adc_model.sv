`timescale 1ns/1ps

// Real-number model of the converter up to the 43 latched comparator bits
// that feed rtl/dcl.sv. Stage words keep the DCL's order: p[i] is P(i+1) and
// n[i] is N(i+1); stage3[k] is B(k+1).
module adc_model (
    input  logic        clk,
    input  real         vin,
    output logic        track,
    output logic [6:0]  stage1_p,
    output logic [6:0]  stage1_n,
    output logic [6:0]  stage2_p,
    output logic [6:0]  stage2_n,
    output logic [14:0] stage3
);
    real held, residue1, residue2;
    logic [13:0] flash1, flash2;

    // SHA tracks in PH1 and holds in PH2
    sha front (.clk(clk), .vin(vin), .track(track), .vout(held));

    // stage 1 samples in PH2 and amplifies in PH1
    subadc #(.NAME("flash1"), .COUNT(14), .ON_RISE(1'b1)) sub1 (.clk(clk), .vin(held), .word(flash1));
    mdac #(.NAME("mdac1"), .SAMPLE_ON_RISE(1'b1), .UNIT_AREA_UM2(100.0)) stage1 (
        .clk(clk), .vin(held), .p(stage1_p), .n(stage1_n), .vout(residue1));

    // stage 2 samples in PH1 and amplifies in PH2
    subadc #(.NAME("flash2"), .COUNT(14), .ON_RISE(1'b0)) sub2 (.clk(clk), .vin(residue1), .word(flash2));
    mdac #(.NAME("mdac2"), .SAMPLE_ON_RISE(1'b0), .UNIT_AREA_UM2(50.0)) stage2 (
        .clk(clk), .vin(residue1), .p(stage2_p), .n(stage2_n), .vout(residue2));

    // last flash at the end of the stage 2 amplify phase
    subadc #(.NAME("flash3"), .COUNT(15), .ON_RISE(1'b1)) sub3 (.clk(clk), .vin(residue2), .word(stage3));

    // comparator k of a stage: N7..N1 then P1..P7
    for (genvar i = 0; i < 7; i++) begin : order
        assign stage1_p[i] = flash1[7 + i];
        assign stage1_n[i] = flash1[6 - i];
        assign stage2_p[i] = flash2[7 + i];
        assign stage2_n[i] = flash2[6 - i];
    end

endmodule
