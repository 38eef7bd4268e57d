`timescale 1ns/1ps

// model and correction logic, fed with a sine or a ramp
module model_tb;

    real first_edge, amplitude, frequency, ramp_from, ramp_to, span;
    integer cycles;
    string  source;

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

    initial begin
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles=");
        if (!$value$plusargs("source=%s", source)) $fatal(1, "no +source=");
        if (!$value$plusargs("first_edge_ns=%f", first_edge)) first_edge = 600.0;
        if (source == "sine") begin
            if (!$value$plusargs("amplitude_mv=%f", amplitude)) $fatal(1, "no +amplitude_mv=");
            if (!$value$plusargs("frequency_hz=%f", frequency)) $fatal(1, "no +frequency_hz=");
        end else if (source == "ramp") begin
            if (!$value$plusargs("from_mv=%f", ramp_from)) $fatal(1, "no +from_mv=");
            if (!$value$plusargs("to_mv=%f", ramp_to)) $fatal(1, "no +to_mv=");
            span = (cycles + 3) * 100.0;
        end else
            $fatal(1, "unknown source %s", source);
    end

    // input, evaluated when the SHA's track switch opens
    always @(negedge track) begin
        if (source == "sine")
            vin = amplitude * 1e-3 * $sin(6.283185307179586 * frequency * $realtime * 1e-9);
        else
            vin = (ramp_from + (ramp_to - ramp_from) * ($realtime - first_edge) / span) * 1e-3;
    end

    // clock with its first rising edge at first_edge, reset released before it
    initial begin
        #1 rst_n = 1'b0;
        #(first_edge - 51.0) rst_n = 1'b1;
        #50;
        for (int edge_count = 0; edge_count < cycles; edge_count++) begin
            clk = 1'b1;
            #1 $display("code %0d %0d", edge_count, code);
            #49 clk = 1'b0;
            #50;
        end
        $finish;
    end

endmodule
