module fine_dither #(
    parameter logic [15:0] WORD_RESET = 16'h8000
) (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        start,
    input  logic [15:0] word,
    output logic [7:0]  fine,
    output logic [2:0]  dith
);

    logic [15:0]       held;
    logic signed [2:0] mash;

    function automatic logic [7:0] array(input logic [7:0] code);
        return (code == 8'd0) ? 8'd0 : code - 8'd1;
    endfunction

    // The word is copied on the falling edge, so the modulator's adders get a whole period. The array code is
    // registered beside the copy, so all eight lines cross a carry on one clock edge.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            held <= WORD_RESET;
            fine <= array(WORD_RESET[15:8]);
        end else begin
            held <= word;
            fine <= array(word[15:8]);
        end
    end

    // falling reference edge keeps the dither cells switching away from the pump
    mash11 #(.WIDTH(8)) modulator (
        .clk      (~clk),
        .reset    (~start),
        .fraction (held[7:0]),
        .mash     (mash)
    );

    // mash + 1 cells as a thermometer, and one cell while held, so the ring shows its plain code
    always_ff @(negedge clk or negedge start) begin
        if (!start) begin
            dith <= 3'b001;
        end else begin
            case (mash)
                -3'sd1:  dith <= 3'b000;
                3'sd0:   dith <= 3'b001;
                3'sd1:   dith <= 3'b011;
                3'sd2:   dith <= 3'b111;
                default: dith <= 3'b001;
            endcase
        end
    end

endmodule
