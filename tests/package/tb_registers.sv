`timescale 1ns / 1ps

module tb_registers;

    logic        ref_clk = 1'b0;
    // high at first, so that the reset has a falling edge
    logic        presetn = 1'b1;
    logic        psel_top = 1'b0;
    logic        psel_alone = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    wire  [31:0] prdata_top;
    wire  [31:0] prdata_alone;
    wire         pready_top;
    wire         pready_alone;
    wire         pslverr_top;
    wire         pslverr_alone;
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

    // status inputs of the lone regs, set by drive commands in the order of their port list
    logic [15:0] inputs [0:12];

    khatune_logic top (
        .ref_clk (ref_clk),
        .presetn (presetn),
        .div     (1'b0),
        .wide    (1'b0),
        .hi      (1'b0),
        .lo      (1'b0),
        .psel    (psel_top),
        .penable (penable),
        .pwrite  (pwrite),
        .paddr   (paddr),
        .pwdata  (pwdata),
        .prdata  (prdata_top),
        .pready  (pready_top),
        .pslverr (pslverr_top),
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

    regs alone (
        .clk           (ref_clk),
        .reset_n       (presetn),
        .psel          (psel_alone),
        .penable       (penable),
        .pwrite        (pwrite),
        .paddr         (paddr),
        .pwdata        (pwdata),
        .prdata        (prdata_alone),
        .pready        (pready_alone),
        .pslverr       (pslverr_alone),
        .enable        (),
        .restart       (),
        .ratio         (),
        .fractional    (),
        .freeze        (),
        .park          (),
        .gaps          (),
        .window_log2   (),
        .interval_log2 (),
        .locked        (inputs[0][0]),
        .lost          (inputs[1][0]),
        .cal_fail      (inputs[2][0]),
        .busy          (inputs[3][0]),
        .hi            (inputs[4][0]),
        .lo            (inputs[5][0]),
        .at_limit      (inputs[6][0]),
        .retried       (inputs[7][0]),
        .mim           (inputs[8][1:0]),
        .mid           (inputs[9][5:0]),
        .wide_count    (inputs[10][7:0]),
        .state         (inputs[11][3:0]),
        .word          (inputs[12])
    );

    always #5 ref_clk = ~ref_clk;

    // one APB3 transfer: setup on one rising edge, access on the next, read data taken just before it ends
    task automatic transfer(input int unit, input bit write, input logic [7:0] address, input logic [31:0] data);
        logic [31:0] read;
        logic        error;
        logic        ready;
        @(negedge ref_clk);
        psel_top = unit == 0;
        psel_alone = unit == 1;
        pwrite = write;
        paddr = address;
        pwdata = data;
        @(negedge ref_clk);
        penable = 1'b1;
        #4;
        read = unit == 0 ? prdata_top : prdata_alone;
        error = unit == 0 ? pslverr_top : pslverr_alone;
        ready = unit == 0 ? pready_top : pready_alone;
        @(negedge ref_clk);
        psel_top = 1'b0;
        psel_alone = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
        if (write)
            $display("write %0d %02h %08h pslverr %b pready %b", unit, address, data, error, ready);
        else
            $display("read %0d %02h %08h pslverr %b pready %b", unit, address, read, error, ready);
    endtask

    // commands, one a line, all numbers hex: 0 reset, 1 read UNIT ADDRESS, 2 write UNIT ADDRESS DATA,
    // 3 drive INPUT VALUE, 4 wait CYCLES; unit 0 is khatune_logic, unit 1 the lone regs
    initial begin
        string path;
        int    file;
        int    code;
        int    unit;
        int    address;
        logic [31:0] data;
        for (int i = 0; i <= 12; i++)
            inputs[i] = '0;
        if (!$value$plusargs("commands=%s", path)) begin
            $display("error: no +commands file");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: cannot open %s", path);
            $finish;
        end
        while ($fscanf(file, "%h %h %h %h\n", code, unit, address, data) == 4) begin
            case (code)
                0: begin
                    @(negedge ref_clk);
                    presetn = 1'b0;
                    repeat (3) @(negedge ref_clk);
                    presetn = 1'b1;
                    repeat (2) @(negedge ref_clk);
                    $display("reset");
                end
                1: transfer(unit, 1'b0, address[7:0], '0);
                2: transfer(unit, 1'b1, address[7:0], data);
                3: begin
                    @(negedge ref_clk);
                    inputs[address] = data[15:0];
                    $display("drive %0d %04h", address, data[15:0]);
                end
                4: begin
                    repeat (data) @(negedge ref_clk);
                    $display("waited %0d", data);
                end
                default: $display("error: command %0d", code);
            endcase
        end
        $fclose(file);
        $display("done");
        $finish;
    end

endmodule
