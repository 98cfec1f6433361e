module divider_modulus #(
    parameter logic [3:0] N_INT_RESET = 4'd10
) (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        start,
    input  logic [3:0]  n_int,
    input  logic [15:0] fraction,
    output logic [2:0]  p
);

    logic signed [2:0] mash;
    logic signed [5:0] modulus;
    logic [2:0]        modulated;

    // falling reference edge, half a period away from the phase comparison
    mash11 #(.WIDTH(16)) modulator (
        .clk      (~clk),
        .reset    (~start),
        .fraction (fraction),
        .mash     (mash)
    );

    assign modulus = $signed({2'b00, n_int}) + $signed({{3{mash[2]}}, mash});

    // held, the divider counts by n_int; the divider takes 8 to 15 only
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n)
            modulated <= 3'(N_INT_RESET - 4'd8);
        else if (!start)
            modulated <= 3'(n_int - 4'd8);
        else if (modulus < 6'sd8)
            modulated <= 3'd0;
        else if (modulus > 6'sd15)
            modulated <= 3'd7;
        else
            modulated <= modulus[2:0];
    end

    assign p = modulated;

endmodule
