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

    // state dump, one line a falling reference edge, for a later run to start from
    initial begin
        if ($test$plusargs("dump_state")) begin
            forever begin
                @(negedge clk);
                #1 $display("state %0d divider %0d %0d %0d %0d %0d %0d fine %0d %0d %0d %0d %0d %0d", $time,
                            divider.core.modulator.stage1, divider.core.modulator.stage2,
                            divider.core.modulator.carry2_last, divider.core.modulator.mash,
                            divider.core.modulator.lfsr, divider.core.modulated,
                            array.core.modulator.stage1, array.core.modulator.stage2,
                            array.core.modulator.carry2_last, array.core.modulator.mash,
                            array.core.modulator.lfsr, array.core.dith);
            end
        end
    end

    // state load, deposited just after start so that the next falling edge continues that run's sequence
    int divider_stage1, divider_stage2, divider_carry, divider_mash, divider_lfsr, divider_modulated;
    int fine_stage1, fine_stage2, fine_carry, fine_mash, fine_lfsr, fine_cells;
    bit loaded;

    initial begin
        loaded = 1'b1;
        if (!$value$plusargs("divider_stage1=%d", divider_stage1)) loaded = 1'b0;
        if (!$value$plusargs("divider_stage2=%d", divider_stage2)) loaded = 1'b0;
        if (!$value$plusargs("divider_carry=%d", divider_carry)) loaded = 1'b0;
        if (!$value$plusargs("divider_mash=%d", divider_mash)) loaded = 1'b0;
        if (!$value$plusargs("divider_lfsr=%d", divider_lfsr)) loaded = 1'b0;
        if (!$value$plusargs("divider_modulated=%d", divider_modulated)) loaded = 1'b0;
        if (!$value$plusargs("fine_stage1=%d", fine_stage1)) loaded = 1'b0;
        if (!$value$plusargs("fine_stage2=%d", fine_stage2)) loaded = 1'b0;
        if (!$value$plusargs("fine_carry=%d", fine_carry)) loaded = 1'b0;
        if (!$value$plusargs("fine_mash=%d", fine_mash)) loaded = 1'b0;
        if (!$value$plusargs("fine_lfsr=%d", fine_lfsr)) loaded = 1'b0;
        if (!$value$plusargs("fine_cells=%d", fine_cells)) loaded = 1'b0;
        if (loaded) begin
            @(posedge start);
            #1;
            divider.core.modulator.stage1 = divider_stage1;
            divider.core.modulator.stage2 = divider_stage2;
            divider.core.modulator.carry2_last = divider_carry;
            divider.core.modulator.mash = divider_mash;
            divider.core.modulator.lfsr = divider_lfsr;
            divider.core.modulated = divider_modulated;
            array.core.modulator.stage1 = fine_stage1;
            array.core.modulator.stage2 = fine_stage2;
            array.core.modulator.carry2_last = fine_carry;
            array.core.modulator.mash = fine_mash;
            array.core.modulator.lfsr = fine_lfsr;
            array.core.dith = fine_cells;
            $display("state loaded at %0d", $time);
        end
    end

endmodule
