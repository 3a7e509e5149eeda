Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and saw only the requirements and the plan. Each fault below was shown with a
failing case, fixed in the plan, and is covered by a bench or a test. A second
reading of the plan against the specification added cases S1 to S4. A
second review, of the plan as revised after the first circuit was measured,
added R10 to R12, and the work on that revision added cases S5 to S8. A
third review, of the drawn core and the time that its sign-off takes, added
R13 to R17, and the work on the offset and power added S9 and S10. A
fourth review, of the pair of columns with switched biasing, added R18 to
R22, a review of the landed single column's benches added S11 to S15, and
the work on the pair added S16 to S18. The last column names the test and says what the sign-off run
that the README names shows.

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
       clkb falls while az or pd is high (``clkb_idle_falls``). Met: 76.9 nA at ff, and no clkb fall.
   * - R2
     - A bare out node against a floating Chold takes one-sided kickback,
       2.4 to 4.7 mV at the column.
     - high
     - A cap_mim_m3_1 on out beside Chold, sized so that out's total
       capacitance is near ref's (38 fF against Chold's 50 fF), and Chold
       tracking out with the latch clocked between az and azh opening.
     - ``offset`` mean and ``delay`` at tt with the latch clocked. Met: systematic offset +0.15 mV at ff, delay 33.2 ns at tt. The comparison without clocked tracking was not run.
   * - R3
     - The preamp lag at ss, -40 C with the tail at 0.6 to 0.78 of typical
       moves the decision to a later edge, 39 to 53 ns.
     - high
     - Delay budgeted at ss, with the tail at least 8 uA there.
     - ``delay`` at every corner; ``startup`` prints the tail current
       (``tail_ua``) at every corner. Met: delay 36.8 ns at ss, preamp tail 19.7 uA at ss.
   * - R4
     - The column is not settled when az opens at wake-up, because the sink
       and the follower start in series with the bias.
     - high
     - A two-cycle discharge pulse lets the column approach its level from
       below, and az opens at 1.36 us.
     - ``wakeup`` starts the column at the previous row's reset level with
       fd at the bottom of the swing and prints ``column_error_at_az_mv``. Met: at most 0.95 mV (ss), read just before the az edge (S8); az now closes as the discharge starts (R19).
   * - R5
     - A delay bench with the crossing just after an edge misses the worst
       clock phase.
     - medium
     - A repeating ramp of period 201 ns steps ten crossings through the
       clock period.
     - ``delay`` reports the worst of ten and their spread. Met: the ten spread by 8.7 ns at tt.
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
     - A third .noise phase with az open and azh closed. The matched Cout
       was later taken off out (R18).
     - ``noise`` prints its az, azh and compare terms. The azh term is read on ref, the held node, so that the azh switch's own noise on Chold is counted. Met: 312.7 uV at ff, 105 C, of which azh 188.3, compare 247.4 and az 33.3 uV (S5).
   * - R9
     - The azh charge, too short a tracking and the ramp lag of a slow bench
       were left out of the offset budget.
     - medium
     - Twelve cycles of tracking, azh opening at the end of a reset
       half-period, and a bench that ramps up and down.
     - ``offset`` with mismatch off, whose systematic part must stay under
       0.3 mV (row ``offset_systematic``). Met: +0.25, +0.21 and +0.15 mV at tt, ss and ff.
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
     - ``wakeup`` (``wake_us``, ``column_error_at_az_mv``). Met: 1.58 us at ss.
   * - S4
     - The sequencer's start input had no defined function, and either
       reading gave wrong codes or a ready that never rose.
     - medium
     - start is removed. A row is framed by enable alone.
     - The logic bench runs two rows by enable alone. Met.
   * - R10
     - A 1 pF hold capacitor pulled to vdd in power-down and the fourteen tail
       gates slow the bias at every wake-up, so the tail is frozen up to 25%
       low at ss, -40 C.
     - high
     - The hold capacitor is 250 fF, sized from its droop, with every device
       on the held node off and of L 0.5 um. The settle count is a sequencer
       parameter.
     - ``wakeup`` starts from the power-down state and prints the held tail
       against the settled bias (row ``wakeup_tail_hold``, within 1%) and
       ``column_error_at_az_mv`` (row ``wakeup_column``). Met: +0.53% at tt, -0.06% at ss and +0.70% at ff, column 0.95 mV at most. The settle count became 80 cycles and settle opens after az closes (S7).
   * - R11
     - The delay budget rested on a lag model that the first circuit
       contradicts, and the drawn core adds capacitance on out and ref.
     - high
     - The budget is taken from the slow, hot crossing, kept as the row
       ``delay_slow_hot``, with margin for about 10 fF more on out.
     - ``delay`` at every corner and ``delay_slow_hot`` at ss, 1.62 V,
       105 C; ``stability`` after every change of the tail. Met on the
       extracted core: 35.3 ns at ss and 34.1 ns at ss, 1.62 V, 105 C (after R18). The
       drawn core put about 26 fF of wiring on out, more than the 10 fF
       budgeted; Chold and Cout were each cut by one unit to win it back
       (doc/failures/extracted-edge-lag.md).
   * - R12
     - Tian's method runs on a hand copy of the comparator, which cannot
       follow the cell, and would measure a circuit without the drawn core's
       capacitance.
     - medium
     - The stability bench opens the loop in the comparator netlist as the
       sign-off supplies it, so the cell is the only source. On the
       extracted core the closed-loop method replaces it.
     - ``stability`` (rows ``autozero_stability`` and ``preamp_tail``) at
       every corner and at ss, 1.62 V, 105 C. The bench now measures the
       closed-loop response of the zeroing loop on the extracted core,
       with no break in the loop, and still prints Tian's figure beside it.
       Met on the extracted core: 86.9 deg at ff (87.2 tt, 87.5 ss), and
       86.6 deg at ss, 1.62 V, 105 C. On the schematic with its estimated
       wire loads the two methods agreed within 0.3 deg at every corner
       (sizing/comparator.md).
   * - S5
     - The noise bench referred the charge sampled on the gates when az
       opens through an AC divider, but Chold then stores the output that
       this charge produces, which cancels it.
     - high
     - The bench places a known charge on gcol after az opens and measures
       the shift of the column-referred trip point by transient, and refers
       the az term with that factor. A second charge after azh opens, where
       nothing stores it, checks that the method sees a full shift.
     - ``noise`` prints ``redistribution``, ``redistribution_unstored``,
       ``az_uv`` and ``az_ac_uv``. Met: factors of 0.032 to 0.139 in size against 0.80 to 0.90 unstored, and vn_uv 204.3 to 312.7 uV at 105 C.
   * - S6
     - The SR stage loaded the latch's two outputs differently by its own
       state, so the latch favoured its last decision by about 30 mV at its
       inputs at ff.
     - high
     - Equal inverter pairs between the latch and the SR stage.
     - ``offset`` with mismatch off prints the up and down trip levels, and
       ``delay``. Met: trips at +0.32 and -0.02 mV at ff with mismatch off, delay 36.8 ns at ss.
   * - S7
     - With settle opening before az closed, the discharge pulse and the
       closing of az stepped the tail node and, through the tail devices'
       gate-drain capacitance, the floating held node, 1.2% low at ss.
     - medium
     - settle opens at cycle 90, after az closes at cycle 82 and 460 ns
       before az opens.
     - ``wakeup`` (row ``wakeup_tail_hold``) and ``cosim_smoke`` (row
       ``settle_before_az_open``). Met: -0.69% at most in size, 460 ns.
   * - S8
     - The wake-up reading of the column at the midpoint of the az edge
       caught the switch's own feedthrough spike, 1.2 mV at ff.
     - low
     - The column is read 1 ns before the edge's midpoint, and a test holds
       that a spike during the edge does not count.
     - ``wakeup`` (row ``wakeup_column``). Met: 0.95 mV at most.
   * - R13
     - Four times the area of the 2/0.35 um latch pair adds about 7 to 17 fF
       on each of out and ref, 2 to 5 ns at ss, 1.62 V, 105 C against 3.1 ns
       of margin, and about 3 uW at tt against 2.6 uW of margin. Widening
       doubles the overlap kickback.
     - high
     - Each lever is costed in ns and uW per femtofarad, the pair grows by
       length before width, Cout is retrimmed against Chold on the extracted
       core, and a row that the levers cannot close stays pending with its
       best figure.
     - ``offset`` at every corner and with mismatch off, ``delay_slow_hot``,
       ``power`` and ``noise`` on the extracted core after each change, ten
       attempts in doc/failures/offset-mismatch-ff.md. The longer pair
       (2/0.7 um) failed to resolve at ss, -40 C on the extracted core, and
       the wider one (4/0.35 um) moved the trip with mismatch off to -0.40
       and -1.05 mV. The levers that the shares pointed to were the
       cross-coupled devices (nfets 2/0.3 um, lvt pfets 2/0.35 um) and eight
       input units a side, with Cout taken off out. Met: 1.19, 1.17 and
       2.22 mV at tt, ss and ff, with ``delay_slow_hot`` 34.1 ns, power
       87.2 uW and noise 312.7 uV at ff, in the sign-off run that the README
       names.
   * - R14
     - The tail's spread from 19.7 uA at ss, -40 C to 38.5 uA at ff, 105 C is
       nearly all temperature, and flattening it costs 3 to 4 ns at ss,
       1.62 V, 105 C or about 8 uW at tt.
     - high
     - The tail is not an offset lever, and the power budget books the
       built tail.
     - ``power`` at tt and ``delay_slow_hot`` after any bias change. The bias
       is unchanged, but the tail went from fourteen to ten units once out
       had lost its Cout and the delay had margin again
       (doc/failures/active-power-extracted.md): power 87.2 uW at tt,
       ``delay_slow_hot`` 34.1 ns, tail 14.1 to 27.5 uA over the corners.
       The noise bench reads the gain from the gates at ff as 21.0 against
       12.8 before (which of the changes raised it was not traced), and the
       offset at ff fell, so the lower tail did not cost offset here.
   * - R15
     - A 0.25 ns step moved one ff sample's average by 0.05 mV but its
       crossings by -0.50 and +0.60 mV and reversed their split.
     - medium
     - A new step, slope or sequence is accepted only if, on the same seeds
       at ff and with mismatch off at every corner, every crossing stays
       within one clock of the present bench, no split reverses, the row
       agrees within 0.1 mV and the mismatch-off figure within 0.05 mV. The
       slope stays at 0.01 mV/ns or below.
     - A comparison run outside CI (doc/failures/offset-bench-tolerance.md).
       It found the present bench wrong at the default abstol of 1 pA, by up
       to seven clocks on its down crossing, because ref floats on Chold and
       keeps every step's current error. Against the present bench rerun
       with tight tolerances, the new bench agrees within 0.036 mV on the row
       at ff and within 0.050 mV with mismatch off, no split reverses, and
       every up crossing agrees within one clock, but seven of the 30 down
       crossings read two clocks higher, never lower. The measurement
       refuses a crossing whose slope is not 0.01 mV/ns.
   * - R16
     - With settle open, the held tail node floats on 250 fF with every
       device on it off, so an operating point in that state sets it through
       gmin and leakage, 15 to 30 mV in the noise bench.
     - medium
     - The operating point is solved with settle, az and azh closed, and the
       transient opens them in the sequencer's order. The bench prints the
       held tail against vbp at az opening, and a failed operating point
       fails the sample.
     - ``offset`` prints ``tail_hold_mv`` at every corner. Met: -1.47, -1.32 and -1.76 mV at tt, ss and ff (the settle switch's charge), and every sample's operating point was solved.
   * - R17
     - The offset bench and the other benches took 420 CPU-minutes, and
       every bench ran with a 0.05 to 0.1 ns print step, so CI could not end
       within 60 minutes on two cores.
     - high
     - Every bench's step, lead-in and saved nodes are levers, each budget is
       set from times measured with ``taskset -c 0,1``, and a two-core run
       must end within 60 minutes, aiming at the specification's 30.
     - ``taskset -c 0,1 bash .ci/run`` on a clean clone, timed, with each
       bench's CPU-minutes in the README. Met: 25.0 minutes on two cores on a clean clone of commit 082c600 (49 CPU-minutes), against 58 minutes on eight cores before the benches were reworked. The offset bench takes 25.3 of the two-core minutes and the conversion bench 12.3.
   * - S9
     - Cout matched to Chold on out costs about 0.5 ns of lag behind the
       ramp for each femtofarad at ss, 1.62 V, 105 C: one 12.7 fF unit cost
       6 ns on the extracted core, while out already carries 21 fF of wiring
       and the pair's and the sink's drains.
     - high
     - out carries no Cout. Chold (two units) is balanced against out's own
       drain and wiring capacitance, and the azh dummy (0.5 um) centres the
       trip with mismatch off over the corners.
     - ``offset_systematic`` at every corner and ``delay_slow_hot`` on the
       extracted core. Met: +0.10, +0.15 and -0.05 mV, 34.1 ns.
   * - S10
     - With eight input units, az closing at the end of the discharge pulled
       back a gate that the discharge had carried down, and the step kicked
       the column about 50 mV above its level through Ccol. The follower only
       pulls up, so the column was still 2.2 mV high when az opened at ss.
     - medium
     - az and azh close as the discharge starts (cycle 80), so the preamp
       holds the gates through the column's step.
     - ``wakeup_column`` and the sequencer's bench. Met: 0.95 mV at ss
       (0.35 tt, 0.38 ff) against 1 mV, with little margin. At the crossing
       ff, 1.98 V, 105 C with high passives it reads 1.66 mV and stays
       pending (doc/failures/wakeup-column-kick.md).
   * - R18
     - Two cycles of the 0.42/0.5 um discharge move a 2.85 pF column only
       0.4 to 0.7 V at tt from vdd, where the pull-up leaves it, so at az
       opening the column is still high and the signal code clips at 0.
     - high
     - The pair's sequencer runs its own discharge count, 14 cycles, in both
       preparations and both modes, which takes the column from vdd to the
       lowest level that the follower lets it reach at ss, 1.62 V, -40 C
       (sizing/column_discharge_lift.sp). az, azh and ready move with it, so
       the on-time after the discharge stays 68 cycles.
     - ``pair_wakeup``, ``pair_wakeup_column`` and ``pair_function`` at every
       corner, ``gate_excursion_low``. Met in the sign-off run of commit 74d38b0: wake-up 1.68 to 1.70 us, column 0.54 to 0.73 mV from its level at azh opening, code error -0.35 to +0.71 steps, lowest gcol 0.31 V.
   * - R19
     - The follower's Vgs cannot go below about 0 V while the pull-up holds
       the column, and its current stops at select, so a Vgs limit of -0.1 V
       and a 1 nA current limit judge nothing.
     - high
     - The row holds the follower's Vgs minus its own threshold, read from
       the device with the body effect of the lifted source, at most -0.3 V,
       over the second half of each off phase, dark pixels.
     - ``follower_off`` at every corner. Met: -0.557, -0.498 and -0.585 V at tt, ss and ff, and -0.33 V at the crossing ff, 1.62 V, 105 C.
   * - R20
     - Traps slower than the off phase keep part of their state, so the two
       samples' histories differ, and a flicker check against the spectrum
       that scaled it cannot fail.
     - high
     - Each trap follows the follower's bias through the whole row, and the
       model is held against a transient of the transistors driven by the
       traps' seeded series.
     - ``model_flicker``, written in ``signoff/dryreset_pair.toml`` ahead of
       its bench, stands on the pending list until the flicker model is
       built. Not built in this revision.
   * - R21
     - Switched mode added 1.5 us before the reset crossing, and fd's leakage
       at ff read about -5 steps as a mode difference; a sample request
       during the pixel reset drops the reset code unseen.
     - high
     - A sample request runs the same preparation in plain mode with colhigh
       held low. The pixel reset must end before sample rises, a timing
       requirement of the datasheet.
     - ``switched_agreement`` (both modes in one run, latch idle),
       ``bias_history`` (the sequencer at the pair's counts) and
       ``reset_before_sample`` in the conversion bench. Met: switched minus plain -0.041 to -0.022 steps, 0 failures at the pair's counts, no reset during an off phase.
   * - R22
     - Views existed for leaves and whole circuits that nobody places.
     - medium
     - The readouts are drawn with a LEF and symbols.
     - Not built in this revision; the drawn leaves and the readouts' views
       stand on the pending list.
   * - S11
     - The conversion bench took its zero half a period before az opens,
       120 ns before azh freezes the comparator's zero, so the lags at ss
       read 41.5 and 40.9 ns instead of about 30 ns.
     - medium
     - The zero is the mean of the column and the ramp over the clock period
       that ends 1 ns before azh opens, and the column is read as its
       one-period mean at each crossing (doc/failures/conversion-zero-reference.md).
     - ``edges_typical``, ``function_typical`` and ``function``. Met: latched edges 22.3 to 31.5 ns at tt, code error -0.27 to +0.89 steps over the corners; the latest edge at ss, 1.62 V, 105 C reads 34.6 ns.
   * - S12
     - At the default abstol of 1 pA the function row at ff read -0.99 steps
       and 0.01 steps at 1e-14, a reset code apart. The row's figure is also
       nearly all quantization.
     - medium
     - The bench runs at abstol 1e-14, and the project's row
       ``function_systematic`` gives the double-sampled error with the
       quantization removed (doc/failures/conversion-bench-tolerance.md,
       doc/failures/conversion-systematic-measure.md).
     - ``function`` and ``function_systematic`` at every corner. Met: ``function_systematic`` +0.05 to +0.46 steps over the corners, the larger figure on the full-scale row.
   * - S13
     - ``wakeup_column`` read the column 1 ns before az opens with a pixel at
       the bottom of the swing, while the zero is frozen at azh opening.
     - medium
     - The column is judged 1 ns before azh opens, with two macros on one
       bench, one pixel at the bottom of the swing and one at mid-swing.
     - ``wakeup_column``. Met: 0.60, 0.33 and 0.75 mV at tt, ss and ff. At ff, 1.98 V, 105 C with high passives it reads 1.49 mV and stays pending.
   * - S14
     - The held tail stepped with the az and azh edges, +1.5%, +0.9% and
       +1.7% while the ramps were compared, because the extracted core
       coupled az, azhb, settle, settleb and pdb onto vhold.
     - medium
     - vhold is screened from the switch lines by a vdd plate and wire in
       layout/comparator.py, and the row reads the held tail while the ramps
       are compared (doc/failures/extracted-vhold-coupling.md).
     - ``wakeup_tail_hold``. Met: coupling from az 0.016 fF (was 0.78 fF), held tail +0.49%, -0.12% and +0.65% while the ramps are compared.
   * - S15
     - The standby bench never reset its pixel; a row ends with the pixel
       reset and its column floating up on the follower.
     - medium
     - The bench runs a short row with the pixel reset and averages the
       second microsecond of power-down (doc/failures/standby-row-end.md).
     - ``standby`` at ff. Met: 108.1 nA at ff, 1.98 V, 105 C (296 nA over the first microsecond after pd).
   * - S16
     - A shared bias at the single column's current pulled two held tails
       from vdd too slowly: the tail was frozen 59.8% low at ss.
     - high
     - ``bias_pair`` runs twice the core current at the same current
       density, with an lvt start-up kick for the cold start
       (doc/failures/pair-shared-bias-slew.md).
     - ``pair_tail_hold`` and ``pair_bias_startup`` at every corner. Met: held tail +0.38%, -0.20% and +0.63%, start-up 220, 325 and 154 ns.
   * - S17
     - A pfet pull-up to vdd lifted a bright column's gate 0.215 V above vdd
       at ss, and a floating column drew 215 nA from the pair 1 us into
       power-down.
     - high
     - An nfet lift stops a threshold below vdd, and a pfet park switch holds
       the columns at vdd in power-down (doc/failures/pair-lift-and-park.md).
     - ``gate_excursion_high`` and ``pair_standby``. Met: highest gcol 0.42 V below vdd at ss, 32.6 nA at ff.
   * - S18
     - A pixel released in power-down read 150 mV of signal while dark, and a
       soft reset that started above the reset drain ended 9 mV above one
       that started below it.
     - medium
     - The pair's benches release the pixels while the followers carry their
       row current, after a reset as long as the row's own
       (doc/failures/pair-dark-release.md).
     - ``pair_function`` with column b dark. Met: both columns' code errors, the dark one included, -0.35 to +0.71 steps over the corners.
