module fine_dither (
    input  logic        clk,
    input  logic        start,
    input  logic [15:0] word,
    output logic [7:0]  fine,
    output logic [2:0]  dith
);

    logic signed [2:0] mash;
    logic [2:0]        cells;

    // falling reference edge keeps the dither cells switching away from the pump
    mash11 #(.WIDTH(8)) modulator (
        .clk      (~clk),
        .reset    (~start),
        .fraction (word[7:0]),
        .mash     (mash)
    );

    // the binary array moves only with the word, so its carries never see the reference rate
    assign fine = (word[15:8] == 8'd0) ? 8'd0 : word[15:8] - 8'd1;

    // mash + 1 dither cells, as a thermometer
    always_ff @(negedge clk) begin
        case (mash)
            -3'sd1:  cells <= 3'b000;
            3'sd0:   cells <= 3'b001;
            3'sd1:   cells <= 3'b011;
            3'sd2:   cells <= 3'b111;
            default: cells <= 3'b001;
        endcase
    end

    // held, one cell is on, so the ring shows its plain code from time zero
    assign dith = start ? cells : 3'b001;

endmodule
