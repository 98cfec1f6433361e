`timescale 1ps / 1ps

module divider_modulus_cosim (
    input  logic       clk,
    input  logic       start,
    output logic [2:0] p
);

    logic [3:0]  n_int = 4'd10;
    logic [15:0] fraction = 16'd0;

    // channel from the vvp command line, for example +n_int=10 +fraction=512
    initial begin
        int value;
        if ($value$plusargs("n_int=%d", value))
            n_int = value[3:0];
        if ($value$plusargs("fraction=%d", value))
            fraction = value[15:0];
        $display("divider_modulus_cosim n_int %0d fraction %0d", n_int, fraction);

        // with no reset here, p starts at its held value rather than unknown until the first falling edge
        core.modulated = 3'(n_int - 4'd8);
    end

    divider_modulus core (
        .clk      (clk),
        .reset_n  (1'b1),
        .start    (start),
        .n_int    (n_int),
        .fraction (fraction),
        .p        (p)
    );

endmodule
