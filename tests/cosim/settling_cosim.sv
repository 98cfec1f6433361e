`timescale 1ps / 1ps

// the settling run's behavioural divider takes its modulus here, latched at its own output edge
module settling_cosim (
    input  logic       clk,
    input  logic       start,
    input  logic       div,
    output logic [2:0] modulus,
    output logic [7:0] fine,
    output logic [2:0] dith
);

    logic [2:0] p;

    modulators_cosim modulators (
        .clk   (clk),
        .start (start),
        .p     (p),
        .fine  (fine),
        .dith  (dith)
    );

    always @(posedge div) modulus <= p;

    // the first cycles before any divider edge run at the held modulus
    initial #1 modulus = p;

endmodule
