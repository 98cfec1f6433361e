`timescale 1ns / 1ps

module tb_twins;

    // {reset_n, load, park[15:0], enable, freeze, interval_log2[3:0], hi, lo, detect, clear, wide}
    localparam int WIDTH = 30;
    localparam int MOST = 200000;

    logic             clk = 1'b0;
    logic [WIDTH-1:0] stimuli [MOST];
    logic [WIDTH-1:0] now;
    int               cycles;
    string            path;

    logic [15:0] word;
    logic        at_limit;
    logic        locked;
    logic        loss;
    logic        lost;
    logic [7:0]  wide_count;

    track tracker (
        .clk           (clk),
        .reset_n       (now[29]),
        .load          (now[28]),
        .park          (now[27:12]),
        .enable        (now[11]),
        .freeze        (now[10]),
        .interval_log2 (now[9:6]),
        .hi            (now[5]),
        .lo            (now[4]),
        .word          (word),
        .at_limit      (at_limit)
    );

    lockdet detector (
        .clk        (clk),
        .reset_n    (now[29]),
        .enable     (now[3]),
        .clear      (now[2]),
        .wide       (now[1]),
        .locked     (locked),
        .loss       (loss),
        .lost       (lost),
        .wide_count (wide_count)
    );

    always #5 clk = ~clk;

    initial begin
        if (!$value$plusargs("stimuli=%s", path) || !$value$plusargs("cycles=%d", cycles) || cycles > MOST) begin
            $display("error: stimuli and cycles (at most %0d) are needed", MOST);
            $finish;
        end
        $readmemh(path, stimuli, 0, cycles - 1);
        now = '0;

        // each vector is set after a falling edge, and the outputs are read after the rising edge that takes it
        for (int cycle = 0; cycle < cycles; cycle++) begin
            @(negedge clk);
            now = stimuli[cycle];
            @(posedge clk);
            #1 $display("cycle %0d %0d %0d %0d %0d %0d", word, at_limit, locked, loss, lost, wide_count);
        end
        $finish;
    end

endmodule
