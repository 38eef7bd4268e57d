`timescale 1ns/1ps

// replays flash words sampled from a transistor run into the correction logic
module dcl_replay;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [13:0] word1 = '0, word2 = '0;
    logic [14:0] word3 = '0;
    logic [9:0]  code;

    dcl dut (
        .clk(clk), .rst_n(rst_n),
        .stage1_p(word1[13:7]), .stage1_n(word1[6:0]),
        .stage2_p(word2[13:7]), .stage2_n(word2[6:0]),
        .stage3(word3), .code(code)
    );

    integer vectors, count, edges;
    string  kind;
    logic [31:0] first, second;

    initial begin
        if (!$value$plusargs("vectors=%s", kind))
            $fatal(1, "no +vectors= file");
        vectors = $fopen(kind, "r");
        if (vectors == 0)
            $fatal(1, "cannot open %s", kind);
        #1 rst_n = 1'b0;
        #4 rst_n = 1'b1;
        edges = 0;
        while (!$feof(vectors)) begin
            count = $fscanf(vectors, "%s %h %h\n", kind, first, second);
            if (count == 3 && kind == "F") begin
                word1 = first[13:0];
                word3 = second[14:0];
                #5 clk = 1'b0;
            end else if (count == 3 && kind == "R") begin
                word2 = first[13:0];
                #5 clk = 1'b1;
                #1 $display("code %0d %0d", edges, code);
                edges = edges + 1;
            end else if (count > 0) begin
                $fatal(1, "unreadable vector line %0d", edges);
            end
            #4;
        end
        $finish;
    end

endmodule
