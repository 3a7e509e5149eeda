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

The figures below are read from the sign-off runs of commit 49cf815 (`signoff run signoff/dryreset.toml` and `signoff run signoff/comparator.toml` on eight cores); the two-core CI run of commit 082c600 under CI time printed the same figures, value for value. In every dryreset bench the comparator is simulated from the capacitance extraction of its drawn core, and every other block (pixel, column load, bias, the kit's buffers and nand2) from its schematic with junction areas. The sign-off's own table calls these figures "on the schematic" because some cells have no layout; the From column says what each figure comes from. The model row is the exception: its bench changed in commit 2137600, and its figures come from that commit's model run (`make histograms`), on the pixel's schematic. The two-core CI run of commit 52fe416 under CI time printed the same model figures, and every other figure equal, value for value, to those of 49cf815. Where a row runs at several corners the table gives tt, ss and ff.

That run printed `SIGNOFF PASS` for the comparator and `SIGNOFF PASS` for dryreset. Every row of the specification is met at every corner on the extracted core; only the stretch goal for the noise is missed at ff, and it gates nothing.

| Row | Limit | tt | ss | ff | From | State |
|---|---|---|---|---|---|---|
| Comparator noise at the column, 105 C (`noise`) | at most 400 uV | 238.7 uV | 204.3 uV | 312.7 uV | extracted core, estimate from .noise and a transient | met |
| Residual offset, \|mean\| + 3 sigma of 30 samples (`offset`) | within 3 mV | 1.19 mV | 1.17 mV | 2.22 mV | extracted core | met |
| Delay, ramp crossing to latched output (`delay`) | at most 40 ns | 29.4 ns | 35.3 ns | 21.6 ns | extracted core | met |
| Delay at ss, 1.62 V, 105 C (`delay_slow_hot`, the project's row) | at most 40 ns | | 34.1 ns | | extracted core | met |
| Wake-up to the first valid decision (`wakeup`) | at most 2 us | 1.56 us | 1.57 us | 1.58 us | extracted core | met |
| Power-down current, ff, 1.98 V, 105 C (`standby`) | at most 200 nA | | | 77.6 nA | extracted core | met |
| Active power, tt (`power`) | at most 100 uW | 87.2 uW | | | extracted core | met |
| Column swing, ss, 1.62 V, -40 C (`column_swing`) | at least 200 mV | | 264 mV | | schematic (no comparator in the bench) | met |
| Model reset noise against transistors (`model_reset_noise`) | within 10% | -1.6% | -5.5% | -3.2% | model against the pixel's schematic, bench of commit 2137600 | met |
| Double-sampled code error, typical (`function_typical`) | within 1 step | +0.36 to +0.58 steps | | | extracted core | met |
| Latched edges after their crossings, typical (`edges_typical`) | -10 to 40 ns | 20.5 to 34.0 ns | | | extracted core | met |
| Double-sampled code error, every corner (`function`) | within 1 step | +0.36 to +0.58 | -0.34 to +0.74 | -0.99 to -0.99 | extracted core | met, little margin at ff |
| Auto-zero loop phase margin, closed-loop method (`autozero_stability`) | at least 60 deg | 87.2 deg | 87.5 deg | 86.9 deg | extracted core | met |
| Bias start-up, worst of three runs (`bias_startup`) | at most 1000 ns | 469 ns | 477 ns | 259 ns | schematic (bias alone) | met |
| Sequencer bench and reset test | 0 failures, 0 unknown outputs | 0, 0 | | | RTL in Icarus | met |
| Sequencer through the stock flow | no violation, no negative slack | 0 violations, setup +0.74 ns, hold +0.18 ns | | | flow's slow and fast corners | met |
| Stretch: comparator noise | at most 300 uV | 238.7 uV | 204.3 uV | 312.7 uV | extracted core | missed at ff (gates nothing) |

The project's own rows from the design review are met in the same run: the systematic offset with mismatch off (+0.10, +0.15 and -0.05 mV at tt, ss and ff, limit 0.3 mV), the column's distance from final at az opening (0.95 mV at ss, limit 1 mV, met with little margin), the held tail against the settled bias (+0.70% at ff, limit 1%), settle falling 460 ns before az opens (at least 100 ns), no latch clock edge while zeroing or in power-down, q low at each ready edge, the preamp tail current (14.1 uA at ss, at least 8 uA) and the latch clock order through d_cosim. The comparator's own configuration reads its trip point on the extracted core alone at +0.15, +0.23 and +0.03 mV (tt, ss, ff; its own limit 0.3 mV), and the symmetry of its extraction: 79.5 and 79.2 fF of wiring on gcol and gramp (0.32% apart, its own limit 2%), Ccol and Cramp of 826.6 fF each (ratio 1.000), and 21.0 fF on out against 9.6 fF on ref, which Chold balances with out's drains. Magic's and KLayout's DRC find no error and netgen's LVS matches. The core is 65.7 by 143.0 um (9393 um2).

The offset at ff was met by the levers that a split of its sigma pointed to: the latch's cross-coupled devices, which carried most of it on the extracted core, and eight input units a side for the column divider. Taking Cout off out bought back the delay, and the delay margin bought a tail of ten units instead of fourteen, which brought the power from 97.4 to 87.2 uW. The shares, the ten recorded attempts and the power breakdown by net are in doc/failures/offset-mismatch-ff.md and doc/failures/active-power-extracted.md. The larger input capacitors then kicked the column at wake-up, and az now closes as the discharge starts (doc/failures/wakeup-column-kick.md).

Four planted faults are rerun by the sign-off in a copy of the project, and each must fail its check: a disconnected bias start-up device (`bias_startup`), a sequencer that moves latch_en on the rising clock edge (`sequencer_bench`), a pixel follower drawn 0.8 um wide instead of 8 um (`column_swing`), which also moves the model's C2 from 5.1 to 0.5 fF, and, in the comparator's configuration, a pair finger whose gate the layout script straps to gramp (caught by LVS). All four were caught. The runs at the crossings of the specification's ranges are in doc/corner_crossings.md, every bench rerun on the extracted core of commit 49cf815 and the model's again with the bench of commit 2137600. Three cases miss there and stay on the pending list with their figures: at ss, 1.62 V, 105 C the latest latched edge of the conversion falls 40.05 ns after its crossing against the typical row's 40 ns (`crossing_edges_ss_hot`); at ff, 1.98 V, 105 C with high passives the active power reads 109.7 uW against the typical row's 100 uW (`crossing_power_ff_passive_high`) and the column stands 1.66 mV from its level when az opens, against 1 mV (`crossing_wakeup_column_ff_passive_high`). The specification holds the latched edges and the power at tt only, where both are met. The reset-noise model also ran at all twelve crossings of process, supply (1.62, 1.98 V) and temperature (-40, 105 C) with `make crossings-model`, and reads -5.5% to -1.2% against the transistors. Before the release transient of its bench was mended, three of the twelve read +18% to +22% (doc/failures/model-release-step.md). The model's double-sampled histograms (`make histograms`, 10^6 conversions a corner) are in doc/cds_histograms.md.

![Two rows at typical](doc/conversion_tt.png)

The plot is the typical conversion of the sign-off run of commit 49cf815, drawn by scripts/plot_conversion.py (`make plots` draws it from the last sign-off run in build/).

### CI time

`.ci/run` on a clean clone of commit 082c600 with an empty HOME took 25.0 minutes pinned to two cores (`taskset -c 0,1 bash .ci/run`, 49 CPU-minutes of user and system time) on an eight-core machine, and ended green: `SIGNOFF PASS comparator` and `SIGNOFF PASS dryreset`, with every figure equal to those of the eight-core sign-off runs of commit 49cf815 above. That is within the 60 minutes that a two-core run must meet and within the specification's aim of 30 minutes. The previous revision's clean clone of commit 04f406e took 25.2 minutes in the same way. The clean clone of commit 52fe416 took 24.4 minutes in the same way and ended green, with `SIGNOFF PASS comparator` and `SIGNOFF PASS dryreset`. At that commit the model bench measures the release on two more columns and runs two more `.noise` analyses. The run's CPU time was not summed; each of the model's three run folders spans about 19 s, first file to last.

The table gives each bench's minutes in the two-core run of 082c600, summed over its runs from each run folder's first to its last file (one ngspice run a core, so close to CPU time).

| Bench | Runs | Minutes, two-core run | Seconds a run |
|---|---|---|---|
| offset | 93 | 25.3 | 16.3 |
| conversion | 3 | 12.3 | 247 |
| delay | 4 | 2.2 | 32 |
| flow | 1 | 1.8 | 111 |
| wakeup | 3 | 1.5 | 30 |
| noise | 3 | 1.5 | 30 |
| cosim_smoke | 3 | 1.0 | 20 |
| model | 3 | 0.9 | 19 |
| core (comparator configuration) | 3 | 0.9 | 18 |
| active, standby, column, startup, stability, sequencer, symmetry | 11 | 0.8 | under 18 |

The rest of the run (installing, building, the tests, DRC, LVS, extraction and the planted faults) took under two minutes. The conversion bench's three runs are the longest single runs.

## Getting started

The project needs the machine's EDA tools (ngspice 45 with its d_cosim Icarus interface, Icarus Verilog, OpenROAD-flow-scripts for the sequencer flow), the SKY130 PDK under `$PDK_ROOT`, and the sign-off command `signoff`. `signoff` is the project's sign-off: it runs every bench at the specification's corners and holds each figure to its limit. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`.

On a fresh machine, this converts two rows at typical and prints both codes of each row (`code_signal`, `code_reset`) with the checks of the run:

    make conversion

This installs the Python packages, builds the sequencer and passes the tests (the measurement scripts, the model and the sequencer's Icarus benches):

    make test

`make signoff` runs the whole sign-off, and `.ci/run` does all of it from a clean build, as CI does. After a sign-off run, `make histograms` runs the model's double-sampled histograms at every corner with that run's comparator figures and rewrites doc/cds_histograms.md and its plot.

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
