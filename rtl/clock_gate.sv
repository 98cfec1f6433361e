module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 latch (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated)
    );
`else
    // simulation model of the kit's gate: the enable is latched while the clock is low
    logic open;

    always_latch
        if (!clk)
            open <= enable;

    assign gated = clk & open;
`endif

endmodule
