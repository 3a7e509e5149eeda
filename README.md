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

RESULTS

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
