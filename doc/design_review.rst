Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and saw only the requirements and the plan. Each fault below was shown with a
failing case, fixed in the plan, and is covered by a bench or a test. A second
reading of the plan against the specification added cases S1 to S4. The
last column names the test and says what the latest sign-off run shows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - R1
     - A kit clock gate rests low, which is evaluation for a PMOS-input
       StrongARM. In power-down at ff, 1.98 V, 105 C the latch leaks 50 to
       270 nA, and the gate's internal clock nodes keep switching.
     - high
     - The latch clock is a static kit nand2 of clk and latch_en, with clk on
       the top of the stack and latch_en moving on the falling edge, so clkb
       rests high.
     - ``standby`` runs with the clock on throughout. ``conversion`` counts
       clkb falls while az or pd is high (``clkb_idle_falls``). Met: 88.8 nA at ff, and no clkb fall.
   * - R2
     - A bare out node against a floating Chold takes one-sided kickback,
       2.4 to 4.7 mV at the column.
     - high
     - A 50 fF cap_mim_m3_1 on out, matched to Chold, and Chold tracking out
       with the latch clocked between az and azh opening.
     - ``offset`` mean and ``delay`` at tt with the latch clocked. Met: mean -0.06 mV, delay 37.1 ns. The comparison without clocked tracking was not run.
   * - R3
     - The preamp lag at ss, -40 C with the tail at 0.6 to 0.78 of typical
       moves the decision to a later edge, 39 to 53 ns.
     - high
     - Delay budgeted at ss, with the tail at least 8 uA there.
     - ``delay`` at every corner; ``startup`` prints the tail current
       (``tail_ua``) at every corner. Met: delay 35.9 ns at ss, preamp tail 19.7 uA at ss.
   * - R4
     - The column is not settled when az opens at wake-up, because the sink
       and the follower start in series with the bias.
     - high
     - A two-cycle discharge pulse lets the column approach its level from
       below, and az opens at 1.16 us.
     - ``wakeup`` starts the column at the previous row's reset level with
       fd at the bottom of the swing and prints ``column_error_at_az_mv``. Met: at most 0.63 mV (ff).
   * - R5
     - A delay bench with the crossing just after an edge misses the worst
       clock phase.
     - medium
     - A repeating ramp of period 201 ns steps ten crossings through the
       clock period.
     - ``delay`` reports the worst of ten and their spread. Met: the ten spread by about 9 ns at tt.
   * - R6
     - A start-up bench from all nodes at zero starts even without the
       start-up device.
     - medium
     - Worst of three runs, one released from the power-down state.
     - ``startup``, and the planted fault that disconnects the start-up
       device, which must fail ``bias_startup``. Met: 477 ns at ss, and the fault is caught.
   * - R7
     - ready rose with latch_en, so q still showed the previous row's last
       decision and the signal code read 0.
     - medium
     - ready two cycles after azh opens; pd clears q to ramp below.
     - ``conversion`` checks q at each ready edge (``q_at_ready``) over two
       rows; the logic bench checks the order of latch_en, azh and ready. Met at every corner and in Icarus.
   * - R8
     - The noise budget left out the Chold sample of the open-loop output and
       took too small an out node.
     - medium
     - The matched Cout, and a third .noise phase with az open and azh
       closed.
     - ``noise`` prints its az, azh and compare terms. Open: the total is 423 to 512 uV against 400 uV, most of it the az term.
   * - R9
     - The azh charge, too short a tracking and the ramp lag of a slow bench
       were left out of the offset budget.
     - medium
     - Twelve cycles of tracking, azh opening at the end of a reset
       half-period, and a bench that ramps up and down.
     - ``offset`` with mismatch off, whose systematic part must stay under
       0.3 mV (row ``offset_systematic``). Met, with no margin at ff (-0.30 mV).
   * - S1
     - A 6 us conversion bench cannot hold a full-scale row, so a 200 mV
       signal, gate leakage over 3 us and the lost tail headroom of a high
       common mode are never exercised.
     - high
     - The conversion transient is 11.6 us, and its first row converts a
       signal of about 200 mV with its second ramp starting 8 mV below the
       zeroed level.
     - ``conversion`` at every corner (row ``function``). Met, after the preamp's zeroed level was lowered for ss.
   * - S2
     - A swing bench that starts fd at vrst reads 20 to 25 mV too much swing
       on the tightest row.
     - high
     - The column bench first resets and releases the pixel at the same
       corner and starts the fd sweep from the level left on fd.
     - ``column`` prints ``fd_release_v``. Met: 264 mV at ss.
   * - S3
     - The wake-up figure reads the sequencer's fixed count, and the first
       decision sees nearly equal inputs, so an unsettled column passes.
     - high
     - The ramp steps to a known side after azh opens. The figure is the
       later of the first correct decision and the column's last entry into
       1 mV.
     - ``wakeup`` (``wake_us``, ``column_error_at_az_mv``). Met: 1.29 us.
   * - S4
     - The sequencer's start input had no defined function, and either
       reading gave wrong codes or a ready that never rose.
     - medium
     - start is removed. A row is framed by enable alone.
     - The logic bench runs two rows by enable alone. Met.
