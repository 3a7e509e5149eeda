# dryreset datasheet

dryreset is the column end of a single-slope ADC for a 3T-pixel imager in SKY130. One 3T pixel drives a 2 pF column line, which a cascoded NMOS sink loads. An auto-zeroed PMOS-input preamp with MIM input capacitors compares the column with a global ramp, and a StrongARM latch with an SR output decides at every edge of the 100 MHz clock. A beta-multiplier bias and the comparator power down between rows. A SystemVerilog sequencer wakes them, auto-zeroes the comparator and raises ready.

## Ports

| Port | Direction | Function |
|---|---|---|
| vrst | supply | Reset drain of the pixel, 1.0 V |
| rst | input | Pixel reset, active high |
| sel | input | Pixel select, active high |
| fd | analog | Photodiode node (the photodiode is outside the macro) |
| ramp | analog input | Global ramp, 0.1 mV/ns, through its 1 kOhm source |
| clk | input | 100 MHz clock |
| pd_in, settle_in, discharge_in, az_in, azh_in, latch_en | input | Sequencer outputs |
| qout | output | Decision, high once the ramp has crossed the column |
| vdd, vss | supply | 1.62 to 1.98 V |

The sequencer has the inputs clk, rst_n and enable, and the outputs pd, settle, discharge, az, azh, latch_en and ready. The comparator takes settle from the sequencer through a kit buffer inside the macro (settle_in at the top level).

## Operation

A row starts when enable rises. The sequencer releases pd, raises settle and waits 80 cycles for the bias. It pulses discharge for two cycles, so the column approaches the pixel's level from below through the follower. az and azh close at cycle 82. settle falls at cycle 90, and from then to the end of the row the preamp's tail gates are held on a 250 fF capacitor to vdd, so the bias line's noise is frozen and the zeroing loop settles on the held tail before az opens. az opens at cycle 136, and latch_en rises on the following falling edge, so Chold tracks the preamp output with the latch clocked. azh opens at cycle 148 and ready rises at cycle 150 (1.50 us), after the first evaluation. The counts are parameters of the sequencer (SETTLE_CYCLES, BIAS_CYCLES, AZ_OPEN, AZH_OPEN, READY).

The comparator is zeroed at the pixel's signal level. The counter then runs while the first ramp rises from 8 mV below the zeroed level through 48 steps, and stops at the first clock edge at which qout is high. The pixel is reset, the column rises to the reset level, and the second ramp converts it through up to 256 steps. One step is one clock period, or 1 mV of ramp. The difference of the two codes is the double-sampled pixel signal.

When enable falls, the sequencer drops latch_en and ready and asserts pd. In power-down the bias outputs are clamped, the held tail node is pulled to vdd, the column sink is off and the latch clock clkb rests high, so only the nand2's clock input moves with the clock.

## Blocks

| Block | File | Devices |
|---|---|---|
| pixel3t | ip/pixel3t.spice | nfet_01v8_lvt reset 0.42/0.15, follower 8/0.15, select 2/0.15 um |
| column_load | ip/column_load.spice | three cascoded nfet_01v8_lvt sink stacks, 1.5 uA at tt, and a 0.42/0.5 um discharge switch |
| bias | ip/bias.spice | beta multiplier with res_high_po, start-up device, power-down clamps |
| comparator | ip/comparator.spice, layout/comparator.py | 413 fF cap_mim_m3_1 input capacitors of four 7 x 7 um units with their top plates on the gates, 0.84/0.5 um auto-zero switches, tail-bias hold (settle transmission gate and 250 fF), Chold of three and Cout of two 12.7 fF units |
| preamp | ip/preamp.spice | pfet_01v8_lvt pair 36/1.2 um, nfet_01v8_lvt mirror 12/2 um, tail of fourteen pfet_01v8 2/1 um units |
| strongarm | ip/strongarm.spice | pfet_01v8_lvt input StrongARM, equal inverter buffers on both outputs, SR output |
| dryreset | ip/dryreset.spice | top level with the kit's drivers and the nand2 latch clock |
| sequencer | rtl/sequencer.sv | cycle counter, one falling-edge flop for latch_en |

## Comparator core layout

The comparator core (preamp, auto-zero switches and capacitors, tail-bias hold, latch and SR output) is drawn by `layout/comparator.py` with gdstk (`make layout` writes build/gds/comparator.gds, which is not committed). Its own sign-off configuration, `signoff/comparator.toml`, runs Magic's and KLayout's DRC, netgen's LVS against ip/comparator.spice and a capacitance-only extraction. Every bench of `signoff/dryreset.toml` simulates the comparator from that extraction.

The core measures 64.5 by 121.2 um, 7815 um2 (bounding box of the top cell, as the sign-off's `area_um2` figure reads it). From the bottom up it holds the latch's nfet and pfet rows with their switch-line channel, the Chold and Cout row (ref, out, ref, out, ref units on one vss plate), the azh switch and its dummy, the mirror with the two az switches mirrored at its ends, the input pair as two rows of eight 4.5/1.2 um fingers each in ABBA over BAAB order with end dummies in a well tied to the tail, the tail row of fourteen units with dummies, and the Ccol and Cramp units as a checkerboard of two by four inside a ring of dummy units. Cbias stands at the right beside the pair. gcol and gramp, and out and ref, run as mirrored wires on either side of the axis, and vdd wires shield vhold and the tail from the switch lines.

| Port | Layer | Pin centre (um) | Side |
|---|---|---|---|
| col | met2 | (-18.8, 115.45) | top |
| ramp | met2 | (18.8, 115.45) | top |
| vdd | met2 | (22.4, 13.27) | right rail |
| vss | met2 | (-23.8, 6.03) | left rail |
| az | met2 | (-20.0, -5.37) | bottom |
| azh | met2 | (20.8, -4.17) | bottom |
| pd | met2 | (-12.04, -4.77) | bottom |
| settle | met2 | (15.61, -2.37) | bottom |
| vbp | met2 | (18.21, -2.97) | bottom |
| q | met2 | (10.94, 0.03) | bottom |
| clkb | met2 | (0.0, 5.43) | latch channel |

The internal nets gcol, gramp, out, ref, mirror, vhold and tail carry labels, so the extracted netlist keeps their names for the benches. The coordinates are read from the GDS that `make layout` writes; x = 0 is the axis of the pair and the latch.

![Comparator core](comparator_layout.png)

`make plots` draws this plot from the GDS with layout/plot.py.

## Performance

The corners are the specification's: tt at 1.8 V and 27 C, ss at 1.62 V and -40 C with high resistors and capacitors, ff at 1.98 V and 105 C with low ones. Two runs give the figures side by side:
- **Extracted:** the sign-off run `signoff run signoff/dryreset.toml` in the two-core CI run of commit f30f450 that the README names, where the comparator is simulated from the capacitance extraction of its drawn core and every other block from its schematic.
- **Schematic:** `signoff sim signoff/dryreset.toml conversion noise offset delay wakeup standby active stability --schematic`, made on commit e8c361b with the benches of that revision, where the comparator is its schematic. It was not rerun with the present benches, whose offset, delay and conversion readings differ from the previous ones by the solver error that doc/failures/bench-solver-tolerance.md describes. That schematic carries no estimated wire loads any more, because the extraction replaces them and LVS refuses ideal capacitors, so this column shows what the drawn wiring costs.

Each cell gives the worst corner, with the others in brackets where the row runs at several. Rows that do not simulate the comparator (column swing, bias start-up, the model) read the same in both runs and are given once.

| Parameter | Condition | Extracted | Schematic | Limit |
|---|---|---|---|---|
| Input-referred noise at the column | 105 C, estimate from .noise and a transient redistribution step | 315 uV at ff (234 tt, 191 ss) | 296 uV at ff (227 tt, 191 ss) | 400 uV, stretch 300 uV |
| Residual offset, \|mean\| + 3 sigma | 30 mismatch samples | 4.54 mV at ff (1.93 tt, 1.73 ss), missed | 3.30 mV at ff (1.60 tt, 1.57 ss), missed | 3 mV |
| Offset with mismatch off | | +0.25 mV at tt (+0.21 ss, +0.15 ff) | -0.25 mV at ff (-0.05 tt, +0.05 ss) | 0.3 mV (project) |
| Delay at 0.1 mV/ns | worst of ten clock phases | 36.8 ns at ss (33.2 tt, 23.4 ff) | 28.7 ns at ss (25.1 tt, 17.9 ff) | 40 ns |
| Delay at 0.1 mV/ns | ss, 1.62 V, 105 C | 36.9 ns | 30.6 ns | 40 ns |
| Latched edges after their crossings | whole circuit, tt | 28.4 to 38.1 ns | 16.5 to 26.0 ns | -10 to 40 ns |
| Wake-up to the first valid decision | | 1.58 us at ss (1.56 tt, 1.56 ff) | 1.56 us at ss (1.56 tt, 1.56 ff) | 2 us |
| Held tail against the settled bias | | -0.69% at ss (-0.13 tt, +0.10 ff) | +0.79% at tt (+0.67 ss, +0.57 ff) | 1% (project) |
| Power-down current | ff, clock running | 76.9 nA | 79.8 nA | 200 nA |
| Active power | tt | 97.4 uW | 79.5 uW | 100 uW |
| Auto-zero loop phase margin | closed-loop method | 77.1 deg at ss (80.4 tt, 80.5 ff) | 78.1 deg at ss (80.4 tt, 79.7 ff) | 60 deg |
| Double-sampled code error | every corner | -0.99 to +0.61 steps | -0.95 to +0.56 steps | 1 step |
| Column swing | ss | 264 mV | | 200 mV |
| Bias start-up | worst of three runs, ss | 477 ns | | 1000 ns |
| Pixel reset-noise model against transistors | worst corner ff | -2.2% (-0.3% tt, -0.5% ss) | | 10% |

The offset at ff misses its limit in both runs and stays on the pending list: the latch's mismatch is referred to the column through the preamp's gain from its gates, which the noise bench reads as 12.8 at ff on the extracted core against 18.3 on the schematic, and 19.4 and 24.8 at tt and ss on the extracted core (doc/failures/offset-mismatch-ff.md). The drawn core puts 47 fF of wiring on each gate node and 26 fF on out. The active power reads 18 uW higher on the extracted core than on the schematic. At 1.8 V and 100 MHz that is what about 55 fF of wiring switched every clock period would draw, such as the latch's inner nets (about 12 fF each on decide and lose); the difference was not broken down by node.

The noise is the sum of three terms. The charge sampled on the gates when az opens is stored at the output by Chold while it tracks out, so a transient in the noise bench that places a known charge on gcol after az opens moves the trip point by only 0.9% to 11% of the gate step, and that measured factor refers the az term (2 to 30 uV on the extracted core). The azh term (118 to 195 uV) is the noise that Chold freezes on ref, the preamp's output noise with the azh switch's own, and the compare term (151 to 246 uV) is the preamp's noise while it compares, each divided by the column-to-output gain.

The pixel reset-noise model takes the capacitance on which the reset's noise charge sits from C(f) at the reset's own pole frequency, so it follows the soft reset at ss, where the reset switch is in weak inversion with a time constant of about 1.3 us. At the crossing of ss and 1.62 V with 105 C, where the reset's pole lies next to the follower's, it reads 22% high (doc/corner_crossings.md).

![Two rows at typical](conversion_tt.png)

`make plots` draws this plot from the typical conversion of the last sign-off run. At tt the codes are 12 and 225 for the first row and 12 and 51 for the second, against column differences of 213.6 and 40.0 steps.

## Double-sampled histograms

`make histograms` runs the model for 10^6 double-sampled conversions at each corner, with the pixel's figures from the model bench and the comparator's noise, offset and delay from the last sign-off run. The comparator figures now come from the extracted core. The code's sigma for a 100 mV signal is 1.21 steps at tt, 0.84 at ss and 1.42 at ff, within 1% of what the inputs predict. doc/cds_histograms.md gives the inputs, the runs they came from and what the model leaves out.

![CDS codes at each corner](cds_histograms.png)
