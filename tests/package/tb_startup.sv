`timescale 1ns / 1ps

module tb_startup;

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

    logic        wide = 1'b0;
    real         div_half_ns = 5.0;
    int          wide_cycle = -1;
    int          close_cycle = -1;
    int          cycle = 0;
    int          limit = 20000;
    logic [3:0]  state_seen = 4'hf;
    logic [2:0]  step_seen = 3'h7;
    logic        locked_seen = 1'b0;

    khatune_logic dut (
        .ref_clk (ref_clk),
        .presetn (presetn),
        .div     (div),
        .wide    (wide),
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

    always #5 ref_clk = ~ref_clk;

    // a divider at a fixed rate, faster or slower than every target of the search
    initial begin
        void'($value$plusargs("div_half_ns=%f", div_half_ns));
        void'($value$plusargs("wide_cycle=%d", wide_cycle));
        forever #(div_half_ns) div = ~div;
    end

    // states as each rising reference edge leaves them; +wide_cycle=J sets wide for the J-th reference period after
    // the loop-close edge, so that the edge ending it samples it
    always @(posedge ref_clk) begin
        #1;
        cycle++;
        if (dut.sequencer.state == 4'd4 && close_cycle < 0)
            close_cycle = cycle;
        wide = wide_cycle >= 0 && close_cycle >= 0 && cycle == close_cycle + wide_cycle;
        if (dut.sequencer.state != state_seen || dut.search_engine.step != step_seen
                || dut.locked != locked_seen) begin
            $display("cycle %0d state %0d step %0d locked %0d", cycle, dut.sequencer.state, dut.search_engine.step,
                     dut.locked);
            state_seen = dut.sequencer.state;
            step_seen = dut.search_engine.step;
            locked_seen = dut.locked;
        end
    end

    task automatic write(input logic [7:0] address, input logic [31:0] data);
        @(negedge ref_clk);
        psel = 1'b1;
        pwrite = 1'b1;
        paddr = address;
        pwdata = data;
        @(negedge ref_clk);
        penable = 1'b1;
        $display("cycle %0d write %02h %08h", cycle + 1, address, data);
        @(negedge ref_clk);
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
    endtask

    // an edge on the reset, so that the asynchronous resets act before any clock
    initial #1 presetn = 1'b0;

    initial begin
        repeat (3) @(negedge ref_clk);
        presetn = 1'b1;
        repeat (4) @(negedge ref_clk);
        write(8'h00, 32'h1);
        wait (dut.sequencer.state == 4'd8 || cycle >= limit);
        repeat (2) @(posedge ref_clk);
        $display("end cycle %0d", cycle);
        $finish;
    end

endmodule
