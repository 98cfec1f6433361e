`timescale 1ns / 1ps

module tb_mash #(
    // 1 runs the divider use and the bare modulators, 2 the fine array use, 0 all of them
    parameter int PART = 0
);

    // one period of the dither sequence holds exactly 16384 ones
    localparam int RUN = 32767;
    localparam longint ONES = 16384;
    localparam int HISTORY = 4096;
    localparam int LONGEST_CYCLE = 512;

    localparam int DIVIDERS = 8;
    localparam logic [DIVIDERS*4-1:0] N_INTS = {
        4'd12, 4'd11, 4'd10, 4'd9, 4'd12, 4'd11, 4'd9, 4'd10
    };
    localparam logic [DIVIDERS*16-1:0] DIVIDER_FRACTIONS = {
        16'd0, 16'd40961, 16'd12345, 16'd1, 16'd65535, 16'd32768, 16'd256, 16'd512
    };

    localparam int FINES = 9;
    localparam logic [FINES*16-1:0] WORDS = {
        16'hfd64, 16'h01c8, 16'h3200, 16'h7b55, 16'h01ff, 16'hfdff, 16'hc880, 16'h6401, 16'h8002
    };

    logic clk = 1'b0;
    logic start = 1'b0;
    logic measure = 1'b0;
    logic settle = 1'b0;
    event armed;
    event evaluate;

    int passed = 0;
    int failed = 0;
    int early = 0;
    int off_edge = 0;
    realtime last_fall = -1.0;

    always #5 clk = ~clk;

    always @(negedge clk) last_fall = $realtime;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
            $display("PASS %s", what);
        end else begin
            failed++;
            $display("FAIL %s", what);
        end
    endtask

    // mean of 2^bits times the output against the fraction plus the dither's ones
    function automatic bit mean_holds(input longint total, input longint target, input int bits);
        longint error;
        error = (total <<< bits) - target;
        return error < (longint'(2) <<< bits) && error > -(longint'(2) <<< bits);
    endfunction

    function automatic real offset_lsb(input longint total, input longint exact, input int bits);
        return (real'(total) * (2.0 ** bits) - real'(exact)) / real'(RUN);
    endfunction

    // bare modulators at a zero fraction

    if (PART != 2) begin : idle
        wire signed [2:0] wide;
        wire signed [2:0] narrow;
        int nonzero = 0;

        mash11 #(.WIDTH(16)) wide_modulator (.clk(clk), .reset(!start), .fraction(16'd0), .mash(wide));
        mash11 #(.WIDTH(8)) narrow_modulator (.clk(clk), .reset(!start), .fraction(8'd0), .mash(narrow));

        always @(negedge clk) if (measure && (wide !== 3'sd0 || narrow !== 3'sd0)) nonzero++;

        initial begin
            @(armed);
            if (wide !== 3'sd0 || narrow !== 3'sd0) early++;
            @(evaluate);
            check(nonzero == 0, $sformatf("zero fraction: %0d nonzero outputs in %0d cycles", nonzero, RUN));
        end
    end

    // divider use

    logic [15:0] divider_fraction [DIVIDERS];

    for (genvar i = 0; i < DIVIDERS && PART != 2; i++) begin : divider
        localparam logic [3:0] N_INT = N_INTS[4*i +: 4];
        localparam longint FRACTION = DIVIDER_FRACTIONS[16*i +: 16];

        wire [2:0] p;
        longint total = 0;
        int count = 0;
        int low = 99;
        int high = -99;
        int mash_low = 99;
        int mash_high = -99;
        int stray = 0;
        int history [HISTORY];

        divider_modulus dut (.clk(clk), .reset_n(1'b1), .start(start), .n_int(N_INT), .fraction(divider_fraction[i]),
                             .p(p));

        initial divider_fraction[i] = FRACTION;

        always @(p) if ($realtime != last_fall && $realtime > 0) off_edge++;

        // p moves on the falling edge, so it is sampled on the rising one
        always @(posedge clk) begin
            int value;
            int mash;
            value = p;
            mash = value + 8 - N_INT;
            if (measure) begin
                total += 8 + value;
                if (value < low) low = value;
                if (value > high) high = value;
                if (mash < mash_low) mash_low = mash;
                if (mash > mash_high) mash_high = mash;
                if (count >= RUN - HISTORY) history[count - (RUN - HISTORY)] = mash;
                count++;
            end
            if (settle && value != N_INT - 8) stray++;
        end

        initial begin
            string name;
            int cycle;
            name = $sformatf("divider n_int %0d fraction %0d:", N_INT, FRACTION);

            @(armed);
            if (p !== N_INT - 4'd8) early++;

            @(evaluate);
            check(count == RUN && low >= 0 && high <= 6 && mash_low >= -1 && mash_high <= 2,
                  $sformatf("%s p %0d to %0d, mash %0d to %0d", name, low, high, mash_low, mash_high));
            check(mean_holds(total, RUN * (N_INT * 65536 + FRACTION) + (FRACTION ? ONES : 0), 16),
                  $sformatf("%s mean modulus %.7f, %.3f lsb above the fraction", name, real'(total) / RUN,
                            offset_lsb(total, RUN * (N_INT * 65536 + FRACTION), 16)));
            if (FRACTION == 0) begin
                check(low == N_INT - 8 && high == N_INT - 8, $sformatf("%s p holds n_int - 8", name));
            end else begin
                cycle = 0;
                for (int period = 1; period <= LONGEST_CYCLE && cycle == 0; period++) begin
                    bit repeats;
                    repeats = 1'b1;
                    for (int k = 0; k + period < HISTORY && repeats; k++)
                        if (history[k] != history[k + period]) repeats = 1'b0;
                    if (repeats) cycle = period;
                end
                check(cycle == 0, $sformatf("%s no cycle of %0d or fewer (found %0d)", name, LONGEST_CYCLE, cycle));
            end

            @(evaluate);
            check(stray == 0, $sformatf("%s fraction dropped to zero, %0d cycles off n_int - 8", name, stray));
        end
    end

    // fine array use

    logic [15:0] word [FINES];

    for (genvar i = 0; i < FINES && PART != 1; i++) begin : array
        localparam int BASE = WORDS[16*i + 8 +: 8];
        localparam longint FRACTION = WORDS[16*i +: 8];

        wire [7:0] fine;
        wire [2:0] dith;
        int ones;
        int thermometer = 0;
        int off_mash = 0;
        int last_mash = 0;
        longint total = 0;
        int count = 0;
        int low = 999;
        int high = -999;
        int stray = 0;
        int history [HISTORY];

        fine_dither dut (.clk(clk), .reset_n(1'b1), .start(start), .word(word[i]), .fine(fine), .dith(dith));

        assign ones = dith[0] + dith[1] + dith[2];

        initial word[i] = WORDS[16*i +: 16];

        always @(dith) if ($realtime != last_fall && $realtime > 0) off_edge++;

        // the array holds code - 1 and the cells a thermometer of mash + 1, so their sum is the dithered code
        always @(posedge clk) begin
            int value;
            value = fine + ones;
            if (dith != 3'b000 && dith != 3'b001 && dith != 3'b011 && dith != 3'b111) thermometer++;
            if (BASE >= 1 && fine != BASE - 1) thermometer++;
            // the cells follow the modulator one falling edge late
            if (measure && count > 0 && value != BASE + last_mash) off_mash++;
            last_mash = dut.modulator.mash;
            if (measure) begin
                total += value;
                if (value < low) low = value;
                if (value > high) high = value;
                if (count >= RUN - HISTORY) history[count - (RUN - HISTORY)] = value;
                count++;
            end
            if (settle && value != BASE) stray++;
        end

        initial begin
            string name;
            int cycle;
            name = $sformatf("fine word %04h:", WORDS[16*i +: 16]);

            @(armed);
            if (fine + ones !== BASE) early++;

            @(evaluate);
            check(thermometer == 0,
                  $sformatf("%s %0d cycles with the array off code - 1 or the cells off a thermometer", name,
                            thermometer));
            check(off_mash == 0, $sformatf("%s %0d cycles where fine plus cells is not the code plus the mash", name,
                                           off_mash));
            begin
                check(count == RUN && low >= BASE - 1 && high <= BASE + 2,
                      $sformatf("%s codes %0d to %0d", name, low, high));
                check(mean_holds(total, RUN * (BASE * 256 + FRACTION) + (FRACTION ? ONES : 0), 8),
                      $sformatf("%s mean code %.5f, %.3f lsb above the fraction", name, real'(total) / RUN,
                                offset_lsb(total, RUN * (BASE * 256 + FRACTION), 8)));
                if (FRACTION == 0) begin
                    check(low == BASE && high == BASE, $sformatf("%s code holds word[15:8]", name));
                end else begin
                    cycle = 0;
                    for (int period = 1; period <= LONGEST_CYCLE && cycle == 0; period++) begin
                        bit repeats;
                        repeats = 1'b1;
                        for (int k = 0; k + period < HISTORY && repeats; k++)
                            if (history[k] != history[k + period]) repeats = 1'b0;
                        if (repeats) cycle = period;
                    end
                    check(cycle == 0,
                          $sformatf("%s no cycle of %0d or fewer (found %0d)", name, LONGEST_CYCLE, cycle));
                end
            end

            @(evaluate);
            check(stray == 0, $sformatf("%s fraction dropped to zero, %0d cycles off word[15:8]", name, stray));
        end
    end

    // sequence

    initial begin
        repeat (4) @(posedge clk);
        #2 -> armed;
        #1 check(early == 0, $sformatf("before start: %0d outputs off their idle value", early));

        // start away from the falling edge, then one full dither period
        start = 1'b1;
        repeat (2) @(posedge clk);
        #2 measure = 1'b1;
        repeat (RUN) @(posedge clk);
        #2 measure = 1'b0;
        -> evaluate;
        #1 check(off_edge == 0, $sformatf("%0d output changes off the falling edge", off_edge));

        // fractions dropped to zero without a reset: the uses must settle at once
        for (int i = 0; i < DIVIDERS; i++) divider_fraction[i] = 16'd0;
        for (int i = 0; i < FINES; i++) word[i][7:0] = 8'd0;
        repeat (2) @(posedge clk);
        #2 settle = 1'b1;
        repeat (1000) @(posedge clk);
        #2 settle = 1'b0;
        -> evaluate;

        #1 $display("mash: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
