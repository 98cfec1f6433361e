module regs #(
    parameter logic [7:0] GAP_01 = 8'd80,
    parameter logic [7:0] GAP_12 = 8'd67,
    parameter logic [7:0] GAP_23 = 8'd51
) (
    input  logic        clk,
    input  logic        reset_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    output logic        enable,
    output logic        restart,
    output logic [19:0] ratio,
    output logic        fractional,
    output logic        freeze,
    output logic [15:0] park,
    output logic [23:0] gaps,
    output logic [3:0]  window_log2,
    output logic [3:0]  interval_log2,

    input  logic        locked,
    input  logic        lost,
    input  logic        cal_fail,
    input  logic        busy,
    input  logic        hi,
    input  logic        lo,
    input  logic        at_limit,
    input  logic        retried,
    input  logic [1:0]  mim,
    input  logic [5:0]  mid,
    input  logic [7:0]  wide_count,
    input  logic [3:0]  state,
    input  logic [15:0] word
);

    localparam logic [7:0] CTRL   = 8'h00;
    localparam logic [7:0] RATIO  = 8'h04;
    localparam logic [7:0] MODE   = 8'h08;
    localparam logic [7:0] FINE   = 8'h0c;
    localparam logic [7:0] CAL    = 8'h10;
    localparam logic [7:0] STATUS = 8'h14;

    localparam logic [19:0] RATIO_LOW  = 20'h90000;
    localparam logic [19:0] RATIO_HIGH = 20'hc0000;

    logic access;
    logic mapped;
    logic ratio_legal;
    logic cal_legal;
    logic refused;
    logic write;
    logic loss_sticky;
    logic limit_sticky;

    assign access = psel && penable;
    assign mapped = paddr == CTRL || paddr == RATIO || paddr == MODE || paddr == FINE || paddr == CAL
                 || paddr == STATUS;

    assign ratio_legal = pwdata[31:20] == '0 && pwdata[19:0] >= RATIO_LOW && pwdata[19:0] <= RATIO_HIGH;
    assign cal_legal   = pwdata[27:24] >= 4'd6 && pwdata[27:24] <= 4'd12 && pwdata[31:28] <= 4'd11;

    assign refused = !mapped || (pwrite && paddr == RATIO && !ratio_legal) || (pwrite && paddr == CAL && !cal_legal);
    assign write   = access && pwrite && !refused;

    assign pready  = 1'b1;
    assign pslverr = access && refused;

    always_comb begin
        prdata = '0;
        if (access && !pwrite) begin
            case (paddr)
                CTRL:   prdata = {31'd0, enable};
                RATIO:  prdata = {12'd0, ratio};
                MODE:   prdata = {30'd0, freeze, fractional};
                FINE:   prdata = {word, park};
                CAL:    prdata = {interval_log2, window_log2, gaps};
                STATUS: prdata = {state, wide_count, mid, mim, retried, limit_sticky, lo, hi, busy, cal_fail,
                                  loss_sticky, locked};
                default: prdata = '0;
            endcase
        end
    end

    logic settings_clk;

    // the settings change only on a write, so their clock runs only for one
    clock_gate gate (
        .clk    (clk),
        .enable (write),
        .gated  (settings_clk)
    );

    always_ff @(posedge settings_clk or negedge reset_n) begin
        if (!reset_n) begin
            enable        <= 1'b0;
            ratio         <= 20'ha0000;
            fractional    <= 1'b1;
            freeze        <= 1'b0;
            park          <= 16'h8000;
            gaps          <= {GAP_23, GAP_12, GAP_01};
            window_log2   <= 4'd9;
            interval_log2 <= 4'd2;
        end else if (write) begin
            case (paddr)
                CTRL:
                    enable <= pwdata[0];
                RATIO:
                    ratio <= pwdata[19:0];
                MODE: begin
                    fractional <= pwdata[0];
                    freeze     <= pwdata[1];
                end
                FINE:
                    park <= pwdata[15:0];
                CAL: begin
                    gaps          <= pwdata[23:0];
                    window_log2   <= pwdata[27:24];
                    interval_log2 <= pwdata[31:28];
                end
                default: ;
            endcase
        end
    end

    // the restart pulse and the sticky flags run on the reference itself
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            restart      <= 1'b0;
            loss_sticky  <= 1'b0;
            limit_sticky <= 1'b0;
        end else begin
            restart <= 1'b0;

            if (lost)
                loss_sticky <= 1'b1;
            if (at_limit)
                limit_sticky <= 1'b1;

            if (write) begin
                case (paddr)
                    CTRL:
                        restart <= pwdata[1];
                    RATIO:
                        restart <= pwdata[19:0] != ratio;
                    MODE:
                        restart <= pwdata[0] != fractional;
                    STATUS: begin
                        // sticky flags clear on a one
                        if (pwdata[1] && !lost)
                            loss_sticky <= 1'b0;
                        if (pwdata[6] && !at_limit)
                            limit_sticky <= 1'b0;
                    end
                    default: ;
                endcase
            end
        end
    end

endmodule
