// Sequencer reset test

`timescale 1ns / 1ps

module sequencer_reset_tb #(
    parameter int SETTLE_CYCLES    = 90,
    parameter int BIAS_CYCLES      = 80,
    parameter int DISCHARGE_CYCLES = 2,
    parameter int AZ_OPEN          = 136,
    parameter int AZH_OPEN         = 148,
    parameter int READY            = 150
);

    localparam realtime PERIOD = 10.0;
    localparam int OUTPUTS = 8;
    localparam int ROW = READY + 20;

    logic clk;
    logic rst_n;
    logic enable;
    logic mode;
    logic sample;
    wire pd, settle, discharge, colhigh, az, azh, latch_en, ready;

    string names [OUTPUTS] = '{"ready", "latch_en", "azh", "az", "colhigh", "discharge", "settle", "pd"};
    bit unknown [OUTPUTS];
    integer samples = 0;
    integer unknown_outputs;

    sequencer #(
        .SETTLE_CYCLES(SETTLE_CYCLES), .BIAS_CYCLES(BIAS_CYCLES),
        .DISCHARGE_CYCLES(DISCHARGE_CYCLES), .AZ_OPEN(AZ_OPEN),
        .AZH_OPEN(AZH_OPEN), .READY(READY)
    ) dut (
        .clk(clk), .rst_n(rst_n), .enable(enable), .mode(mode), .sample(sample),
        .pd(pd), .settle(settle), .discharge(discharge), .colhigh(colhigh),
        .az(az), .azh(azh), .latch_en(latch_en), .ready(ready)
    );

    // Drive known inputs from time zero
    initial begin
        clk = 1'b0;
        rst_n = 1'b0;
        enable = 1'b0;
        mode = 1'b1;
        sample = 1'b0;
    end

    always #(PERIOD / 2) clk = ~clk;

    // Mark each output that is ever x or z
    task automatic check_known(input string when);
        logic [OUTPUTS-1:0] value;
        value = {pd, settle, discharge, colhigh, az, azh, latch_en, ready};
        samples++;
        for (int i = 0; i < OUTPUTS; i++) begin
            if (value[i] !== 1'b0 && value[i] !== 1'b1) begin
                if (!unknown[i])
                    $display("FAIL: %s is %b %s", names[i], value[i], when);
                unknown[i] = 1'b1;
            end
        end
    endtask

    // Sample both clock phases for a number of cycles
    task automatic watch(input integer cycles, input string when);
        repeat (cycles) begin
            @(posedge clk);
            #1 check_known(when);
            @(negedge clk);
            #1 check_known(when);
        end
    endtask

    initial begin
        $display("sequencer reset test starting");

        // Hold reset with enable low, then with enable high
        #1 check_known("at the start of reset");
        watch(3, "in reset");
        enable = 1'b1;
        watch(3, "in reset with enable high");

        // Release reset and run a whole switched row with a second preparation
        @(negedge clk);
        rst_n = 1'b1;
        watch(ROW, "after reset in a row");
        sample = 1'b1;
        watch(ROW, "in a second preparation");

        // Assert reset between clock edges while a second preparation holds colhigh
        sample = 1'b0;
        watch(1, "before a further preparation");
        sample = 1'b1;
        watch(BIAS_CYCLES / 2, "in a further preparation");
        #2 rst_n = 1'b0;
        #1 check_known("just after reset mid-row");
        watch(3, "in reset mid-row");
        @(negedge clk);
        rst_n = 1'b1;
        sample = 1'b0;
        watch(ROW, "after the second reset");
        sample = 1'b1;
        watch(ROW, "in a second preparation after the second reset");

        // Drop enable and stay in power-down
        @(negedge clk);
        enable = 1'b0;
        watch(20, "in power-down");

        unknown_outputs = 0;
        for (int i = 0; i < OUTPUTS; i++)
            unknown_outputs += unknown[i];
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
