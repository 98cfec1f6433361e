module seq #(
    parameter int GATE_CYCLES    = 4,
    parameter int WAIT_CYCLES    = 500,
    parameter int SETTLE_CYCLES  = 400,
    parameter int ACQUIRE_CYCLES = 576,
    parameter int REOPEN_CYCLES  = 16
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       enable,
    input  logic       restart,
    input  logic       band_done,
    input  logic [1:0] neighbour,
    input  logic       locked,
    input  logic       loss,

    output logic       en,
    output logic       hold,
    output logic       rst_pfd,
    output logic       rst_div,
    output logic       start,
    output logic       oen,
    output logic       search,
    output logic       retry,
    output logic       abort,
    output logic [1:0] retry_mim,
    output logic       load,
    output logic       detect,
    output logic       tracking,
    output logic       busy,
    output logic       cal_fail,
    output logic       retried,
    output logic [3:0] state_code
);

    typedef enum logic [3:0] {IDLE, GATE, WAIT, SEARCH, CLOSE, SETTLE, DETECT, REOPEN, LOCKED, FAILED} state_t;

    state_t      state;
    logic [11:0] timer;

    assign state_code = state;
    assign busy = state != IDLE && state != LOCKED && state != FAILED;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state     <= IDLE;
            timer     <= '0;
            en        <= 1'b0;
            hold      <= 1'b1;
            rst_pfd   <= 1'b1;
            rst_div   <= 1'b1;
            start     <= 1'b0;
            oen       <= 1'b0;
            search    <= 1'b0;
            retry     <= 1'b0;
            abort     <= 1'b0;
            retry_mim <= '0;
            load      <= 1'b0;
            detect    <= 1'b0;
            tracking  <= 1'b0;
            cal_fail  <= 1'b0;
            retried   <= 1'b0;
        end else begin
            search <= 1'b0;
            retry  <= 1'b0;
            abort  <= 1'b0;
            load   <= 1'b0;

            // a disable or restart stops a running search, so its done can't close the next sequence's loop
            if (!enable) begin
                abort    <= state != IDLE;
                state    <= IDLE;
                en       <= 1'b0;
                hold     <= 1'b1;
                rst_pfd  <= 1'b1;
                rst_div  <= 1'b1;
                start    <= 1'b0;
                oen      <= 1'b0;
                detect   <= 1'b0;
                tracking <= 1'b0;
            end else if (restart || state == IDLE) begin
                // the gate closes first, and the codes move only once it is shut
                state    <= GATE;
                timer    <= 12'(GATE_CYCLES - 1);
                oen      <= 1'b0;
                detect   <= 1'b0;
                tracking <= 1'b0;
                cal_fail <= 1'b0;
                retried  <= 1'b0;
                abort    <= restart;
            end else begin
                case (state)
                    GATE:
                        if (timer == '0) begin
                            en      <= 1'b1;
                            hold    <= 1'b1;
                            rst_pfd <= 1'b1;
                            rst_div <= 1'b0;
                            start   <= 1'b0;
                            load    <= 1'b1;
                            timer   <= 12'(WAIT_CYCLES - 1);
                            state   <= WAIT;
                        end else begin
                            timer <= timer - 1'b1;
                        end

                    WAIT:
                        if (timer == '0) begin
                            search <= 1'b1;
                            state  <= SEARCH;
                        end else begin
                            timer <= timer - 1'b1;
                        end

                    SEARCH:
                        if (band_done) begin
                            rst_div <= 1'b1;
                            state   <= CLOSE;
                        end

                    // the divider restarts from its reset state on the edge that closes the loop
                    CLOSE: begin
                        rst_div <= 1'b0;
                        rst_pfd <= 1'b0;
                        hold    <= 1'b0;
                        start   <= 1'b1;
                        timer   <= 12'(SETTLE_CYCLES - 1);
                        state   <= SETTLE;
                    end

                    SETTLE:
                        if (timer == '0) begin
                            detect <= 1'b1;
                            timer  <= 12'(ACQUIRE_CYCLES - 1);
                            state  <= DETECT;
                        end else begin
                            timer <= timer - 1'b1;
                        end

                    DETECT:
                        if (locked) begin
                            oen      <= 1'b1;
                            tracking <= 1'b1;
                            state    <= LOCKED;
                        end else if (loss || timer == '0) begin
                            detect  <= 1'b0;
                            hold    <= 1'b1;
                            rst_pfd <= 1'b1;
                            start   <= 1'b0;
                            if (!retried) begin
                                retried   <= 1'b1;
                                retry_mim <= neighbour;
                                timer     <= 12'(REOPEN_CYCLES - 1);
                                state     <= REOPEN;
                            end else begin
                                cal_fail <= 1'b1;
                                state    <= FAILED;
                            end
                        end else begin
                            timer <= timer - 1'b1;
                        end

                    // vctrl returns to vmid before the retry's first count
                    REOPEN:
                        if (timer == '0) begin
                            retry <= 1'b1;
                            state <= SEARCH;
                        end else begin
                            timer <= timer - 1'b1;
                        end

                    default: ;
                endcase
            end
        end
    end

endmodule
