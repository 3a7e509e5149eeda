// Sequencer testbench

`timescale 1ns / 1ps

module sequencer_tb;

    localparam realtime PERIOD = 10.0;
    localparam int SETTLE_CYCLES = 90;
    localparam int BIAS_CYCLES = 80;
    localparam int AZ_CLOSE = 80;
    localparam int DISCHARGE_END = 82;
    localparam int AZ_OPEN = 136;
    localparam int AZH_OPEN = 148;
    localparam int READY = 150;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic enable = 1'b0;
    wire pd, settle, discharge, az, azh, latch_en, ready;

    integer failures = 0;
    integer row = 0;
    realtime row_start, row_drop;

    realtime pd_fall, pd_rise, settle_rise, settle_fall, discharge_rise, discharge_fall;
    realtime az_rise, az_fall, azh_rise, azh_fall;
    realtime latch_en_rise, latch_en_fall, ready_rise, ready_fall;
    integer pd_falls, settle_rises, discharge_rises, az_rises, azh_rises, latch_en_rises, ready_rises;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .enable(enable),
        .pd(pd), .settle(settle), .discharge(discharge), .az(az), .azh(azh),
        .latch_en(latch_en), .ready(ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Record every output edge
    always @(negedge pd) if (rst_n === 1'b1) begin pd_fall = $realtime; pd_falls++; end
    always @(posedge pd) pd_rise = $realtime;
    always @(posedge settle) begin settle_rise = $realtime; settle_rises++; end
    always @(negedge settle) settle_fall = $realtime;
    always @(posedge discharge) begin discharge_rise = $realtime; discharge_rises++; end
    always @(negedge discharge) discharge_fall = $realtime;
    always @(posedge az) begin az_rise = $realtime; az_rises++; end
    always @(negedge az) az_fall = $realtime;
    always @(posedge azh) begin azh_rise = $realtime; azh_rises++; end
    always @(negedge azh) azh_fall = $realtime;
    always @(posedge latch_en) begin latch_en_rise = $realtime; latch_en_rises++; end
    always @(negedge latch_en) latch_en_fall = $realtime;
    always @(posedge ready) begin ready_rise = $realtime; ready_rises++; end
    always @(negedge ready) ready_fall = $realtime;

    // Allow latch_en to move only while clk is low
    always @(latch_en) begin
        if (rst_n === 1'b1 && clk !== 1'b0) begin
            $display("FAIL row %0d: latch_en changed to %b while clk = %b at %0t",
                     row, latch_en, clk, $realtime);
            failures++;
        end
    end

    // Keep settle low while pd is asserted
    always @(negedge clk) begin
        if (pd !== 1'b0 && settle !== 1'b0) begin
            $display("FAIL row %0d: settle %b while pd %b at %0t", row, settle, pd, $realtime);
            failures++;
        end
    end

    task automatic fail(input string message);
        $display("FAIL row %0d: %s", row, message);
        failures++;
    endtask

    // Compare an edge time with a cycle of the row
    task automatic check_edge(input string name, input realtime measured, input real cycle);
        realtime expected;
        expected = row_start + cycle * PERIOD;
        if (measured != expected)
            fail($sformatf("%s at cycle %0.1f, expected %0.1f",
                           name, (measured - row_start) / PERIOD, cycle));
    endtask

    task automatic check_count(input string name, input integer count, input integer expected);
        if (count != expected)
            fail($sformatf("%s %0d times, expected %0d", name, count, expected));
    endtask

    task automatic check_power_down(input string when);
        if (pd !== 1'b1 || settle !== 1'b0 || discharge !== 1'b0 || az !== 1'b0 || azh !== 1'b0
            || latch_en !== 1'b0 || ready !== 1'b0)
            fail($sformatf("not in power-down %s: pd %b settle %b discharge %b az %b azh %b latch_en %b ready %b",
                           when, pd, settle, discharge, az, azh, latch_en, ready));
    endtask

    task automatic check_order(input string first, input realtime first_time,
                               input string second, input realtime second_time);
        if (!(first_time < second_time))
            fail($sformatf("%s at %0t is not before %s at %0t",
                           first, first_time, second, second_time));
    endtask

    // Run one row of a number of cycles, then a gap of power-down cycles
    task automatic run_row(input integer cycles, input integer gap);
        row++;
        pd_falls = 0; settle_rises = 0; discharge_rises = 0; az_rises = 0; azh_rises = 0;
        latch_en_rises = 0; ready_rises = 0;
        $display("row %0d: %0d cycles, then %0d in power-down", row, cycles, gap);

        // Raise enable in the low half of the clock
        enable = 1'b1;
        @(posedge clk);
        row_start = $realtime;
        repeat (cycles - 1) @(posedge clk);
        @(negedge clk);
        enable = 1'b0;
        @(posedge clk);
        row_drop = $realtime;
        #1;

        // Check the edges of the row
        check_count("pd fell", pd_falls, 1);
        check_edge("pd fall", pd_fall, 0);
        if (pd !== 1'b1 || pd_rise != row_drop)
            fail("pd not asserted at the edge that saw enable low");
        if (ready !== 1'b0 || az !== 1'b0 || azh !== 1'b0 || discharge !== 1'b0 || settle !== 1'b0)
            fail("outputs not cleared at the edge that saw enable low");

        check_count("settle rose", settle_rises, 1);
        check_edge("settle rise", settle_rise, 0);
        check_edge("settle fall", settle_fall, cycles > SETTLE_CYCLES ? SETTLE_CYCLES : cycles);

        if (cycles > BIAS_CYCLES) begin
            check_count("discharge rose", discharge_rises, 1);
            check_edge("discharge rise", discharge_rise, BIAS_CYCLES);
            check_edge("discharge fall", discharge_fall, cycles > DISCHARGE_END ? DISCHARGE_END : cycles);
        end else
            check_count("discharge rose", discharge_rises, 0);

        if (cycles > AZ_CLOSE) begin
            check_count("az rose", az_rises, 1);
            check_count("azh rose", azh_rises, 1);
            check_edge("az rise", az_rise, AZ_CLOSE);
            check_edge("azh rise", azh_rise, AZ_CLOSE);
            check_edge("az fall", az_fall, cycles > AZ_OPEN ? AZ_OPEN : cycles);
            check_edge("azh fall", azh_fall, cycles > AZH_OPEN ? AZH_OPEN : cycles);
            if (cycles > SETTLE_CYCLES)
                check_order("settle fall", settle_fall, "az fall", az_fall);
        end else begin
            check_count("az rose", az_rises, 0);
            check_count("azh rose", azh_rises, 0);
        end

        if (cycles > AZ_OPEN) begin
            check_count("latch_en rose", latch_en_rises, 1);
            check_edge("latch_en rise", latch_en_rise, AZ_OPEN + 0.5);
            check_order("az fall", az_fall, "latch_en rise", latch_en_rise);
        end else
            check_count("latch_en rose", latch_en_rises, 0);

        if (cycles > AZH_OPEN)
            check_order("latch_en rise", latch_en_rise, "azh fall", azh_fall);

        if (cycles > READY) begin
            check_count("ready rose", ready_rises, 1);
            check_edge("ready rise", ready_rise, READY);
            check_order("azh fall", azh_fall, "ready rise", ready_rise);
            if (ready_fall != row_drop)
                fail("ready did not fall at the edge that saw enable low");
        end else
            check_count("ready rose", ready_rises, 0);

        // Hold power-down through the gap
        for (int i = 0; i < gap; i++) begin
            @(negedge clk);
            #1;
            check_power_down($sformatf("in cycle %0d of the gap", i));
        end
        if (cycles > AZ_OPEN)
            check_edge("latch_en fall", latch_en_fall, cycles + 0.5);
    endtask

    initial begin
        $display("sequencer bench starting");

        // Hold reset, then release it in power-down
        repeat (4) @(negedge clk);
        check_power_down("in reset");
        rst_n = 1'b1;
        repeat (10) begin
            @(negedge clk);
            #1;
            check_power_down("after reset with enable low");
        end

        // Run two full rows back to back, then rows cut short
        run_row(180, 20);
        run_row(180, 1);
        run_row(90, 5);
        run_row(140, 3);
        run_row(81, 2);
        run_row(40, 4);
        run_row(160, 10);

        $display("rows = %0d", row);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a bench that hangs
    initial begin
        #100us;
        $display("FAIL: time-out");
        $fatal(1, "time-out");
    end

endmodule
