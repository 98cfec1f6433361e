`timescale 1ps / 1ps

module tb_state;

    logic clk = 1'b0;
    logic start;
    wire [2:0] p;
    wire [7:0] fine;
    wire [2:0] dith;
    int cycles = 40;

    modulators_cosim dut (.clk(clk), .start(start), .p(p), .fine(fine), .dith(dith));

    always #5000 clk = ~clk;

    always @(posedge clk) $display("sample %0d p %0d fine %0d dith %0d", $time, p, fine, dith);

    initial begin
        void'($value$plusargs("cycles=%d", cycles));
        // a falling start after time zero makes the reset edge that the modulators wait for
        #1000 start = 1'b0;
        #5000 start = 1'b1;
        repeat (cycles) @(posedge clk);
        #1 $finish;
    end

endmodule
