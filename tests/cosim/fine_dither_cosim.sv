`timescale 1ps / 1ps

module fine_dither_cosim (
    input  logic       clk,
    input  logic       start,
    output logic [7:0] fine,
    output logic [2:0] dith
);

    logic [15:0] word = 16'h8000;

    // fine word from the vvp command line, for example +fine_word=32770
    initial begin
        int value;
        if ($value$plusargs("fine_word=%d", value))
            word = value[15:0];
        $display("fine_dither_cosim word %0d code %0d fraction %0d", word, word[15:8], word[7:0]);

        // with no reset here, the lines start at their held values rather than unknown until the first falling edge
        core.held = word;
        core.fine = core.array(word[15:8]);
        core.dith = 3'b001;
    end

    fine_dither core (
        .clk     (clk),
        .reset_n (1'b1),
        .start   (start),
        .word    (word),
        .fine    (fine),
        .dith    (dith)
    );

endmodule
