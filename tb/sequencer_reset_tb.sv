// Sequencer reset test

`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam realtime PERIOD = 10.0;
    localparam int OUTPUTS = 7;

    logic clk;
    logic rst_n;
    logic enable;
    wire pd, settle, discharge, az, azh, latch_en, ready;

    string names [OUTPUTS] = '{"ready", "latch_en", "azh", "az", "discharge", "settle", "pd"};
    bit unknown [OUTPUTS];
    integer samples = 0;
    integer unknown_outputs;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .enable(enable),
        .pd(pd), .settle(settle), .discharge(discharge), .az(az), .azh(azh),
        .latch_en(latch_en), .ready(ready)
    );

    // Drive known inputs from time zero
    initial begin
        clk = 1'b0;
        rst_n = 1'b0;
        enable = 1'b0;
    end

    always #(PERIOD / 2) clk = ~clk;

    // Mark each output that is ever x or z
    task automatic sample(input string when);
        logic [OUTPUTS-1:0] value;
        value = {pd, settle, discharge, az, azh, latch_en, ready};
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
            #1 sample(when);
            @(negedge clk);
            #1 sample(when);
        end
    endtask

    initial begin
        $display("sequencer reset test starting");

        // Hold reset with enable low, then with enable high
        #1 sample("at the start of reset");
        watch(3, "in reset");
        enable = 1'b1;
        watch(3, "in reset with enable high");

        // Release reset and run a whole row
        @(negedge clk);
        rst_n = 1'b1;
        watch(170, "after reset in a row");

        // Assert reset between clock edges in the middle of a row
        #2 rst_n = 1'b0;
        #1 sample("just after reset mid-row");
        watch(3, "in reset mid-row");
        @(negedge clk);
        rst_n = 1'b1;
        watch(170, "after the second reset");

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
