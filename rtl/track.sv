module track (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        load,
    input  logic [15:0] park,
    input  logic        enable,
    input  logic        freeze,
    input  logic [3:0]  interval_log2,
    input  logic        hi,
    input  logic        lo,
    output logic [15:0] word,
    output logic        at_limit
);

    // code [15:8] held within 1 to 253
    localparam logic [15:0] LOWEST  = 16'h0100;
    localparam logic [15:0] HIGHEST = 16'hfdff;

    logic [3:0]  hi_history;
    logic [3:0]  lo_history;
    logic [11:0] ticks;
    logic        active;
    logic        step_down;
    logic        step_up;
    logic [15:0] parked;

    function automatic logic majority(input logic [3:0] samples);
        return (int'(samples[0]) + int'(samples[1]) + int'(samples[2]) + int'(samples[3])) >= 3;
    endfunction

    assign active = enable && !freeze;

    // hi asks for a faster ring, so the word (capacitance) goes down
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            step_down <= 1'b0;
            step_up   <= 1'b0;
        end else begin
            step_down <= majority({hi_history[2:0], hi}) && !majority({lo_history[2:0], lo});
            step_up   <= majority({lo_history[2:0], lo}) && !majority({hi_history[2:0], hi});
        end
    end

    assign parked = (park < LOWEST) ? LOWEST : (park > HIGHEST) ? HIGHEST : park;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            hi_history <= '0;
            lo_history <= '0;
            ticks      <= '0;
            word       <= 16'h8000;
            at_limit   <= 1'b0;
        end else begin
            hi_history <= {hi_history[2:0], hi};
            lo_history <= {lo_history[2:0], lo};
            at_limit   <= 1'b0;

            if (load) begin
                word  <= parked;
                ticks <= '0;
            end else if (!active) begin
                ticks <= '0;
            end else if (ticks < (12'd1 << interval_log2) - 12'd1) begin
                // a less-than, so that a shorter interval written mid-count acts at once, not after a wrap
                ticks <= ticks + 1'b1;
            end else begin
                ticks <= '0;
                if (step_down) begin
                    if (word == LOWEST)
                        at_limit <= 1'b1;
                    else
                        word <= word - 1'b1;
                end else if (step_up) begin
                    if (word == HIGHEST)
                        at_limit <= 1'b1;
                    else
                        word <= word + 1'b1;
                end
            end
        end
    end

endmodule
