module band #(
    parameter int GUARD_CYCLES = 4
) (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        search,
    input  logic        retry,
    input  logic        abort,
    input  logic [1:0]  retry_mim,
    input  logic [19:0] ratio,
    input  logic [23:0] gaps,
    input  logic [3:0]  window_log2,
    input  logic [15:0] count,
    output logic [1:0]  mim,
    output logic [5:0]  mid,
    output logic [1:0]  neighbour,
    output logic        busy,
    output logic        done
);

    typedef enum logic [2:0] {IDLE, MIM_HIGH, MIM_LOW, AIM, REACH, MID, NEAREST, CHECK} step_t;
    typedef enum logic [2:0] {GUARD, COUNT, SCALE, WEIGH, SUM, JUDGE, DECIDE} phase_t;

    step_t       step;
    phase_t      phase;
    logic [12:0] timer;
    logic [15:0] first;
    logic [15:0] edges;
    logic [19:0] rate;
    logic [27:0] weighted;
    logic [3:0]  weigh_bit;
    logic [27:0] addend;
    logic [7:0]  gap_bits;
    logic [29:0] midpoint_sum;
    logic [20:0] pair_sum;
    logic        faster_long;
    logic        faster_short;
    logic        below_midpoint;
    logic        nearer;

    logic [15:0] long_ceiling;
    logic [15:0] short_ceiling;
    logic [29:0] midpoint_floor;
    logic [28:0] centre_ceiling;
    logic [20:0] pair_floor;
    logic [31:0] base;

    logic [19:0] rate_high;
    logic [28:0] centre;
    logic        toward_fast;
    logic [5:0]  sar;
    logic [2:0]  bit_index;
    logic [19:0] rate_above;
    logic [19:0] rate_below;
    logic        have_above;
    logic        have_below;

    logic [3:0]  window_used;
    logic [23:0] gaps_used;
    logic [12:0] window;
    logic [7:0]  gap;
    logic [3:0]  short_log2;
    logic        search_clk;

    // The search's flops idle in lock, so their clock is gated. The start and abort pulses open the gate, and done
    // keeps it open for the edge that clears done.
    clock_gate gate (
        .clk    (clk),
        .enable (busy || done || search || retry || abort),
        .gated  (search_clk)
    );

    // the cal fields are taken at each search's start, so a register write cannot move a window or a
    // threshold under a running search
    always_ff @(posedge search_clk or negedge reset_n) begin
        if (!reset_n) begin
            window_used <= 4'd9;
            gaps_used   <= '0;
        end else if (search || retry) begin
            window_used <= window_log2;
            gaps_used   <= gaps;
        end
    end

    // the ratio over the long window, and the thresholds from it, follow the latched window within two
    // cycles, long before the first count ends
    always_ff @(posedge search_clk or negedge reset_n) begin
        if (!reset_n) begin
            base           <= '0;
            long_ceiling   <= '0;
            short_ceiling  <= '0;
            midpoint_floor <= '0;
            centre_ceiling <= '0;
            pair_floor     <= '0;
        end else begin
            base <= {12'd0, ratio} << window_used;

            // thresholds in whole counts: the ratio carries 16 fraction bits, and the short window is M/8
            long_ceiling   <= 16'(base >> 16) + 16'(|base[15:0]);
            short_ceiling  <= 16'(base >> 19) + 16'(|base[18:0]);
            midpoint_floor <= 30'(base >> 10);
            centre_ceiling <= 29'(base >> 11) + 29'(|base[10:0]);
            pair_floor     <= 21'(base >> 15);
        end
    end

    assign short_log2 = window_used - 4'd3;
    assign window     = (step == MID || step == CHECK) ? 13'd1 << window_used : 13'd1 << short_log2;

    // gaps holds each ratio of neighbouring band centres as 1 + gap / 256, so the midpoint between
    // band m - 1 and band m lies at 1 + gap / 512 times the centre of band m
    assign gap = (mim == 2'd1) ? gaps_used[7:0] : (mim == 2'd2) ? gaps_used[15:8] : gaps_used[23:16];

    // the faster neighbour when the mid code sits in the faster half of its band
    always_comb begin
        if (mid < 6'd32)
            neighbour = (mim == 2'd0) ? 2'd1 : mim - 2'd1;
        else
            neighbour = (mim == 2'd3) ? 2'd2 : mim + 2'd1;
    end

    assign busy = step != IDLE;

    always_ff @(posedge search_clk or negedge reset_n) begin
        if (!reset_n) begin
            step           <= IDLE;
            phase          <= GUARD;
            timer          <= '0;
            first          <= '0;
            edges          <= '0;
            rate           <= '0;
            weighted       <= '0;
            weigh_bit      <= '0;
            addend         <= '0;
            gap_bits       <= '0;
            midpoint_sum   <= '0;
            pair_sum       <= '0;
            faster_long    <= 1'b0;
            faster_short   <= 1'b0;
            below_midpoint <= 1'b0;
            nearer         <= 1'b0;
            rate_high      <= '0;
            centre         <= '0;
            toward_fast    <= 1'b0;
            sar            <= '0;
            bit_index      <= '0;
            rate_above     <= '0;
            rate_below     <= '0;
            have_above     <= 1'b0;
            have_below     <= 1'b0;
            mim            <= 2'd0;
            mid            <= 6'd32;
            done           <= 1'b0;
        end else begin
            done <= 1'b0;

            if (abort) begin
                step  <= IDLE;
                phase <= GUARD;
            end else if (search || retry) begin
                phase      <= GUARD;
                timer      <= 13'(GUARD_CYCLES - 1);
                mid        <= 6'd32;
                sar        <= '0;
                bit_index  <= 3'd5;
                have_above <= 1'b0;
                have_below <= 1'b0;
                if (search) begin
                    mim  <= 2'd2;
                    step <= MIM_HIGH;
                end else begin
                    mim  <= retry_mim;
                    step <= MID;
                end
            end else if (step == AIM) begin
                toward_fast <= centre < centre_ceiling;
                mid         <= (centre < centre_ceiling) ? 6'd0 : 6'd63;
                step        <= REACH;
            end else if (step != IDLE) begin
                case (phase)
                    GUARD:
                        if (timer == '0) begin
                            first <= count;
                            timer <= window - 13'd1;
                            phase <= COUNT;
                        end else begin
                            timer <= timer - 13'd1;
                        end

                    COUNT:
                        if (timer == '0) begin
                            edges <= count - first;
                            phase <= SCALE;
                        end else begin
                            timer <= timer - 13'd1;
                        end

                    // one product or comparison a cycle, so that no decision waits on a multiplier
                    SCALE: begin
                        rate      <= 20'(edges * ratio[19:16]);
                        addend    <= {8'd0, 20'(edges * ratio[19:16])};
                        gap_bits  <= gap;
                        weighted  <= '0;
                        weigh_bit <= '0;
                        if (step == MIM_HIGH || step == MIM_LOW)
                            phase <= WEIGH;
                        else
                            phase <= SUM;
                    end

                    WEIGH: begin
                        if (gap_bits[0])
                            weighted <= weighted + addend;
                        addend    <= addend << 1;
                        gap_bits  <= gap_bits >> 1;
                        weigh_bit <= weigh_bit + 4'd1;
                        if (weigh_bit == 4'd7)
                            phase <= SUM;
                    end

                    SUM: begin
                        midpoint_sum <= {1'b0, rate, 9'd0} + {2'd0, weighted};
                        pair_sum     <= {1'b0, step == NEAREST ? rate_above : rate} + {1'b0, rate_below};
                        phase        <= JUDGE;
                    end

                    JUDGE: begin
                        faster_long    <= rate >= {4'd0, long_ceiling};
                        faster_short   <= rate >= {4'd0, short_ceiling};
                        below_midpoint <= midpoint_sum > midpoint_floor;
                        nearer         <= pair_sum > pair_floor;
                        phase          <= DECIDE;
                    end

                    default: begin
                        phase <= GUARD;
                        timer <= 13'(GUARD_CYCLES - 1);

                        case (step)
                            MIM_HIGH: begin
                                rate_high <= rate;
                                mim       <= below_midpoint ? 2'd3 : 2'd1;
                                step      <= MIM_LOW;
                            end

                            MIM_LOW: begin
                                if (below_midpoint) begin
                                    centre <= {1'b0, rate, 8'd0};
                                end else begin
                                    mim <= mim - 2'd1;
                                    // band 0 is never counted, so its centre comes from band 1 and their ratio
                                    if (mim == 2'd3)
                                        centre <= {1'b0, rate_high, 8'd0};
                                    else
                                        centre <= {1'b0, rate, 8'd0} + {1'b0, weighted};
                                end
                                step <= AIM;
                            end

                            REACH: begin
                                if (toward_fast && !faster_short && mim != 2'd0)
                                    mim <= mim - 2'd1;
                                else if (!toward_fast && faster_short && mim != 2'd3)
                                    mim <= mim + 2'd1;
                                mid  <= 6'd32;
                                step <= MID;
                            end

                            MID: begin
                                if (faster_long) begin
                                    sar        <= mid;
                                    rate_above <= rate;
                                    have_above <= 1'b1;
                                end else begin
                                    rate_below <= rate;
                                    have_below <= 1'b1;
                                end
                                if (bit_index == '0) begin
                                    step  <= NEAREST;
                                    phase <= SUM;
                                end else begin
                                    bit_index <= bit_index - 3'd1;
                                    mid       <= (faster_long ? mid : sar) | (6'd1 << (bit_index - 3'd1));
                                end
                            end

                            NEAREST: begin
                                if (!have_above) begin
                                    // every trial was slow, so code 0 is counted before it is chosen over code 1
                                    mid  <= 6'd0;
                                    step <= CHECK;
                                end else begin
                                    mid  <= (have_below && nearer) ? sar + 6'd1 : sar;
                                    step <= IDLE;
                                    done <= 1'b1;
                                end
                            end

                            CHECK: begin
                                mid  <= (faster_long && nearer) ? 6'd1 : 6'd0;
                                step <= IDLE;
                                done <= 1'b1;
                            end

                            default: step <= IDLE;
                        endcase
                    end
                endcase
            end
        end
    end

endmodule
