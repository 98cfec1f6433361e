`timescale 1ns / 1ps

module tb_reset;

    logic        ref_clk = 1'b0;
    logic        presetn = 1'b1;
    logic        div = 1'b0;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    wire  [31:0] prdata;
    wire         pready;
    wire         pslverr;
    wire  [1:0]  mim;
    wire  [5:0]  mid;
    wire  [7:0]  fine;
    wire  [2:0]  dith;
    wire  [2:0]  p;
    wire         rst_div;
    wire         rst_pfd;
    wire         hold;
    wire         en;
    wire         oen;

    int samples = 0;
    int unknown = 0;
    int passed = 0;
    int failed = 0;
    bit watch = 1'b0;

    khatune_logic dut (
        .ref_clk (ref_clk),
        .presetn (presetn),
        .div     (div),
        .wide    (1'b0),
        .hi      (1'b0),
        .lo      (1'b0),
        .psel    (psel),
        .penable (penable),
        .pwrite  (pwrite),
        .paddr   (paddr),
        .pwdata  (pwdata),
        .prdata  (prdata),
        .pready  (pready),
        .pslverr (pslverr),
        .mim     (mim),
        .mid     (mid),
        .fine    (fine),
        .dith    (dith),
        .p       (p),
        .rst_div (rst_div),
        .rst_pfd (rst_pfd),
        .hold    (hold),
        .en      (en),
        .oen     (oen)
    );

    wire [73:0] outputs = {prdata, pready, pslverr, mim, mid, fine, dith, p, rst_div, rst_pfd, hold, en, oen};

    always #5 ref_clk = ~ref_clk;

    // a divider clock unrelated to the reference
    always #5.3 div = ~div;

    // sampled on both reference edges, so the falling-edge modulator outputs are seen too
    always @(ref_clk) begin
        #1;
        if (watch) begin
            samples++;
            if ($isunknown(outputs)) begin
                unknown++;
                if (unknown <= 5)
                    $display("unknown outputs at %0t ns: %b", $time, outputs);
            end
        end
    end

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
            $display("PASS %s", what);
        end else begin
            failed++;
            $display("FAIL %s", what);
        end
    endtask

    task automatic write(input logic [7:0] address, input logic [31:0] data);
        @(posedge ref_clk);
        #1 psel = 1'b1;
        pwrite = 1'b1;
        paddr = address;
        pwdata = data;
        @(posedge ref_clk);
        #1 penable = 1'b1;
        @(posedge ref_clk);
        #1 psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
    endtask

    initial begin
        #1 presetn = 1'b0;

        // in reset from the first reference edge on
        @(posedge ref_clk);
        watch = 1'b1;
        repeat (8) @(posedge ref_clk);
        check(unknown == 0, $sformatf("in reset: %0d of %0d samples with an unknown output", unknown, samples));
        check(oen === 1'b0 && en === 1'b0 && hold === 1'b1 && rst_pfd === 1'b1 && rst_div === 1'b1,
              "in reset: gate shut, bias off, loop held open, divider held");

        #2 presetn = 1'b1;
        samples = 0;
        unknown = 0;
        repeat (200) @(posedge ref_clk);
        check(unknown == 0, $sformatf("after reset: %0d of %0d samples with an unknown output", unknown, samples));

        // enabled: the wait, the band search with the divider running, and the first counts
        samples = 0;
        unknown = 0;
        write(8'h00, 32'd1);
        repeat (1500) @(posedge ref_clk);
        check(unknown == 0, $sformatf("enabled: %0d of %0d samples with an unknown output", unknown, samples));
        check(en === 1'b1 && oen === 1'b0, "enabled: bias on, gate shut before lock");

        $display("reset: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
