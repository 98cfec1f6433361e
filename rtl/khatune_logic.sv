module khatune_logic #(
    parameter int WAIT_CYCLES    = 500,
    parameter int SETTLE_CYCLES  = 400,
    parameter int LOCK_CYCLES    = 512
) (
    input  logic        ref_clk,
    input  logic        presetn,
    input  logic        div,
    input  logic        wide,
    input  logic        hi,
    input  logic        lo,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    output logic [1:0]  mim,
    output logic [5:0]  mid,
    output logic [7:0]  fine,
    output logic [2:0]  dith,
    output logic [2:0]  p,
    output logic        rst_div,
    output logic        rst_pfd,
    output logic        hold,
    output logic        en,
    output logic        oen
);

    logic        enable;
    logic        restart;
    logic [19:0] ratio;
    logic        fractional;
    logic        freeze;
    logic [15:0] park;
    logic [23:0] gaps;
    logic [3:0]  window_log2;
    logic [3:0]  interval_log2;

    logic        wide_sync;
    logic        hi_sync;
    logic        lo_sync;
    logic [15:0] gray;
    logic [15:0] gray_sync;
    logic [15:0] count;

    logic        search;
    logic        retry;
    logic        abort;
    logic [1:0]  retry_mim;
    logic [1:0]  neighbour;
    logic        band_busy;
    logic        band_done;
    logic        load;
    logic        detect;
    logic        tracking;
    logic        start;
    logic        busy;
    logic        cal_fail;
    logic        retried;
    logic [3:0]  state;

    logic        locked;
    logic        loss;
    logic        lost;
    logic [7:0]  wide_count;
    logic [15:0] word;
    logic        at_limit;

    logic [19:0] channel;

    regs registers (
        .clk           (ref_clk),
        .reset_n       (presetn),
        .psel          (psel),
        .penable       (penable),
        .pwrite        (pwrite),
        .paddr         (paddr),
        .pwdata        (pwdata),
        .prdata        (prdata),
        .pready        (pready),
        .pslverr       (pslverr),
        .enable        (enable),
        .restart       (restart),
        .ratio         (ratio),
        .fractional    (fractional),
        .freeze        (freeze),
        .park          (park),
        .gaps          (gaps),
        .window_log2   (window_log2),
        .interval_log2 (interval_log2),
        .locked        (locked),
        .lost          (lost),
        .cal_fail      (cal_fail),
        .busy          (busy),
        .hi            (hi_sync),
        .lo            (lo_sync),
        .at_limit      (at_limit),
        .retried       (retried),
        .mim           (mim),
        .mid           (mid),
        .wide_count    (wide_count),
        .state         (state),
        .word          (word)
    );

    // the channel in use is taken at each restart, so a register write moves nothing before the gate is shut
    always_ff @(posedge ref_clk or negedge presetn) begin
        if (!presetn)
            channel <= 20'ha0000;
        else if (load)
            channel <= fractional ? ratio : {ratio[19:16], 16'd0};
    end

    // analog flags
    synchroniser #(.WIDTH(3)) flags (
        .clk     (ref_clk),
        .reset_n (presetn),
        .d       ({wide, hi, lo}),
        .q       ({wide_sync, hi_sync, lo_sync})
    );

    // divider edges, counted in the divider domain
    edge_counter #(.WIDTH(16)) counter (
        .div     (div),
        .reset_n (presetn),
        .gray    (gray)
    );

    synchroniser #(.WIDTH(16)) count_sync (
        .clk     (ref_clk),
        .reset_n (presetn),
        .d       (gray),
        .q       (gray_sync)
    );

    function automatic logic [15:0] binary(input logic [15:0] code);
        logic [15:0] value;
        value[15] = code[15];
        for (int i = 14; i >= 0; i--)
            value[i] = value[i + 1] ^ code[i];
        return value;
    endfunction

    assign count = binary(gray_sync);

    seq #(
        .WAIT_CYCLES   (WAIT_CYCLES),
        .SETTLE_CYCLES (SETTLE_CYCLES)
    ) sequencer (
        .clk        (ref_clk),
        .reset_n    (presetn),
        .enable     (enable),
        .restart    (restart),
        .band_done  (band_done),
        .neighbour  (neighbour),
        .locked     (locked),
        .loss       (loss),
        .en         (en),
        .hold       (hold),
        .rst_pfd    (rst_pfd),
        .rst_div    (rst_div),
        .start      (start),
        .oen        (oen),
        .search     (search),
        .retry      (retry),
        .abort      (abort),
        .retry_mim  (retry_mim),
        .load       (load),
        .detect     (detect),
        .tracking   (tracking),
        .busy       (busy),
        .cal_fail   (cal_fail),
        .retried    (retried),
        .state_code (state)
    );

    band search_engine (
        .clk         (ref_clk),
        .reset_n     (presetn),
        .search      (search),
        .retry       (retry),
        .abort       (abort),
        .retry_mim   (retry_mim),
        .ratio       (channel),
        .gaps        (gaps),
        .window_log2 (window_log2),
        .count       (count),
        .mim         (mim),
        .mid         (mid),
        .neighbour   (neighbour),
        .busy        (band_busy),
        .done        (band_done)
    );

    lockdet #(.LOCK_CYCLES(LOCK_CYCLES)) detector (
        .clk        (ref_clk),
        .reset_n    (presetn),
        .enable     (detect),
        .clear      (load),
        .wide       (wide_sync),
        .locked     (locked),
        .loss       (loss),
        .lost       (lost),
        .wide_count (wide_count)
    );

    track tracker (
        .clk           (ref_clk),
        .reset_n       (presetn),
        .load          (load),
        .park          (park),
        .enable        (tracking),
        .freeze        (freeze),
        .interval_log2 (interval_log2),
        .hi            (hi_sync),
        .lo            (lo_sync),
        .word          (word),
        .at_limit      (at_limit)
    );

    // the divider's modulator takes the channel on the falling edge, so this copy keeps its adders off a
    // half-period path; the fine word's copy is inside fine_dither
    logic [19:0] channel_falling;

    always_ff @(negedge ref_clk or negedge presetn) begin
        if (!presetn)
            channel_falling <= 20'ha0000;
        else
            channel_falling <= channel;
    end

    divider_modulus #(.N_INT_RESET(4'd10)) modulus (
        .clk      (ref_clk),
        .reset_n  (presetn),
        .start    (start),
        .n_int    (channel_falling[19:16]),
        .fraction (channel_falling[15:0]),
        .p        (p)
    );

    fine_dither #(.WORD_RESET(16'h8000)) dither (
        .clk     (ref_clk),
        .reset_n (presetn),
        .start   (start),
        .word    (word),
        .fine    (fine),
        .dith    (dith)
    );

endmodule
