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
    input  logic mode,
    input  logic sample,
    output logic pd,
    output logic settle,
    output logic discharge,
    output logic colhigh,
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
    logic switched;
    logic row_mode;
    logic sample_last;
    logic resample;
    logic restart;

    // Check the order of the phases
    if (SETTLE_CYCLES < 1 || SETTLE_CYCLES >= AZ_OPEN) begin : settle_range
        $error("SETTLE_CYCLES must lie between 1 and AZ_OPEN - 1");
    end
    if (BIAS_CYCLES < 1 || DISCHARGE_CYCLES < 1 || DISCHARGE_END > AZ_OPEN) begin : discharge_range
        $error("BIAS_CYCLES and DISCHARGE_CYCLES must be at least 1 and end by AZ_OPEN");
    end
    if (AZ_OPEN >= AZH_OPEN || AZH_OPEN >= READY) begin : open_order
        $error("AZ_OPEN, AZH_OPEN and READY must come in that order");
    end

    // Take the mode while pd is asserted, including the edge that releases it
    assign row_mode = pd ? mode : switched;

    // Start a second preparation on a rising edge of sample while ready is high
    assign restart = ready && sample && !sample_last;

    // Count cycles of the preparation, holding at ready
    always_comb begin
        if (pd || restart)
            step = '0;
        else if (count == WIDTH'(READY))
            step = count;
        else
            step = count + 1'b1;
    end

    // Follow the mode and sample inputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            switched    <= 1'b0;
            sample_last <= 1'b0;
        end else begin
            switched    <= row_mode;
            sample_last <= sample;
        end
    end

    // Decode the phases from the next count
    // A second preparation keeps settle, az and azh open and latch_en at its
    // level, because the zero stored in the first one must survive it.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd        <= 1'b1;
            count     <= '0;
            resample  <= 1'b0;
            settle    <= 1'b0;
            discharge <= 1'b0;
            colhigh   <= 1'b0;
            az        <= 1'b0;
            azh       <= 1'b0;
            latch_arm <= 1'b0;
            ready     <= 1'b0;
        end else if (!enable) begin
            pd        <= 1'b1;
            count     <= '0;
            resample  <= 1'b0;
            settle    <= 1'b0;
            discharge <= 1'b0;
            colhigh   <= 1'b0;
            az        <= 1'b0;
            azh       <= 1'b0;
            latch_arm <= 1'b0;
            ready     <= 1'b0;
        end else begin
            pd        <= 1'b0;
            count     <= step;
            resample  <= resample || restart;
            discharge <= step >= WIDTH'(BIAS_CYCLES) && step < WIDTH'(DISCHARGE_END);
            colhigh   <= row_mode && step < WIDTH'(BIAS_CYCLES);
            ready     <= step >= WIDTH'(READY);
            if (resample || restart) begin
                settle    <= 1'b0;
                az        <= 1'b0;
                azh       <= 1'b0;
            end else begin
                settle    <= step < WIDTH'(SETTLE_CYCLES);
                az        <= step >= WIDTH'(AZ_CLOSE) && step < WIDTH'(AZ_OPEN);
                azh       <= step >= WIDTH'(AZ_CLOSE) && step < WIDTH'(AZH_OPEN);
                latch_arm <= step >= WIDTH'(AZ_OPEN);
            end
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
