module lockdet #(
    parameter int LOCK_CYCLES = 512,
    parameter int WINDOW      = 16,
    parameter int LOSS_COUNT  = 4
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       enable,
    input  logic       clear,
    input  logic       wide,
    output logic       locked,
    output logic       loss,
    output logic       lost,
    output logic [7:0] wide_count
);

    logic [WINDOW-1:0] history;
    logic [WINDOW-1:0] next_history;
    logic [9:0]        clean;
    logic              too_many;

    assign next_history = {history[WINDOW-2:0], wide};

    always_comb begin
        int ones;
        ones = 0;
        for (int i = 0; i < WINDOW; i++)
            ones += int'(next_history[i]);
        too_many = ones >= LOSS_COUNT;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            history    <= '0;
            clean      <= '0;
            locked     <= 1'b0;
            loss       <= 1'b0;
            lost       <= 1'b0;
            wide_count <= '0;
        end else if (!enable) begin
            history <= '0;
            clean   <= '0;
            locked  <= 1'b0;
            loss    <= 1'b0;
            lost    <= 1'b0;
            if (clear)
                wide_count <= '0;
        end else begin
            history <= next_history;
            loss    <= too_many;
            lost    <= locked && too_many;

            if (wide)
                clean <= '0;
            else if (clean != 10'(LOCK_CYCLES))
                clean <= clean + 1'b1;

            if (too_many)
                locked <= 1'b0;
            else if (!wide && clean == 10'(LOCK_CYCLES - 1))
                locked <= 1'b1;

            if (wide && wide_count != 8'hff)
                wide_count <= wide_count + 1'b1;
        end
    end

endmodule
