`timescale 1ns / 1ps

module tb_logic;

    localparam int SLOTS = 4;

    logic ref_clk = 1'b0;
    logic sample = 1'b0;
    logic presetn = 1'b1;
    logic div = 1'b0;

    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    wire  [31:0] prdata;
    wire         pready;
    wire         pslverr;

    wire [1:0] mim;
    wire [5:0] mid;
    wire [7:0] fine;
    wire [2:0] dith;
    wire [2:0] p;
    wire       rst_div;
    wire       rst_pfd;
    wire       hold;
    wire       en;
    wire       oen;

    // {toggle, wide, hi, lo, edge count, edge times in ps after the reference edge}
    logic [16*SLOTS+6:0] analog = '0;
    wire  [15:0]         times [SLOTS];
    wire  [2:0]          edges = analog[16*SLOTS +: 3];
    wire                 toggle = analog[16*SLOTS + 6];
    wire                 wide = analog[16*SLOTS + 5];
    wire                 hi = analog[16*SLOTS + 4];
    wire                 lo = analog[16*SLOTS + 3];

    for (genvar i = 0; i < SLOTS; i++) begin : slot
        assign times[i] = analog[16*i +: 16];
    end

    khatune_logic dut (
        .ref_clk (ref_clk),
        .presetn (presetn),
        .div     (div),
        .wide    (wide),
        .hi      (hi),
        .lo      (lo),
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

    // everything the bench reads each cycle, in one vector
    wire [63:0] outputs = {dut.wide_count, dut.state, dut.busy, dut.retried, dut.cal_fail, dut.locked, dut.word,
                           mim, mid, fine, dith, p, rst_div, rst_pfd, hold, en, oen};

    always #5 ref_clk = ~ref_clk;

    // an edge on the reset, so that the asynchronous resets act before any clock
    initial #1 presetn = 1'b0;

    // the bench wakes just after each rising edge, once the logic has settled
    always @(posedge ref_clk) begin
        #0.1 sample = 1'b1;
        #1 sample = 1'b0;
    end

    realtime last_rise = 0.0;
    always @(posedge ref_clk) last_rise = $realtime;

    // divider edges of this cycle, 1 ns high each
    always @(toggle) begin : play
        realtime at;
        for (int k = 0; k < SLOTS; k++) begin
            if (k < edges) begin
                at = last_rise + times[k] / 1000.0;
                if (at > $realtime)
                    #(at - $realtime);
                div = 1'b1;
                div <= #1 1'b0;
            end
        end
    end

endmodule
