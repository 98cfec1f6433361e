`timescale 1ps / 1ps

// libvvp runs one simulation a process, so a deck that needs both uses takes them through this one top
module modulators_cosim (
    input  logic       clk,
    input  logic       start,
    output logic [2:0] p,
    output logic [7:0] fine,
    output logic [2:0] dith
);

    divider_modulus_cosim divider (
        .clk   (clk),
        .start (start),
        .p     (p)
    );

    fine_dither_cosim array (
        .clk   (clk),
        .start (start),
        .fine  (fine),
        .dith  (dith)
    );

endmodule
