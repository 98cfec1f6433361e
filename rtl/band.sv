module band #(
    parameter int GUARD_CYCLES = 4
) (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        search,
    input  logic        retry,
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

    step_t       step;
    logic        counting;
    logic [12:0] timer;
    logic [15:0] first;
    logic [15:0] centre_count;
    logic [24:0] centre;
    logic        toward_fast;
    logic [5:0]  sar;
    logic [2:0]  bit_index;
    logic [15:0] count_above;
    logic [15:0] count_below;
    logic        have_above;
    logic        have_below;

    logic [3:0]  n_int;
    logic [3:0]  short_log2;
    logic [12:0] window;
    logic [15:0] edges;
    logic [47:0] rate;
    logic [47:0] target_long;
    logic [47:0] target_short;
    logic [7:0]  gap;
    logic        faster_long;
    logic        faster_short;
    logic        below_midpoint;
    logic        above_centre;
    logic [47:0] error_above;
    logic [47:0] error_below;
    logic [47:0] error_here;

    assign n_int      = ratio[19:16];
    assign short_log2 = window_log2 - 4'd3;
    assign window     = (step == MID || step == CHECK) ? 13'd1 << window_log2 : 13'd1 << short_log2;
    assign edges      = count - first;

    // counts are taken with the divider at n_int, so edges * n_int / window is the ring over the reference,
    // compared here against the ratio with 16 fraction bits
    assign rate         = 48'(edges) * 48'(n_int) << 16;
    assign target_long  = 48'(ratio) << window_log2;
    assign target_short = 48'(ratio) << short_log2;
    assign faster_long  = rate >= target_long;
    assign faster_short = rate >= target_short;

    // gaps holds each ratio of neighbouring band centres as 1 + gap / 256, and the midpoint between
    // band m - 1 and band m then lies at 1 + gap / 512 times the centre of band m
    assign gap = (mim == 2'd1) ? gaps[7:0] : (mim == 2'd2) ? gaps[15:8] : gaps[23:16];

    assign below_midpoint = (target_short << 9) < 48'(edges) * 48'(n_int) * (48'd512 + 48'(gap)) << 16;
    assign above_centre   = (target_short << 8) > 48'(centre) * 48'(n_int) << 16;

    assign error_above = (48'(count_above) * 48'(n_int) << 16) - target_long;
    assign error_below = target_long - (48'(count_below) * 48'(n_int) << 16);
    assign error_here  = rate - target_long;

    // the faster neighbour when the mid code sits in the faster half of its band
    always_comb begin
        if (mid < 6'd32)
            neighbour = (mim == 2'd0) ? 2'd1 : mim - 2'd1;
        else
            neighbour = (mim == 2'd3) ? 2'd2 : mim + 2'd1;
    end

    assign busy = step != IDLE;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            step         <= IDLE;
            counting     <= 1'b0;
            timer        <= '0;
            first        <= '0;
            centre_count <= '0;
            centre       <= '0;
            toward_fast  <= 1'b0;
            sar          <= '0;
            bit_index    <= '0;
            count_above  <= '0;
            count_below  <= '0;
            have_above   <= 1'b0;
            have_below   <= 1'b0;
            mim          <= 2'd0;
            mid          <= 6'd32;
            done         <= 1'b0;
        end else begin
            done <= 1'b0;

            if (search || retry) begin
                counting   <= 1'b0;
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
                toward_fast <= above_centre;
                mid         <= above_centre ? 6'd0 : 6'd63;
                step        <= REACH;
            end else if (step == NEAREST) begin
                if (!have_above) begin
                    // every trial was slow, so code 0 is counted before it is chosen over code 1
                    mid  <= 6'd0;
                    step <= CHECK;
                end else begin
                    if (have_below && error_below < error_above)
                        mid <= sar + 6'd1;
                    else
                        mid <= sar;
                    step <= IDLE;
                    done <= 1'b1;
                end
            end else if (step != IDLE) begin
                if (!counting) begin
                    if (timer == '0) begin
                        first    <= count;
                        counting <= 1'b1;
                        timer    <= window - 13'd1;
                    end else begin
                        timer <= timer - 13'd1;
                    end
                end else if (timer != '0) begin
                    timer <= timer - 13'd1;
                end else begin
                    counting <= 1'b0;
                    timer    <= 13'(GUARD_CYCLES - 1);

                    case (step)
                        MIM_HIGH: begin
                            centre_count <= edges;
                            mim          <= below_midpoint ? 2'd3 : 2'd1;
                            step         <= MIM_LOW;
                        end

                        MIM_LOW: begin
                            if (below_midpoint) begin
                                centre <= {edges, 8'd0};
                            end else begin
                                mim <= mim - 2'd1;
                                // band 0 is never counted, so its centre comes from band 1 and their ratio
                                if (mim == 2'd3)
                                    centre <= {centre_count, 8'd0};
                                else
                                    centre <= 25'(edges * (17'd256 + 17'(gaps[7:0])));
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
                                sar         <= mid;
                                count_above <= edges;
                                have_above  <= 1'b1;
                            end else begin
                                count_below <= edges;
                                have_below  <= 1'b1;
                            end
                            if (bit_index == '0) begin
                                step <= NEAREST;
                            end else begin
                                bit_index <= bit_index - 3'd1;
                                mid       <= (faster_long ? mid : sar) | (6'd1 << (bit_index - 3'd1));
                            end
                        end

                        CHECK: begin
                            mid  <= (faster_long && error_below < error_here) ? 6'd1 : 6'd0;
                            step <= IDLE;
                            done <= 1'b1;
                        end

                        default: step <= IDLE;
                    endcase
                end
            end
        end
    end

endmodule
