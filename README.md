# dryreset

dryreset is a column-comparator macro for the single-slope ADC of a 3T-pixel imager in SKY130. It holds one pixel, its 2 pF column line with a cascoded NMOS load, a beta-multiplier bias, an auto-zeroed PMOS-input preamp with MIM capacitors, a StrongARM latch and a SystemVerilog sequencer. The comparator and its bias power down between rows and wake within 2 us.

The noise of the comparator is estimated with the sampled-charge method. Each phase of the auto-zero (az closed, az open with azh closed, compare) gets its own `.noise` run. The charge sampled on the gates when az opens is referred to the column by a transient that places a known charge there and measures the shift of the trip point, which Chold's tracking of the output all but cancels. The output noise frozen on Chold and the compare-phase noise are referred through the column-to-output gain. The preamp's tail bias is held on a capacitor from before auto-zero to the end of the row, so the bias line's noise is the same in the sample and in the comparison. The pixel's reset noise is modelled the same way: the charge noise rho*kT*(C1+C2+dC) is sampled while the reset is on and lands on C1+(1-Av)C2, where C2 is the follower's bootstrapped gate capacitance (Accurate Simulation and Modeling of Reset Noise in 3T CMOS Active Pixels, Section III). Where the reset's pole comes down near the follower's, the column follows part of fd's noise, and that part lands with C1+(1-Av)C2+dC instead.

```
 vrst  rst                                          ramp
   |    |                                             |
 [pixel3t]--col--+--[column_load]--discharge    Cramp =|=
   |  sel        |        | vbn vbc                   |
  fd (bench PD)  +--Ccol =|=--gcol-[preamp]-----gramp-+
                           |        |   | out            Chold
 [bias]--vbp--settle--hold +--az----+   +--azh------=|=--ref
   | pd  vbn,vbc                        |                |
 [sequencer]--pd settle discharge az azh+--[strongarm]---+--SR--q
   latch_en ready     clk,latch_en--nand2--clkb--^
```

## Results

The figures below are read from the sign-off runs of commit 74d38b0 (`signoff run signoff/comparator.toml`, then `signoff run signoff/dryreset.toml`, pinned to three cores of an eight-core machine). In every dryreset bench the comparator is simulated from the capacitance extraction of its drawn core, and every other block (pixel, column load, bias, the kit's buffers and nand2) from its schematic with junction areas. The sign-off's own table calls these figures "on the schematic" because some cells have no layout; the From column says what each figure comes from. The model row comes from the same run, on the pixel's schematic. Where a row runs at several corners the table gives tt, ss and ff.

That run printed `SIGNOFF PASS` for the comparator and `SIGNOFF PASS` for dryreset. Every row of the specification is met at every corner on the extracted core; only the stretch goal for the noise is missed at ff, and it gates nothing.

| Row | Limit | tt | ss | ff | From | State |
|---|---|---|---|---|---|---|
| Comparator noise at the column, 105 C (`noise`) | at most 400 uV | 238.7 uV | 204.2 uV | 312.7 uV | extracted core, estimate from .noise and a transient | met |
| Residual offset, \|mean\| + 3 sigma of 30 samples (`offset`) | within 3 mV | 1.20 mV | 1.18 mV | 2.18 mV | extracted core | met |
| Delay, ramp crossing to latched output (`delay`) | at most 40 ns | 29.4 ns | 35.3 ns | 21.6 ns | extracted core | met |
| Delay at ss, 1.62 V, 105 C (`delay_slow_hot`, the project's row) | at most 40 ns | | 34.2 ns | | extracted core | met |
| Wake-up to the first valid decision (`wakeup`) | at most 2 us | 1.56 us | 1.57 us | 1.59 us | extracted core | met |
| Power-down current after a row, ff, 1.98 V, 105 C (`standby`) | at most 200 nA | | | 108.1 nA | extracted core | met |
| Active power, tt (`power`) | at most 100 uW | 86.7 uW | | | extracted core | met |
| Column swing, ss, 1.62 V, -40 C (`column_swing`) | at least 200 mV | | 264 mV | | schematic (no comparator in the bench) | met |
| Model reset noise against transistors (`model_reset_noise`) | within 10% | -1.6% | -5.5% | -3.1% | model against the pixel's schematic | met |
| Double-sampled code error, typical (`function_typical`) | within 1 step | +0.16 to +0.89 steps | | | extracted core | met |
| Latched edges after their crossings, typical (`edges_typical`) | -10 to 40 ns | 22.3 to 31.5 ns | | | extracted core | met |
| Double-sampled code error, every corner (`function`) | within 1 step | +0.16 to +0.89 | +0.69 to +0.77 | -0.27 to +0.72 | extracted core | met |
| Auto-zero loop phase margin, closed-loop method (`autozero_stability`) | at least 60 deg | 87.2 deg | 87.5 deg | 86.9 deg | extracted core | met |
| Bias start-up, worst of three runs (`bias_startup`) | at most 1000 ns | 469 ns | 477 ns | 259 ns | schematic (bias alone) | met |
| Sequencer bench and reset test | 0 failures, 0 unknown outputs | 0, 0 | | | RTL in Icarus | met |
| Sequencer through the stock flow | no violation, no negative slack | 0 violations, setup +0.73 ns, hold +0.16 ns | | | flow's slow and fast corners | met |
| Stretch: comparator noise | at most 300 uV | 238.7 uV | 204.2 uV | 312.7 uV | extracted core | missed at ff (gates nothing) |

The project's own rows from the design review are met in the same run:
- the systematic offset with mismatch off: +0.15, +0.16 and -0.10 mV at tt, ss and ff, limit 0.3 mV;
- the double-sampled code error with the quantization removed (`function_systematic`): +0.05 to +0.30, +0.05 to +0.39 and +0.12 to +0.46 steps, limit 0.5 steps, the larger figure each time on the full-scale first row;
- the column's distance from its final level when azh opens, the worse of a pixel at the bottom of the swing and one at mid-swing: 0.60, 0.33 and 0.75 mV, limit 1 mV;
- the held tail against the settled bias while the ramps are compared: +0.49%, -0.12% and +0.65%, limit 1%;
- settle falling 460 ns before az opens (at least 100 ns), no latch clock edge while zeroing or in power-down, q low at each ready edge, the preamp tail current (14.1 uA at ss, at least 8 uA) and the latch clock order through d_cosim.

The comparator's own configuration reads its trip point on the extracted core alone at +0.18, +0.23 and -0.02 mV (tt, ss, ff; its own limit 0.3 mV), and the symmetry of its extraction: 79.5 and 79.2 fF of wiring on gcol and gramp (0.35% apart, its own limit 2%), Ccol and Cramp of 826.6 fF each, and 21.0 fF on out against 9.6 fF on ref, which Chold balances with out's drains. Magic's and KLayout's DRC find no error and netgen's LVS matches. The core is 66.5 by 143.0 um (9507 um2).

A review of the landed revision read the sign-off's waveforms and found five of its measurements wrong, and this revision mends each at its cause:
- The conversion bench took its zero half a period before az opens, while the comparator's zero is frozen when azh opens. It now takes the column and the ramp as their means over the clock period that ends 1 ns before azh opens, and reads the column as its one-period mean at each crossing, because the latch steps it at every clock edge (doc/failures/conversion-zero-reference.md). That alone took 12 and 11 ns off the first row's lags at ss, and the latest edge at ss, 1.62 V, 105 C now falls 34.6 ns after its crossing, so that crossing is off the pending list.
- The conversion bench ran at ngspice's default abstol, which moved a reset code at ff. It now runs at abstol 1e-14 (doc/failures/conversion-bench-tolerance.md). `function_systematic` reads the latch's input at each evaluation to give the error without the quantization that the function rows carry (doc/failures/conversion-systematic-measure.md).
- `wakeup_column` read the column before az opened, on one pixel. It now reads it 1 ns before azh opens, on two pixels in one deck (doc/failures/wakeup-column-at-azh.md).
- The held tail stepped with the az and azh edges, because the extracted core coupled the switch lines onto vhold. layout/comparator.py now screens vhold with a vdd plate and wire, which took the coupling from az from 0.78 to 0.016 fF, and `wakeup_tail_hold` reads the held tail while the ramps are compared (doc/failures/extracted-vhold-coupling.md).
- The standby bench never reset its pixel. It now runs a short row with the pixel reset and averages the second microsecond of power-down, where the follower still lifts the floating column (doc/failures/standby-row-end.md).

The offset at ff was met by the levers that a split of its sigma pointed to: the latch's cross-coupled devices and eight input units a side for the column divider. The shares, the ten recorded attempts and the power breakdown by net are in doc/failures/offset-mismatch-ff.md and doc/failures/active-power-extracted.md.

Four planted faults are rerun by the sign-off in a copy of the project, and each must fail its check: a disconnected bias start-up device (`bias_startup`), a sequencer that moves latch_en on the rising clock edge (`sequencer_bench`), a pixel follower drawn 0.8 um wide instead of 8 um (`column_swing`), which also moves the model's C2, and, in the comparator's configuration, a pair finger whose gate the layout script straps to gramp (caught by LVS). All four were caught in the runs above. The runs at the crossings of the specification's ranges are in doc/corner_crossings.md. Two cases of the single column miss there and stay on the pending list with their figures: at ff, 1.98 V, 105 C with high passives the active power reads 109.2 uW against the typical row's 100 uW (`crossing_power_ff_passive_high`), and the column stands 1.49 mV from its level when azh opens, against 1 mV (`crossing_wakeup_column_ff_passive_high`). The specification holds the power at tt only, where it is met. The reset-noise model also ran at all twelve crossings of process, supply and temperature with `make crossings-model` at commit 2137600, and read -5.5% to -1.2% against the transistors (doc/failures/model-release-step.md). The model's double-sampled histograms (`make histograms`) are in doc/cds_histograms.md, from the figures of commit 49cf815.

![Two rows at typical](doc/conversion_tt.png)

The plot is the typical conversion of the sign-off run of commit 74d38b0, drawn by scripts/plot_conversion.py (`make plots` draws it from the last sign-off run in build/).

## Pair of columns

The second product is a pair of columns that share one bias, for an imager whose pixels are read two at a time, with switched biasing on each pixel's follower (The Effect of Switched Biasing on 1/f Noise in CMOS Imager Front-Ends, Sections III and IV). Before each of the two samples of a row, colhigh lifts both columns a threshold below vdd through an nfet in each column load, so the follower's source rises above its gate and the follower turns off for 80 cycles. A 14-cycle discharge then brings each column down from there, and the follower brings it up from below. Both samples see the same off, discharge and on counts, so the follower's slow traps start each sample from the same state. In plain mode the same preparation runs with colhigh held low, so the two modes differ only in the off phases. `readout_pair` is what you place under the array (two column loads, two comparator cores, one bias at twice the single column's core current and the kit drivers), and `dryreset_pair` adds the two pixels and their 2 pF column lines. The sequencer is the single column's with two more inputs (mode and sample) and one more output (colhigh), built with the pair's counts. The datasheet gives the ports, the operation and the timing requirement between the pixel reset and sample.

```
 rst sel (row lines, shared)            ramp, clk (shared)
   |   |                                  |
 [pixel3t a]--col_a--+--[readout_pair: column_load a, comparator a]--qout_a
 [pixel3t b]--col_b--+--[              column_load b, comparator b]--qout_b
                     |   [bias_pair, one for both; kit drivers]
 [sequencer]--pd settle discharge colhigh az azh latch_en ready
   enable mode sample
```

### Results of the pair

The pair has its own sign-off configuration, `signoff/dryreset_pair.toml`, of kind models with the single column's three corners. Its rows are the project's own, from the pair's plan and its design review, and none is a row of the specification. The figures below are read from `signoff run signoff/dryreset_pair.toml` at commit 74d38b0, pinned to three cores of an eight-core machine, which ended `SIGNOFF OPEN dryreset_pair` with only `model_flicker` open. As in the single column, both comparator cores are simulated from the capacitance extraction of the drawn core, and every other block (pixels, column loads, bias_pair, the kit's cells) from its schematic.

| Row (the project's own) | Limit | tt | ss | ff | State |
|---|---|---|---|---|---|
| Double-sampled code error of each column, switched mode, column a at full scale and column b dark (`pair_function`) | within 1 step | +0.29 to +0.71 | -0.22 to +0.42 | -0.35 to +0.54 | met |
| Column level at the two samples, switched minus plain, latch idle (`switched_agreement`) | within 0.2 steps | -0.031 | -0.022 | -0.041 | met |
| Follower Vgs less its threshold over each off phase, dark pixels (`follower_off`) | at most -0.3 V | -0.557 V | -0.498 V | -0.585 V | met |
| Lowest gcol through the second preparation (`gate_excursion_low`) | at least -0.2 V | 0.372 V | 0.442 V | 0.312 V | met |
| Highest gcol through the second preparation, above vdd (`gate_excursion_high`) | at most 0.2 V | -0.548 V | -0.421 V | -0.702 V | met |
| Column b's double-sampled level, column a's full-scale reset step against column a dark (`crosstalk`) | within 100 uV | 0.0 uV | 0.3 uV | -0.1 uV | met |
| Wake-up to the first valid decision of both columns (`pair_wakeup`) | at most 2 us | 1.683 us | 1.686 us | 1.703 us | met |
| Worse column's distance from its level at azh opening (`pair_wakeup_column`) | at most 1 mV | 0.65 mV | 0.54 mV | 0.73 mV | met |
| Held tail while the ramps are compared, against the shared bias (`pair_tail_hold`) | within 1% | +0.38% | -0.20% | +0.63% | met |
| Active power over a switched row (`pair_power`) | at most 175 uW | 154.0 uW | | | met |
| Power-down current after a row, 1.98 V, 105 C (`pair_standby`) | at most 200 nA | | | 32.6 nA | met |
| Bias start-up, worst of three runs (`pair_bias_startup`) | at most 1000 ns | 220 ns | 325 ns | 154 ns | met |
| Reset high in an off phase (`reset_before_sample`), q at the first ready (`pair_ready_state`) | 0 | 0 | 0 | 0 | met |
| Sequencer bench at the pair's counts (`bias_history`) | 0 failures | 0 | | | met |
| Model of the follower's flicker noise against transistors (`model_flicker`) | within 10% | | | | not built, pending |

The conversion bench also prints each column's double-sampled error with the quantization removed, read from the latch's input as the single column's `function_systematic` is. It reads -0.02 to +0.32 steps at tt, -0.02 to +0.55 at ss and -0.17 to +0.40 at ff (`signoff sim signoff/dryreset_pair.toml conversion` at commit 3c50ae0), the larger figure each time on the full-scale column. No row holds it for the pair. At ss it is above the 0.5 steps that the single column's project row holds. The full-scale column waits 3.3 us between its two conversions, twice as long as in the single column's bench, and its reset conversion runs with the gates about 0.16 V higher; which of the two sets the figure was not traced.

The pair shares one bias, but not the single column's: two held tails pulled from vdd at wake-up left the tail 59.8% low at ss with that bias, so `bias_pair` runs twice its core current at the same current density (doc/failures/pair-shared-bias-slew.md). The plan's pfet pull-up lifted a bright column's gate 0.215 V above vdd at ss, and a column floating in power-down drew 215 nA from the pair, so the column load lifts with an nfet and parks at vdd with a pfet (doc/failures/pair-lift-and-park.md). The pair's benches release the pixels while the followers carry their row current, since a pixel released in power-down reads 150 mV of signal while dark (doc/failures/pair-dark-release.md). The planted fault of the pair drives the park switch's gate with a buffer where the inverter belongs (tests/faults/park_gate_buffered.patch), and `gate_excursion_low` catches it at every corner (-0.51 to -0.46 V in its trial run).

The pair's short benches ran once at the crossings, outside CI (`signoff sim sizing/crossings_pair.toml follower modes standby startup wakeup`, commit 190317b). Every row is met there but one: at ff, 1.98 V, 105 C with high passives the worse column stands 1.45 mV from its level at azh opening, the single column's case with the same 68 cycles after the discharge, and it is on the pending list. `follower_off` reads -0.33 V at ff, 1.62 V, 105 C, its least margin. doc/corner_crossings.md gives every figure.

### CI time

`.ci/run` on a clean clone of commit 74d38b0 with an empty HOME, pinned to two cores (`taskset -c 0,1 bash .ci/run`) on an eight-core machine, ended green in 65.1 minutes with 124.6 CPU-minutes of user and system time: `SIGNOFF PASS comparator`, `SIGNOFF PASS dryreset` and `SIGNOFF OPEN dryreset_pair` with only `model_flicker` open, every figure equal to those above. That is over the 60 minutes that a two-core run must meet. For its first 28 minutes the sign-off runs that give the figures above ran on the other six cores of the same machine, and its runs read slower than the same benches alone (24 s an offset sample against 16.3 s in the two-core run of commit 082c600, and 411 s a single-column conversion against 320 to 331 s with three at once in doc/failures/conversion-bench-tolerance.md), so the unloaded time was not measured. A second two-core run, started on two other cores, was stopped to free the machine. The pair's configuration took 26 minutes of that run and 46.6 minutes of run time, over its budget of 40 CPU-minutes, and its conversion alone took 36.9 minutes (738 s a corner). The single column's configuration took 39 minutes.

The table gives each bench's minutes in that run, summed over its runs from each run folder's first to its last file (one ngspice run a core, so close to CPU time, but stretched by the other runs on the machine).

| Bench | Runs | Minutes, two-core run | Seconds a run |
|---|---|---|---|
| offset | 93 | 37.1 | 24 |
| pair conversion | 3 | 36.9 | 738 |
| conversion | 3 | 20.6 | 411 |
| wakeup, pair wakeup | 6 | 9.3 | 84 to 103 |
| delay | 4 | 2.9 | 44 |
| pair modes, and again for the planted fault | 6 | 4.2 | 53 |
| flow | 1 | 2.4 | 141 |
| noise | 3 | 2.1 | 42 |
| model | 3 | 1.7 | 34 |
| cosim_smoke | 3 | 1.5 | 30 |
| core (comparator configuration) | 3 | 1.4 | 29 |
| the rest (standby, active, column, startup, stability, follower, sequencer, symmetry) | 20 | 2.8 | under 50 |

The rest of the run (installing, building, the tests, DRC, LVS and extraction) took under two minutes. On eight cores or more `.ci/run` runs the pair's configuration beside the others on three eighths of the cores.

On eight cores, a plain `.ci/run` on a clean clone of commit 4140df4 with an empty HOME ended green in 18.8 minutes (129.8 CPU-minutes), with the pair's configuration on three of the cores and the others on five: `SIGNOFF PASS comparator`, `SIGNOFF PASS dryreset` and `SIGNOFF OPEN dryreset_pair` with only `model_flicker` open, every figure equal to those above. An earlier run of commit 63e94e0 that gave the pair half of the cores ended green in 20.5 minutes, with the pair done seven minutes before the others. Both eight-core runs took about as much CPU time as the two-core run (123.1 and 129.8 CPU-minutes against 124.6), so a two-core run on an idle machine would still take over 60 minutes. The offset bench's samples took 25 s each in the eight-core runs too, against 16.3 s in the two-core run of commit 082c600, and why was not traced. Commits after 4140df4 change only documents.

## Getting started

The project needs the machine's EDA tools (ngspice 45 with its d_cosim Icarus interface, Icarus Verilog, OpenROAD-flow-scripts for the sequencer flow), the SKY130 PDK under `$PDK_ROOT`, and the sign-off command `signoff`. `signoff` is the project's sign-off: it runs every bench at the specification's corners and holds each figure to its limit. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`.

On a fresh machine, this converts two rows at typical and prints both codes of each row (`code_signal`, `code_reset`) with the checks of the run:

    make conversion

This installs the Python packages, builds the sequencer and passes the tests (the measurement scripts, the model and the sequencer's Icarus benches):

    make test

`make signoff` runs the single column's sign-off, `signoff run signoff/dryreset_pair.toml` the pair's and `signoff run signoff/comparator.toml` the drawn core's, and `.ci/run` does all of it from a clean build, as CI does. With eight cores or more `.ci/run` runs the pair's configuration on three eighths of the cores beside the others. The pair's short benches at the crossings run with `signoff sim sizing/crossings_pair.toml follower modes standby startup wakeup --corner CORNER`. After a sign-off run, `make histograms` runs the model's double-sampled histograms at every corner with that run's comparator figures and rewrites doc/cds_histograms.md and its plot.

Two longer runs of the reset-noise model stay outside CI, and their results are in doc/corner_crossings.md:
- `make crossings-model` runs the model bench at the twelve crossings of process, supply and temperature, in build/crossings/model (about 5 CPU-minutes).
- `make release-noise-check` then releases 200 copies of the pixel on transient noise at five of those crossings, to check the bench's release transient (66 CPU-minutes, 17 minutes with four seeds at once).

## Layout of the project

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top level `dryreset.spice` |
| rtl/, tb/ | the sequencer and its Icarus benches, and the ramp control of the offset bench |
| benches/ | ngspice decks, one a figure, and the d_cosim hookup of the sequencer |
| meas/ | the measurements that read the benches' waveforms, and the stability command bench |
| model/ | the pixel reset-noise model, its command bench and the CDS histograms |
| flow/ | the sequencer through the kit's stock OpenROAD flow |
| layout/ | the gdstk script that draws the comparator core, and its plot |
| sizing/ | gm/ID and delay sweeps, run by hand with `sizing/run.sh`, and the configuration for the runs at the crossings |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the datasheet, the design review and the notes on design failures |
| tests/ | pytest tests, their inputs and the planted faults |
