# dryreset

dryreset is a column-comparator macro for the single-slope ADC of a 3T-pixel imager in SKY130. It holds one pixel, its 2 pF column line with a cascoded NMOS load, a beta-multiplier bias, an auto-zeroed PMOS-input preamp with MIM capacitors, a StrongARM latch and a SystemVerilog sequencer. The comparator and its bias power down between rows and wake within 2 us.

The noise of the comparator is estimated with the sampled-charge method. Each phase of the auto-zero (az closed, az open with azh closed, compare) gets its own `.noise` run, and the noise sampled when a switch opens is referred to the column through the input divider and the preamp gain. The pixel's reset noise is modelled the same way: the charge noise rho*kT*(C1+C2+dC) is sampled while the reset is on and lands on C1+(1-Av)C2, where C2 is the follower's bootstrapped gate capacitance (Accurate Simulation and Modeling of Reset Noise in 3T CMOS Active Pixels, Section III).

```
 vrst  rst                                          ramp
   |    |                                             |
 [pixel3t]--col--+--[column_load]--discharge    Cramp =|=
   |  sel        |        | vbn vbc                   |
  fd (bench PD)  +--Ccol =|=--gcol-[preamp]-----gramp-+
                           |        |   | out--Cout=|=   Chold
 [bias]--vbp,vbn,vbc       +--az----+   +--azh------=|=--ref
   | pd                                 |                |
 [sequencer]--pd discharge az azh       +--[strongarm]---+--SR--q
   latch_en ready     clk,latch_en--nand2--clkb--^
```

## Results

Every figure below is from the schematic (every block as transistors with junction areas and estimated wire loads, simulated in ngspice 45), as read by the sign-off run of `.ci/run` on a clean clone (`signoff run signoff/dryreset.toml`), unless the row says otherwise. The comparator core is not drawn yet, so no figure comes from an extracted layout. The worst corner is given where a row runs at several. The verdict of that run is `SIGNOFF OPEN`: everything that failed is on the pending list.

| Row | Limit | Figure | Worst at | State |
|---|---|---|---|---|
| Comparator noise at the column, 105 C (`noise`) | at most 400 uV | 423 to 512 uV | ff | open, estimate from .noise |
| Residual offset, \|mean\| + 3 sigma of 30 samples (`offset`) | within 3 mV | 1.27 (tt), 1.39 (ss), 2.47 mV (ff) | ff | met |
| Delay, ramp crossing to latched output (`delay`) | at most 40 ns | 37.1 ns | tt | met |
| Delay at ss, 1.62 V, 105 C, a crossing of the ranges (`delay_slow_hot`, the project's row) | at most 40 ns | 40.7 ns | ss, 105 C | open |
| Wake-up to the first valid decision (`wakeup`) | at most 2 us | 1.29 us | ss | met |
| Power-down current, ff, 1.98 V, 105 C (`standby`) | at most 200 nA | 88.8 nA | ff | met |
| Active power, tt (`power`) | at most 100 uW | 78.4 uW | tt | met |
| Column swing, ss, 1.62 V, -40 C (`column_swing`) | at least 200 mV | 264 mV | ss | met |
| Model reset noise against transistors (`model_reset_noise`) | within 10% | -0.3% (tt), +49% (ss), -2.1% (ff) | ss | open, model against schematic |
| Double-sampled code error, typical (`function_typical`) | within 1 step | -0.78 steps | tt | met |
| Latched edges after their crossings, typical (`edges_typical`) | -10 to 40 ns | 28 to 36 ns | tt | met |
| Double-sampled code error, every corner (`function`) | within 1 step | -0.78 to +0.13 steps | tt | met |
| Auto-zero loop phase margin (`autozero_stability`) | at least 60 deg | 63.6 deg | ss | met |
| Bias start-up, worst of three runs (`bias_startup`) | at most 1000 ns | 477 ns | ss | met |
| Sequencer bench and reset test | 0 failures, 0 unknown outputs | 0, 0 | RTL in Icarus | met |
| Sequencer through the stock flow | no violation, no negative slack | 0 violations, setup +0.72 ns, hold +0.32 ns | flow's slow and fast corners | met |
| Stretch: comparator noise | at most 300 uV | 512 uV | ff | missed (gates nothing) |

The conversion bench converts two rows back to back, the first with about 200 mV of signal. At tt the codes are 12 and 225 for the first row and 12 and 51 for the second, against column differences of 213.6 and 39.8 steps. The project's own rows from the design review are met in the same run: the systematic offset with mismatch off (at most 0.3 mV), the column's distance from final at az opening (at most 1 mV, 0.63 mV at ff), no latch clock edge while zeroing or in power-down, q low at each ready edge, the preamp tail current (at least 8 uA) and the latch clock order through d_cosim.

Two planted faults are rerun by the sign-off in a copy of the project, and each must fail its row: a disconnected bias start-up device (`bias_startup`) and a sequencer that moves latch_en on the rising clock edge (`sequencer_bench`). Both were caught in the last run. The runs at the crossings of the specification's ranges are in doc/corner_crossings.md.

![Two rows at typical](doc/conversion_tt.png)

The plot is drawn by `make plots` (scripts/plot_conversion.py) from the typical run of `make conversion`.

## Getting started

The project needs the machine's EDA tools (ngspice 45 with its d_cosim Icarus interface, Icarus Verilog, OpenROAD-flow-scripts for the sequencer flow), the SKY130 PDK under `$PDK_ROOT`, and the sign-off command `signoff`. `signoff` is the project's sign-off: it runs every bench at the specification's corners and holds each figure to its limit. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`.

On a fresh machine, this converts two rows at typical and prints both codes of each row (`code_signal`, `code_reset`) with the checks of the run:

    make conversion

This installs the Python packages, builds the sequencer and passes the tests (the measurement scripts, the model and the sequencer's Icarus benches):

    make test

`make signoff` runs the whole sign-off, and `.ci/run` does all of it from a clean build, as CI does.

## Layout of the project

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top level `dryreset.spice` |
| rtl/, tb/ | the sequencer and its Icarus benches |
| benches/ | ngspice decks, one a figure, and the d_cosim hookup of the sequencer |
| meas/ | the measurements that read the benches' waveforms |
| model/ | the pixel reset-noise model and its command bench |
| flow/ | the sequencer through the kit's stock OpenROAD flow |
| sizing/ | gm/ID and delay sweeps, run by hand with `sizing/run.sh` |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the datasheet, the design review and the notes on design failures |
| tests/ | pytest tests, their inputs and the planted faults |
