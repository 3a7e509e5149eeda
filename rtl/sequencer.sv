// dryreset row sequencer

`timescale 1ns / 1ps

module sequencer #(
    parameter int SETTLE_CYCLES    = 90,
    parameter int BIAS_CYCLES      = 80,
    parameter int DISCHARGE_CYCLES = 2,
    parameter int AZ_OPEN          = 136,
    parameter int AZH_OPEN         = 148,
    parameter int READY            = 150
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    output logic pd,
    output logic settle,
    output logic discharge,
    output logic az,
    output logic azh,
    output logic latch_en,
    output logic ready
);

    // az and azh close as the discharge starts, so that the preamp holds the
    // gates through the discharge's step on the column. Closed only after it,
    // they pulled back a gate that the step had carried down, and that kicked
    // the column above its level through Ccol.
    localparam int AZ_CLOSE = BIAS_CYCLES;
    localparam int DISCHARGE_END = BIAS_CYCLES + DISCHARGE_CYCLES;
    localparam int WIDTH = $clog2(READY + 1);

    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] step;
    logic latch_arm;

    // Check that settle falls before az opens
    if (SETTLE_CYCLES < 1 || SETTLE_CYCLES >= AZ_OPEN) begin : settle_range
        $error("SETTLE_CYCLES must lie between 1 and AZ_OPEN - 1");
    end

    // Count cycles of the row, holding at ready
    always_comb begin
        if (pd)
            step = '0;
        else if (count == WIDTH'(READY))
            step = count;
        else
            step = count + 1'b1;
    end

    // Decode the phases from the next count
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd        <= 1'b1;
            count     <= '0;
            settle    <= 1'b0;
            discharge <= 1'b0;
            az        <= 1'b0;
            azh       <= 1'b0;
            latch_arm <= 1'b0;
            ready     <= 1'b0;
        end else if (!enable) begin
            pd        <= 1'b1;
            count     <= '0;
            settle    <= 1'b0;
            discharge <= 1'b0;
            az        <= 1'b0;
            azh       <= 1'b0;
            latch_arm <= 1'b0;
            ready     <= 1'b0;
        end else begin
            pd        <= 1'b0;
            count     <= step;
            settle    <= step < WIDTH'(SETTLE_CYCLES);
            discharge <= step >= WIDTH'(BIAS_CYCLES) && step < WIDTH'(DISCHARGE_END);
            az        <= step >= WIDTH'(AZ_CLOSE) && step < WIDTH'(AZ_OPEN);
            azh       <= step >= WIDTH'(AZ_CLOSE) && step < WIDTH'(AZH_OPEN);
            latch_arm <= step >= WIDTH'(AZ_OPEN);
            ready     <= step >= WIDTH'(READY);
        end
    end

    // Move latch_en on the falling edge so that the nand2 latch clock never glitches
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            latch_en <= 1'b0;
        else
            latch_en <= latch_arm;
    end

endmodule
