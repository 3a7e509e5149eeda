// Sequencer testbench

`timescale 1ns / 1ps

module sequencer_tb #(
    parameter int SETTLE_CYCLES    = 90,
    parameter int BIAS_CYCLES      = 80,
    parameter int DISCHARGE_CYCLES = 2,
    parameter int AZ_OPEN          = 136,
    parameter int AZH_OPEN         = 148,
    parameter int READY            = 150
);

    localparam realtime PERIOD = 10.0;
    localparam int AZ_CLOSE = BIAS_CYCLES;
    localparam int DISCHARGE_END = BIAS_CYCLES + DISCHARGE_CYCLES;
    localparam int ON_CYCLES = READY - DISCHARGE_END;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic enable = 1'b0;
    logic mode = 1'b0;
    logic sample = 1'b0;
    wire pd, settle, discharge, colhigh, az, azh, latch_en, ready;

    integer failures = 0;
    integer row = 0;
    bit row_switched = 1'b0;
    realtime row_start, row_drop;

    realtime pd_fall, pd_rise, settle_rise, settle_fall, discharge_rise, discharge_fall;
    realtime colhigh_rise, colhigh_fall, az_rise, az_fall, azh_rise, azh_fall;
    realtime latch_en_rise, latch_en_fall, ready_rise, ready_fall;
    integer pd_falls, settle_rises, discharge_rises, colhigh_rises, az_rises, azh_rises;
    integer latch_en_rises, ready_rises, ready_falls;
    integer pd_changes, settle_changes, az_changes, azh_changes, latch_en_changes;

    // Preparations measured, by kind (first or second, plain or switched)
    integer preparations = 0;
    integer kinds [2][2] = '{'{0, 0}, '{0, 0}};
    integer first_off, first_discharge, first_on;

    sequencer #(
        .SETTLE_CYCLES(SETTLE_CYCLES), .BIAS_CYCLES(BIAS_CYCLES),
        .DISCHARGE_CYCLES(DISCHARGE_CYCLES), .AZ_OPEN(AZ_OPEN),
        .AZH_OPEN(AZH_OPEN), .READY(READY)
    ) dut (
        .clk(clk), .rst_n(rst_n), .enable(enable), .mode(mode), .sample(sample),
        .pd(pd), .settle(settle), .discharge(discharge), .colhigh(colhigh),
        .az(az), .azh(azh), .latch_en(latch_en), .ready(ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Record every output edge
    always @(negedge pd) if (rst_n === 1'b1) begin pd_fall = $realtime; pd_falls++; end
    always @(posedge pd) pd_rise = $realtime;
    always @(posedge settle) begin settle_rise = $realtime; settle_rises++; end
    always @(negedge settle) settle_fall = $realtime;
    always @(posedge discharge) begin discharge_rise = $realtime; discharge_rises++; end
    always @(negedge discharge) discharge_fall = $realtime;
    always @(posedge colhigh) begin colhigh_rise = $realtime; colhigh_rises++; end
    always @(negedge colhigh) colhigh_fall = $realtime;
    always @(posedge az) begin az_rise = $realtime; az_rises++; end
    always @(negedge az) az_fall = $realtime;
    always @(posedge azh) begin azh_rise = $realtime; azh_rises++; end
    always @(negedge azh) azh_fall = $realtime;
    always @(posedge latch_en) begin latch_en_rise = $realtime; latch_en_rises++; end
    always @(negedge latch_en) latch_en_fall = $realtime;
    always @(posedge ready) begin ready_rise = $realtime; ready_rises++; end
    always @(negedge ready) begin ready_fall = $realtime; ready_falls++; end

    // Count every change of the outputs that a second preparation must leave alone
    always @(pd) pd_changes++;
    always @(settle) settle_changes++;
    always @(az) az_changes++;
    always @(azh) azh_changes++;
    always @(latch_en) latch_en_changes++;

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

    // Keep colhigh low in a plain row, and off the discharge and the zeroing
    always @(posedge colhigh) begin
        if (!row_switched) begin
            $display("FAIL row %0d: colhigh rose in plain mode at %0t", row, $realtime);
            failures++;
        end
    end

    always @(negedge clk) begin
        if (colhigh !== 1'b0 && (discharge !== 1'b0 || az !== 1'b0 || azh !== 1'b0)) begin
            $display("FAIL row %0d: colhigh %b with discharge %b az %b azh %b at %0t",
                     row, colhigh, discharge, az, azh, $realtime);
            failures++;
        end
    end

    task automatic fail(input string message);
        $display("FAIL row %0d: %s", row, message);
        failures++;
    endtask

    // Compare an edge time with a cycle counted from a start
    task automatic check_edge_from(input string name, input realtime start, input realtime measured,
                                   input real cycle);
        realtime expected;
        expected = start + cycle * PERIOD;
        if (measured != expected)
            fail($sformatf("%s at cycle %0.1f, expected %0.1f",
                           name, (measured - start) / PERIOD, cycle));
    endtask

    // Compare an edge time with a cycle of the row
    task automatic check_edge(input string name, input realtime measured, input real cycle);
        check_edge_from(name, row_start, measured, cycle);
    endtask

    task automatic check_count(input string name, input integer count, input integer expected);
        if (count != expected)
            fail($sformatf("%s %0d times, expected %0d", name, count, expected));
    endtask

    task automatic check_power_down(input string when);
        if (pd !== 1'b1 || settle !== 1'b0 || discharge !== 1'b0 || colhigh !== 1'b0 || az !== 1'b0
            || azh !== 1'b0 || latch_en !== 1'b0 || ready !== 1'b0)
            fail($sformatf({"not in power-down %s: pd %b settle %b discharge %b colhigh %b az %b azh %b ",
                            "latch_en %b ready %b"},
                           when, pd, settle, discharge, colhigh, az, azh, latch_en, ready));
    endtask

    task automatic check_order(input string first, input realtime first_time,
                               input string second, input realtime second_time);
        if (!(first_time < second_time))
            fail($sformatf("%s at %0t is not before %s at %0t",
                           first, first_time, second, second_time));
    endtask

    task automatic clear_counts();
        pd_falls = 0; settle_rises = 0; discharge_rises = 0; colhigh_rises = 0; az_rises = 0;
        azh_rises = 0; latch_en_rises = 0; ready_rises = 0; ready_falls = 0;
        pd_changes = 0; settle_changes = 0; az_changes = 0; azh_changes = 0; latch_en_changes = 0;
    endtask

    // Wait until just after the falling clock edge ahead of a cycle counted from a start,
    // so that an input changed next is first seen at that cycle
    task automatic before_cycle(input realtime start, input integer cycle);
        realtime target;
        target = start + (cycle - 0.5) * PERIOD;
        if ($realtime > target)
            fail($sformatf("bench past cycle %0d at %0t", cycle, $realtime));
        while ($realtime < target)
            @(negedge clk);
        #1;
    endtask

    // Hold the counts of one preparation against the parameters and the first preparation
    task automatic check_preparation(input string name, input realtime start, input bit second);
        integer off, pulse, on;
        off = (discharge_rise - start) / PERIOD;
        pulse = (discharge_fall - discharge_rise) / PERIOD;
        on = (ready_rise - discharge_fall) / PERIOD;
        if (off * PERIOD != discharge_rise - start || pulse * PERIOD != discharge_fall - discharge_rise
            || on * PERIOD != ready_rise - discharge_fall)
            fail($sformatf("%s preparation: an edge off the clock", name));
        if (off != BIAS_CYCLES || pulse != DISCHARGE_CYCLES || on != ON_CYCLES)
            fail($sformatf("%s preparation: %0d off, %0d discharge, %0d on, expected %0d, %0d, %0d",
                           name, off, pulse, on, BIAS_CYCLES, DISCHARGE_CYCLES, ON_CYCLES));
        if (preparations == 0) begin
            first_off = off;
            first_discharge = pulse;
            first_on = on;
        end else if (off != first_off || pulse != first_discharge || on != first_on)
            fail($sformatf("%s preparation: %0d off, %0d discharge, %0d on, the first had %0d, %0d, %0d",
                           name, off, pulse, on, first_off, first_discharge, first_on));
        preparations++;
        kinds[second][row_switched]++;
    endtask

    // Check the first preparation of a row that ran for a number of cycles
    task automatic check_first(input integer cycles);
        check_count("pd fell", pd_falls, 1);
        check_edge("pd fall", pd_fall, 0);

        check_count("settle rose", settle_rises, 1);
        check_edge("settle rise", settle_rise, 0);
        check_edge("settle fall", settle_fall, cycles > SETTLE_CYCLES ? SETTLE_CYCLES : cycles);

        if (row_switched) begin
            check_count("colhigh rose", colhigh_rises, 1);
            check_edge("colhigh rise", colhigh_rise, 0);
            check_edge("colhigh fall", colhigh_fall, cycles > BIAS_CYCLES ? BIAS_CYCLES : cycles);
        end else
            check_count("colhigh rose", colhigh_rises, 0);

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
            check_preparation("first", row_start, 1'b0);
        end else
            check_count("ready rose", ready_rises, 0);
    endtask

    // Drop enable at the next rising edge and check that it clears every output
    task automatic drop_enable();
        bit was_ready;
        was_ready = ready;
        enable = 1'b0;
        @(posedge clk);
        row_drop = $realtime;
        #1;
        if (pd !== 1'b1 || pd_rise != row_drop)
            fail("pd not asserted at the edge that saw enable low");
        if (ready !== 1'b0 || az !== 1'b0 || azh !== 1'b0 || discharge !== 1'b0 || settle !== 1'b0
            || colhigh !== 1'b0)
            fail("outputs not cleared at the edge that saw enable low");
        if (was_ready && ready_fall != row_drop)
            fail("ready did not fall at the edge that saw enable low");
    endtask

    // Hold power-down through a gap, and check that latch_en fell half a cycle after the drop
    task automatic hold_power_down(input integer gap, input bit latched);
        for (int i = 0; i < gap; i++) begin
            @(negedge clk);
            #1;
            check_power_down($sformatf("in cycle %0d of the gap", i));
        end
        if (latched)
            check_edge_from("latch_en fall", row_drop, latch_en_fall, 0.5);
    endtask

    // Run one row of a number of cycles in plain mode, with sample low, then a gap of
    // power-down cycles
    task automatic run_row(input integer cycles, input integer gap);
        row++;
        row_switched = 1'b0;
        clear_counts();
        $display("row %0d: %0d cycles, then %0d in power-down", row, cycles, gap);

        // Raise enable in the low half of the clock
        mode = 1'b0;
        enable = 1'b1;
        @(posedge clk);
        row_start = $realtime;
        repeat (cycles - 1) @(posedge clk);
        @(negedge clk);
        drop_enable();

        check_first(cycles);
        hold_power_down(gap, cycles > AZ_OPEN);
    endtask

    // Pulse sample where ready is low, so that the preparation must not notice: once in
    // the off phase, once as the discharge starts, and once at the edge that raises ready.
    // sample is still high after the last pulse, so a later request must lower it first.
    task automatic pulse_sample_ignored(input realtime start, input integer cut);
        integer rises [3];
        rises = '{20, BIAS_CYCLES, READY};
        foreach (rises[i]) begin
            if (cut == 0 || rises[i] + 3 < cut) begin
                before_cycle(start, rises[i]);
                sample = 1'b1;
                if (i < 2) begin
                    before_cycle(start, rises[i] + 3);
                    sample = 1'b0;
                end
            end
        end
    endtask

    // Run a second preparation from a rising edge of sample, cut by enable after a
    // number of cycles when cut is not 0
    task automatic second_preparation(input integer cut);
        realtime start;
        bit was_latched;
        clear_counts();
        was_latched = latch_en;
        if (cut == 0)
            $display("row %0d: second preparation", row);
        else
            $display("row %0d: second preparation, cut after %0d cycles", row, cut);

        // Request it with a rising edge in the low half of the clock
        sample = 1'b0;
        @(negedge clk);
        #1;
        sample = 1'b1;
        @(posedge clk);
        start = $realtime;
        #1;
        if (ready !== 1'b0 || ready_fall != start)
            fail("ready did not fall at the edge that saw sample rise");

        // Offer the other mode, which the row must ignore
        before_cycle(start, 10);
        mode = !mode;

        pulse_sample_ignored(start, cut);
        if (cut == 0) begin
            before_cycle(start, READY + 5);
            if (ready !== 1'b1)
                fail("ready low after the second preparation");
        end else begin
            before_cycle(start, cut);
            drop_enable();
        end

        // Check the edges of the preparation
        if (row_switched) begin
            check_count("colhigh rose", colhigh_rises, 1);
            check_edge_from("colhigh rise", start, colhigh_rise, 0);
            if (cut == 0 || cut > BIAS_CYCLES)
                check_edge_from("colhigh fall", start, colhigh_fall, BIAS_CYCLES);
            else
                check_edge_from("colhigh fall", start, colhigh_fall, cut);
        end else
            check_count("colhigh rose", colhigh_rises, 0);

        if (cut == 0 || cut > BIAS_CYCLES) begin
            check_count("discharge rose", discharge_rises, 1);
            check_edge_from("discharge rise", start, discharge_rise, BIAS_CYCLES);
            check_edge_from("discharge fall", start, discharge_fall,
                            cut == 0 || cut > DISCHARGE_END ? DISCHARGE_END : cut);
        end else
            check_count("discharge rose", discharge_rises, 0);

        if (cut == 0) begin
            check_count("ready rose", ready_rises, 1);
            check_count("ready fell", ready_falls, 1);
            check_edge_from("ready rise", start, ready_rise, READY);
            check_preparation("second", start, 1'b1);
            if (pd_changes != 0 || settle_changes != 0 || az_changes != 0 || azh_changes != 0
                || latch_en_changes != 0)
                fail($sformatf("pd, settle, az, azh or latch_en moved %0d, %0d, %0d, %0d, %0d times",
                               pd_changes, settle_changes, az_changes, azh_changes, latch_en_changes));
            if (pd !== 1'b0 || settle !== 1'b0 || az !== 1'b0 || azh !== 1'b0 || latch_en !== was_latched)
                fail($sformatf("pd %b settle %b az %b azh %b latch_en %b after the second preparation",
                               pd, settle, az, azh, latch_en));
        end else begin
            check_count("ready rose", ready_rises, 0);
            if (settle_changes != 0 || az_changes != 0 || azh_changes != 0)
                fail($sformatf("settle, az or azh moved %0d, %0d, %0d times before the cut",
                               settle_changes, az_changes, azh_changes));
        end
    endtask

    // Run a row in one mode with a number of second preparations. cut_first cuts the
    // first preparation after that many cycles, cut_second the last second one.
    task automatic run_sampled_row(input bit switched, input integer samples, input integer cut_first,
                                   input integer cut_second, input integer gap);
        row++;
        clear_counts();
        if (switched)
            $display("row %0d: switched, %0d second preparations, cut at %0d and %0d, then %0d in power-down",
                     row, samples, cut_first, cut_second, gap);
        else
            $display("row %0d: plain, %0d second preparations, cut at %0d and %0d, then %0d in power-down",
                     row, samples, cut_first, cut_second, gap);

        // Offer the other mode a cycle ahead, then the row's own with enable
        mode = !switched;
        @(negedge clk);
        #1;
        check_power_down("with the other mode offered");
        row_switched = switched;
        mode = switched;
        enable = 1'b1;
        @(posedge clk);
        row_start = $realtime;

        // Run the first preparation, with the other mode offered from cycle 10
        before_cycle(row_start, 10);
        mode = !switched;
        pulse_sample_ignored(row_start, cut_first);
        if (cut_first != 0) begin
            before_cycle(row_start, cut_first);
            drop_enable();
            check_first(cut_first);
            hold_power_down(gap, cut_first > AZ_OPEN);
            sample = 1'b0;
            return;
        end
        before_cycle(row_start, READY + 5);
        check_first(READY + 5);
        if (ready_falls != 0)
            fail("ready fell after the first preparation without a request");

        for (int i = 0; i < samples; i++)
            second_preparation(i == samples - 1 ? cut_second : 0);
        if (cut_second == 0) begin
            @(negedge clk);
            #1;
            drop_enable();
        end
        hold_power_down(gap, 1'b1);
        sample = 1'b0;
    endtask

    initial begin
        $display("sequencer bench starting: SETTLE_CYCLES %0d BIAS_CYCLES %0d DISCHARGE_CYCLES %0d AZ_OPEN %0d AZH_OPEN %0d READY %0d",
                 SETTLE_CYCLES, BIAS_CYCLES, DISCHARGE_CYCLES, AZ_OPEN, AZH_OPEN, READY);

        // Hold reset, then release it in power-down
        repeat (4) @(negedge clk);
        check_power_down("in reset");
        rst_n = 1'b1;
        repeat (10) begin
            @(negedge clk);
            #1;
            check_power_down("after reset with enable low");
        end

        // Run two full rows back to back, then rows cut short, as the single column does
        run_row(READY + 30, 20);
        run_row(READY + 30, 1);
        run_row(SETTLE_CYCLES, 5);
        run_row(AZ_OPEN + 4, 3);
        run_row(BIAS_CYCLES + 1, 2);
        run_row(40, 4);
        run_row(READY + 10, 10);

        // Run switched and plain rows with second preparations, alternating the mode
        run_sampled_row(1'b1, 2, 0, 0, 5);
        run_sampled_row(1'b0, 2, 0, 0, 1);
        run_sampled_row(1'b1, 1, 0, 0, 3);
        run_sampled_row(1'b1, 1, 0, 0, 2);
        run_sampled_row(1'b0, 1, 0, 0, 2);

        // Cut the first preparation in the off phase and in the discharge
        run_sampled_row(1'b1, 0, 40, 0, 3);
        run_sampled_row(1'b1, 0, BIAS_CYCLES + 1, 0, 2);
        run_sampled_row(1'b0, 0, 40, 0, 2);

        // Cut a second preparation in the off phase, in the discharge and in the on-time
        run_sampled_row(1'b1, 1, 0, 40, 3);
        run_sampled_row(1'b1, 2, 0, BIAS_CYCLES + 1, 2);
        run_sampled_row(1'b0, 1, 0, DISCHARGE_END + 10, 2);
        run_sampled_row(1'b1, 1, 0, DISCHARGE_END + 10, 2);

        // Run the single column's row again after them
        run_row(READY + 30, 5);

        // Every kind of preparation must have been measured
        for (int second = 0; second < 2; second++)
            for (int switched = 0; switched < 2; switched++)
                if (kinds[second][switched] == 0)
                    fail($sformatf("no %s preparation measured in %s mode",
                                   second ? "second" : "first", switched ? "switched" : "plain"));

        $display("rows = %0d", row);
        $display("preparations = %0d", preparations);
        if (preparations > 0) begin
            $display("off_cycles = %0d", first_off);
            $display("discharge_cycles = %0d", first_discharge);
            $display("on_cycles = %0d", first_on);
        end
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a bench that hangs
    initial begin
        #1ms;
        $display("FAIL: time-out");
        $fatal(1, "time-out");
    end

endmodule
