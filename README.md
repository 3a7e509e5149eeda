# dryreset

dryreset is a column-comparator macro for the single-slope ADC of a 3T-pixel imager in SKY130. It holds one pixel, its 2 pF column line with a cascoded NMOS load, a beta-multiplier bias, an auto-zeroed PMOS-input preamp with MIM capacitors, a StrongARM latch and a SystemVerilog sequencer. The comparator and its bias power down between rows and wake within 2 us.

The noise of the comparator is estimated with the sampled-charge method. Each phase of the auto-zero (az closed, az open with azh closed, compare) gets its own `.noise` run. The charge sampled on the gates when az opens is referred to the column by a transient that places a known charge there and measures the shift of the trip point, which Chold's tracking of the output all but cancels. The output noise frozen on Chold and the compare-phase noise are referred through the column-to-output gain. The preamp's tail bias is held on a capacitor from before auto-zero to the end of the row, so the bias line's noise is the same in the sample and in the comparison. The pixel's reset noise is modelled the same way: the charge noise rho*kT*(C1+C2+dC) is sampled while the reset is on and lands on C1+(1-Av)C2, where C2 is the follower's bootstrapped gate capacitance (Accurate Simulation and Modeling of Reset Noise in 3T CMOS Active Pixels, Section III).

```
 vrst  rst                                          ramp
   |    |                                             |
 [pixel3t]--col--+--[column_load]--discharge    Cramp =|=
   |  sel        |        | vbn vbc                   |
  fd (bench PD)  +--Ccol =|=--gcol-[preamp]-----gramp-+
                           |        |   | out--Cout=|=   Chold
 [bias]--vbp--settle--hold +--az----+   +--azh------=|=--ref
   | pd  vbn,vbc                        |                |
 [sequencer]--pd settle discharge az azh+--[strongarm]---+--SR--q
   latch_en ready     clk,latch_en--nand2--clkb--^
```

## Results

Every figure below is from the schematic (every block as transistors with junction areas and estimated wire loads, simulated in ngspice 45), as read by the sign-off run of this revision (`signoff run signoff/dryreset.toml`, the run that `.ci/run` makes), unless the row says otherwise. The comparator core is not drawn yet, so no figure comes from an extracted layout, although the specification asks for the noise and delay rows on the extracted core. The worst corner is given where a row runs at several. The verdict of that run is `SIGNOFF PASS` on the schematic. The drawn core, its checks and its planted layout fault stay on the pending list in `signoff/pending` (`core_layout`, `fault_layout`), and the sign-off does not see them.

| Row | Limit | Figure | Worst at | State |
|---|---|---|---|---|
| Comparator noise at the column, 105 C (`noise`) | at most 400 uV | 172 (ss), 203 (tt), 261 uV (ff) | ff | met on the schematic, estimate from .noise and a transient |
| Residual offset, \|mean\| + 3 sigma of 30 samples (`offset`) | within 3 mV | 1.35 (tt), 1.26 (ss), 1.92 mV (ff) | ff | met |
| Delay, ramp crossing to latched output (`delay`) | at most 40 ns | 30.3 (tt), 32.1 (ss), 22.0 ns (ff) | ss | met on the schematic |
| Delay at ss, 1.62 V, 105 C, a crossing of the ranges (`delay_slow_hot`, the project's row) | at most 40 ns | 33.0 ns | ss, 105 C | met on the schematic |
| Wake-up to the first valid decision (`wakeup`) | at most 2 us | 1.49 us | ss | met |
| Power-down current, ff, 1.98 V, 105 C (`standby`) | at most 200 nA | 79.9 nA | ff | met |
| Active power, tt (`power`) | at most 100 uW | 81.6 uW | tt | met |
| Column swing, ss, 1.62 V, -40 C (`column_swing`) | at least 200 mV | 264 mV | ss | met |
| Model reset noise against transistors (`model_reset_noise`) | within 10% | -0.3% (tt), -0.5% (ss), -2.2% (ff) | ff | met, model against schematic |
| Double-sampled code error, typical (`function_typical`) | within 1 step | +0.17 to +0.35 steps | tt | met |
| Latched edges after their crossings, typical (`edges_typical`) | -10 to 40 ns | 26 to 30 ns | tt | met |
| Double-sampled code error, every corner (`function`) | within 1 step | -0.80 to +0.58 steps | ff | met |
| Auto-zero loop phase margin (`autozero_stability`) | at least 60 deg | 76.8 deg | ss | met |
| Bias start-up, worst of three runs (`bias_startup`) | at most 1000 ns | 477 ns | ss | met |
| Sequencer bench and reset test | 0 failures, 0 unknown outputs | 0, 0 | RTL in Icarus | met |
| Sequencer through the stock flow | no violation, no negative slack | 0 violations, setup +0.74 ns, hold +0.17 ns | flow's slow and fast corners | met |
| Stretch: comparator noise | at most 300 uV | 261 uV | ff | met on the schematic (gates nothing) |

The conversion bench converts two rows back to back, the first with about 200 mV of signal. At tt the codes are 11 and 225 for the first row and 11 and 51 for the second, against column differences of 213.7 and 39.8 steps. The project's own rows from the design review are met in the same run: the systematic offset with mismatch off (-0.10 mV at ff, limit 0.3 mV), the column's distance from final at az opening (0.14 mV at tt, limit 1 mV), the held tail against the settled bias (+0.78% at tt, limit 1%), settle falling 460 ns before az opens (at least 100 ns), no latch clock edge while zeroing or in power-down, q low at each ready edge, the preamp tail current (19.7 uA at ss, at least 8 uA) and the latch clock order through d_cosim.

Three planted faults are rerun by the sign-off in a copy of the project, and each must fail its row: a disconnected bias start-up device (`bias_startup`), a sequencer that moves latch_en on the rising clock edge (`sequencer_bench`) and a pixel follower drawn 0.8 um wide instead of 8 um (`column_swing`), which also moves the model's C2 from 5.1 to 0.5 fF. All three were caught in the last run. The runs at the crossings of the specification's ranges are in doc/corner_crossings.md. One case misses there and stays on the pending list (`model_crossing_ss_hot`): at ss, 1.62 V, 105 C the reset-noise model reads +22.1% against the transistors. The model's double-sampled histograms (`make histograms`, 10^6 conversions a corner) are in doc/cds_histograms.md.

![Two rows at typical](doc/conversion_tt.png)

The plot is drawn by `make plots` (scripts/plot_conversion.py) from the typical conversion of the last sign-off run.

## Getting started

The project needs the machine's EDA tools (ngspice 45 with its d_cosim Icarus interface, Icarus Verilog, OpenROAD-flow-scripts for the sequencer flow), the SKY130 PDK under `$PDK_ROOT`, and the sign-off command `signoff`. `signoff` is the project's sign-off: it runs every bench at the specification's corners and holds each figure to its limit. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`.

On a fresh machine, this converts two rows at typical and prints both codes of each row (`code_signal`, `code_reset`) with the checks of the run:

    make conversion

This installs the Python packages, builds the sequencer and passes the tests (the measurement scripts, the model and the sequencer's Icarus benches):

    make test

`make signoff` runs the whole sign-off, and `.ci/run` does all of it from a clean build, as CI does. After a sign-off run, `make histograms` runs the model's double-sampled histograms at every corner with that run's comparator figures and rewrites doc/cds_histograms.md and its plot.

## Layout of the project

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top level `dryreset.spice` |
| rtl/, tb/ | the sequencer and its Icarus benches |
| benches/ | ngspice decks, one a figure, and the d_cosim hookup of the sequencer |
| meas/ | the measurements that read the benches' waveforms, and the stability command bench |
| model/ | the pixel reset-noise model, its command bench and the CDS histograms |
| flow/ | the sequencer through the kit's stock OpenROAD flow |
| sizing/ | gm/ID and delay sweeps, run by hand with `sizing/run.sh`, and the configuration for the runs at the crossings |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the datasheet, the design review and the notes on design failures |
| tests/ | pytest tests, their inputs and the planted faults |
