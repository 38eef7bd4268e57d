// Digital correction logic of the 4-4-4 pipeline.
//
// Each flash word is captured half a clock period after the comparators that
// make it have decided, so that neither the old nor the next decision is near
// the capture edge at any corner. FLASH1 and FLASH3 decide after PH2E falls
// (near the rising edge of clk) and are captured on the falling edge; FLASH2
// decides after PH1E falls and is captured on the rising edge.

module dcl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [6:0]  stage1_p,
    input  logic [6:0]  stage1_n,
    input  logic [6:0]  stage2_p,
    input  logic [6:0]  stage2_n,
    input  logic [14:0] stage3,
    output logic [9:0]  code
);

    // the DAC's own function: +1 for both, -1 for neither, 0 otherwise
    function automatic logic signed [4:0] stage_code(input logic [6:0] p, input logic [6:0] n);
        logic signed [4:0] sum;
        sum = -5'sd7;
        for (int i = 0; i < 7; i++)
            sum = sum + 5'(p[i]) + 5'(n[i]);
        return sum;
    endfunction

    function automatic logic [4:0] ones(input logic [14:0] word);
        logic [4:0] count;
        count = '0;
        for (int i = 0; i < 15; i++)
            count = count + 5'(word[i]);
        return count;
    endfunction

    // capture
    logic [13:0] word1_fall, word1_rise, word1_aligned;
    logic [13:0] word2_rise, word2_aligned;
    logic [14:0] word3_fall;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            word1_fall    <= '0;
            word1_aligned <= '0;
            word2_aligned <= '0;
            word3_fall    <= '0;
        end else begin
            word1_fall    <= {stage1_p, stage1_n};
            word1_aligned <= word1_rise;
            word2_aligned <= word2_rise;
            word3_fall    <= stage3;
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            word1_rise <= '0;
            word2_rise <= '0;
        end else begin
            word1_rise <= word1_fall;
            word2_rise <= {stage2_p, stage2_n};
        end

    // overlap add and clip
    logic signed [4:0]  d1, d2;
    logic        [4:0]  d3;
    logic signed [11:0] sum;

    assign d1  = stage_code(word1_aligned[13:7], word1_aligned[6:0]);
    assign d2  = stage_code(word2_aligned[13:7], word2_aligned[6:0]);
    assign d3  = ones(word3_fall);
    assign sum = 12'sd504 + 12'(d1) * 12'sd64 + 12'(d2) * 12'sd8 + 12'($signed({1'b0, d3}));

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            code <= '0;
        else if (sum < 0)
            code <= '0;
        else if (sum > 1023)
            code <= 10'd1023;
        else
            code <= sum[9:0];

endmodule
