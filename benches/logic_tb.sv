`timescale 1ns/1ps

// self-checking bench of the correction logic around the model, with its reset test
module logic_tb;

    // a code leaves the DCL on the third rising edge after its sample
    localparam int  LATENCY = 3;
    // the deepest path through the DCL holds three registers
    localparam int  RESTART = 3;
    localparam real GUARD_MV = 0.001;
    localparam real STEP_MV = 0.002;
    localparam int  RAMP_POINTS = 4161;
    localparam int  RANDOM_POINTS = 2048;
    localparam int  RAW_WORDS = 2048;
    localparam int  CYCLE_LIMIT = 12500;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic track;
    real  vin = 0.0;
    logic [6:0]  stage1_p, stage1_n, stage2_p, stage2_n;
    logic [14:0] stage3;
    logic [9:0]  code;

    adc_model converter (
        .clk(clk), .vin(vin), .track(track),
        .stage1_p(stage1_p), .stage1_n(stage1_n), .stage2_p(stage2_p), .stage2_n(stage2_n), .stage3(stage3));

    dcl logic_block (
        .clk(clk), .rst_n(rst_n),
        .stage1_p(stage1_p), .stage1_n(stage1_n), .stage2_p(stage2_p), .stage2_n(stage2_n),
        .stage3(stage3), .code(code));

    // a second copy of the logic takes raw comparator words, bubbles and inconsistent pairs included
    logic [6:0]  raw1_p = '0, raw1_n = '0, raw2_p = '0, raw2_n = '0;
    logic [14:0] raw3 = '0;
    logic [9:0]  raw_code;

    dcl raw_block (
        .clk(clk), .rst_n(rst_n),
        .stage1_p(raw1_p), .stage1_n(raw1_n), .stage2_p(raw2_p), .stage2_n(raw2_n),
        .stage3(raw3), .code(raw_code));

    int  failures = 0;
    int  vectors = 0;
    int  edge_vectors = 0;
    int  word_vectors = 0;
    int  unknown_codes = 0;
    int  reset_unknowns = 0;
    int  power_up_unknowns = 0;
    int  restart = 0;
    bit  counting = 1'b0;
    real samples [$];
    integer seed = 2027;
    real beyond_mv [7] = '{512.0, 512.5, 513.0, 520.0, 600.0, 800.0, 1000.0};

    always #50 clk = ~clk;

    initial begin
        #(CYCLE_LIMIT * 100.0);
        $fatal(1, "the bench ran past %0d clock periods", CYCLE_LIMIT);
    end

    function automatic int unknown_bits(input logic [9:0] value);
        int count;
        count = 0;
        for (int i = 0; i < 10; i++)
            if ($isunknown(value[i]))
                count++;
        return count;
    endfunction

    function automatic int clipped(input int value);
        if (value < 0)
            return 0;
        if (value > 1023)
            return 1023;
        return value;
    endfunction

    // reference code
    // An input within GUARD_MV of a 1 mV edge may take the code on either side of it, because the
    // stage thresholds lie exactly on such edges and the model resolves them only to rounding.
    task automatic check(input real sampled_mv);
        real nearest;
        int  low, high;

        nearest = $floor(sampled_mv + 0.5);
        if (sampled_mv - nearest < GUARD_MV && nearest - sampled_mv < GUARD_MV) begin
            low  = clipped(512 + int'(nearest) - 1);
            high = clipped(512 + int'(nearest));
            edge_vectors++;
        end else begin
            low  = clipped(512 + int'($floor(sampled_mv)));
            high = low;
        end

        vectors++;
        if ($isunknown(code)) begin
            unknown_codes++;
            failures++;
            $display("unknown code %b for %.6f mV at %0t", code, sampled_mv, $time);
        end else if (code < low || code > high) begin
            failures++;
            if (failures <= 20)
                $display("mismatch: %.6f mV gave %0d, expected %0d..%0d at %0t", sampled_mv, code, low, high, $time);
        end
    endtask

    // input as the SHA reads it
    always @(negedge track)
        samples.push_back(vin * 1e3);

    // checker
    always @(posedge clk) begin
        real sampled_mv;
        bit  full;

        #1;
        if (counting)
            reset_unknowns += unknown_bits(code);
        if (samples.size() > LATENCY)
            $fatal(1, "%0d samples wait for a code", samples.size());
        full = samples.size() == LATENCY;
        if (full)
            sampled_mv = samples.pop_front();

        if (!rst_n)
            ;
        else if (restart > 0)
            restart--;
        else if (full)
            check(sampled_mv);
    end

    // stimulus
    task automatic convert(input real level_mv);
        @(posedge clk);
        #10 vin = level_mv * 1e-3;
    endtask

    task automatic around(input real level_mv);
        convert(level_mv - STEP_MV);
        convert(level_mv);
        convert(level_mv + STEP_MV);
    endtask

    function automatic real nominal_threshold_mv(input int k);
        return (2 * (k - 7) + 1) * 32.0;
    endfunction

    // each pair counts +1 when both bits are set, -1 when neither is, as the DAC switches do
    function automatic int pair_code(input logic [13:0] word);
        int sum;
        sum = 0;
        for (int i = 0; i < 7; i++)
            if (word[7 + i] && word[i])
                sum++;
            else if (!word[7 + i] && !word[i])
                sum--;
        return sum;
    endfunction

    function automatic int ones(input logic [14:0] word);
        int count;
        count = 0;
        for (int i = 0; i < 15; i++)
            count += word[i];
        return count;
    endfunction

    // FLASH1 words follow a rising edge, FLASH2 the next falling edge and FLASH3 the rising edge after,
    // as the comparators deliver them; the code of word j leaves on the second rising edge after it
    task automatic raw_words(input int count);
        logic [13:0] first [], second [];
        logic [14:0] third [];
        int expected;

        first = new[count];
        second = new[count];
        third = new[count];
        for (int j = 0; j < count; j++) begin
            first[j] = $random(seed);
            second[j] = $random(seed);
            third[j] = $random(seed);
        end

        for (int j = 0; j < count + 2; j++) begin
            @(posedge clk);
            #1;
            if (j >= 2) begin
                expected = clipped(504 + 64 * pair_code(first[j - 2]) + 8 * pair_code(second[j - 2]) + ones(third[j - 2]));
                word_vectors++;
                if ($isunknown(raw_code) || raw_code != expected) begin
                    failures++;
                    if (failures <= 20)
                        $display("mismatch: raw words %h %h %h gave %0d, expected %0d at %0t",
                                 first[j - 2], second[j - 2], third[j - 2], raw_code, expected, $time);
                end
            end
            #1;
            if (j < count)
                {raw1_p, raw1_n} = first[j];
            if (j >= 1 && j <= count)
                raw3 = third[j - 1];
            @(negedge clk);
            #2;
            if (j < count)
                {raw2_p, raw2_n} = second[j];
        end
    endtask

    // reset
    task automatic assert_reset();
        rst_n = 1'b0;
        counting = 1'b1;
        #0.1 reset_unknowns += unknown_bits(code);
    endtask

    task automatic release_reset();
        rst_n = 1'b1;
        restart = RESTART;
        #0.1 reset_unknowns += unknown_bits(code);
    endtask

    // reset in mid-conversion, asserted after_edge_ns past a rising edge and released release_ns past
    // a later one. The words in flight must be non-zero at assertion, or the reset would clear nothing.
    task automatic reset_in_flight(input real after_edge_ns, input int held_edges, input real release_ns);
        @(posedge clk);
        #(after_edge_ns);
        if (logic_block.word1_fall == '0 || logic_block.word1_rise == '0 || logic_block.word1_aligned == '0 ||
            logic_block.word2_rise == '0 || logic_block.word2_aligned == '0 || logic_block.word3_fall == '0 ||
            code == '0 || $isunknown(code))
            $fatal(1, "the pipeline holds a zero or unknown word before the reset at %0t", $time);
        assert_reset();
        repeat (held_edges) @(posedge clk);
        #(release_ns);
        release_reset();
    endtask

    initial begin
        // The RTL has no power-on value, so code is unknown until the first reset. This is reported
        // and not counted, because the test is of the reset and counting starts at its assertion.
        // The power-up reset ends before the first clock edge, so a register without a reset value still
        // holds X when the clock starts and shows in the codes of the next rising edges.
        #1 power_up_unknowns = unknown_bits(code);
        #1 assert_reset();
        #18 release_reset();
        repeat (3) @(posedge clk);

        // beyond full scale in both directions
        for (int i = 0; i < 7; i++) begin
            convert(beyond_mv[i]);
            convert(-beyond_mv[i]);
        end

        // stage 1 thresholds, nominal and as drawn
        for (int k = 0; k < 14; k++) begin
            convert(nominal_threshold_mv(k) - 0.5);
            around(nominal_threshold_mv(k));
            convert(nominal_threshold_mv(k) + 0.5);
            around(converter.sub1.threshold[k] * 1e3);
        end

        // stage 2 thresholds referred to the input, for every stage 1 code
        for (int d1 = -7; d1 <= 7; d1++)
            for (int k = 0; k < 14; k++) begin
                around((512.0 * d1 + nominal_threshold_mv(k)) / 8.0);
                around((512.0 * d1 + converter.sub2.threshold[k] * 1e3) / 8.0);
            end

        // ramp over the whole range, clear of every edge
        for (int i = 0; i < RAMP_POINTS; i++)
            convert(-520.0 + 0.25 * i + 0.1);

        // random inputs, two resets in flight among them
        for (int i = 0; i < RANDOM_POINTS; i++) begin
            if (i == RANDOM_POINTS / 3) begin
                convert(137.3);
                convert(-61.7);
                convert(250.9);
                reset_in_flight(37.3, 2, 71.3);
            end
            if (i == 2 * RANDOM_POINTS / 3) begin
                convert(-201.4);
                convert(88.8);
                convert(402.2);
                reset_in_flight(62.9, 3, 13.1);
            end
            convert($dist_uniform(seed, -530000, 530000) * 1e-3);
        end

        // raw words into the second copy
        raw_words(RAW_WORDS);

        repeat (LATENCY) @(posedge clk);
        #2;
        $display("power_up_unknowns = %0d", power_up_unknowns);
        $display("failures = %0d", failures);
        $display("vectors = %0d", vectors);
        $display("edge_vectors = %0d", edge_vectors);
        $display("word_vectors = %0d", word_vectors);
        $display("unknown_codes = %0d", unknown_codes);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("finished");
        $finish;
    end

endmodule
