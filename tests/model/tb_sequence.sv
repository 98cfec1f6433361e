`timescale 1ns / 1ps

module tb_sequence;

    logic        clk = 1'b0;
    logic        start = 1'b0;
    logic [3:0]  n_int;
    logic [15:0] fraction;
    logic [15:0] word;
    logic [2:0]  p;
    logic [7:0]  fine;
    logic [2:0]  dith;
    int          cycles;

    divider_modulus modulus (.clk(clk), .reset_n(1'b1), .start(start), .n_int(n_int), .fraction(fraction), .p(p));
    fine_dither dither (.clk(clk), .reset_n(1'b1), .start(start), .word(word), .fine(fine), .dith(dith));

    always #5 clk = ~clk;

    initial begin
        if (!$value$plusargs("n_int=%d", n_int) || !$value$plusargs("fraction=%d", fraction)
                || !$value$plusargs("word=%d", word) || !$value$plusargs("cycles=%d", cycles)) begin
            $display("error: n_int, fraction, word and cycles are needed");
            $finish;
        end

        // start is released on a rising edge, half a period clear of the modulators' falling edge
        repeat (3) @(posedge clk);
        start = 1'b1;

        // each rising edge shows what the falling edge before it registered
        repeat (cycles) begin
            @(posedge clk);
            #1 $display("cycle %0d %0d %0d", p, fine, dith);
        end
        $finish;
    end

endmodule
