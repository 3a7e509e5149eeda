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

The sequencer has the inputs clk, rst_n, enable, mode and sample, and the outputs pd, settle, discharge, colhigh, az, azh, latch_en and ready. The single column ties mode and sample low and leaves colhigh unused. The comparator takes settle from the sequencer through a kit buffer inside the macro (settle_in at the top level).

## Operation

A row starts when enable rises. The sequencer releases pd, raises settle and waits 80 cycles for the bias. It pulses discharge for two cycles, so the column approaches the pixel's level from below through the follower. az and azh close at cycle 80, as the discharge starts, so the preamp holds the gates while the column moves (doc/failures/wakeup-column-kick.md). settle falls at cycle 90, and from then to the end of the row the preamp's tail gates are held on a 310 fF capacitor to vdd, so the bias line's noise is frozen and the zeroing loop settles on the held tail before az opens. az opens at cycle 136, and latch_en rises on the following falling edge, so Chold tracks the preamp output with the latch clocked. azh opens at cycle 148 and ready rises at cycle 150 (1.50 us), after the first evaluation. The counts are parameters of the sequencer (SETTLE_CYCLES, BIAS_CYCLES, AZ_OPEN, AZH_OPEN, READY).

The comparator is zeroed at the pixel's signal level. The counter then runs while the first ramp rises from 8 mV below the zeroed level through 48 steps, and stops at the first clock edge at which qout is high. The pixel is reset, the column rises to the reset level, and the second ramp converts it through up to 256 steps. One step is one clock period, or 1 mV of ramp. The difference of the two codes is the double-sampled pixel signal.

When enable falls, the sequencer drops latch_en and ready and asserts pd. In power-down the bias outputs are clamped, the held tail node is pulled to vdd, the column sink is off and the latch clock clkb rests high, so only the nand2's clock input moves with the clock.

## Blocks

| Block | File | Devices |
|---|---|---|
| pixel3t | ip/pixel3t.spice | nfet_01v8_lvt reset 0.42/0.15, follower 8/0.15, select 2/0.15 um |
| column_load | ip/column_load.spice | three cascoded nfet_01v8_lvt sink stacks, 1.5 uA at tt, a 0.42/0.5 um discharge switch, and for the pair an nfet_01v8_lvt 1/0.5 um lift and a pfet_01v8 1/0.5 um park switch, which the single column ties off |
| bias | ip/bias.spice | beta multiplier with res_high_po, start-up device, power-down clamps |
| bias_pair | ip/bias_pair.spice | the pair's bias: the same beta multiplier with its core doubled (two mirror units a side, 2 to 16 nfets, half the resistor) and an lvt start-up kick |
| comparator | ip/comparator.spice, layout/comparator.py | 826 fF cap_mim_m3_1 input capacitors of eight 7 x 7 um units with their top plates on the gates, 0.84/0.5 um auto-zero switches, tail-bias hold (settle transmission gate and 310 fF), Chold of two 12.7 fF units, a 310 fF hold capacitor for the tail bias; out carries no Cout, since its own drain and wiring capacitance balances Chold |
| preamp | ip/preamp.spice | pfet_01v8_lvt pair 36/1.2 um, nfet_01v8_lvt mirror 12/2 um, tail of ten pfet_01v8 2/1 um units |
| strongarm | ip/strongarm.spice | pfet_01v8_lvt input StrongARM (input pair 2/0.35 um, cross-coupled pfets 2/0.35 um, cross-coupled nfet_01v8 2/0.3 um), equal inverter buffers on both outputs, SR output |
| dryreset | ip/dryreset.spice | top level with the kit's drivers and the nand2 latch clock |
| sequencer | rtl/sequencer.sv | cycle counter, one falling-edge flop for latch_en, the mode register and the second preparation for the pair |
| readout_pair, dryreset_pair | ip/readout_pair.spice, ip/dryreset_pair.spice | the pair's readout with its kit drivers, and the pair's top level with two pixels and column lines |

## Comparator core layout

The comparator core (preamp, auto-zero switches and capacitors, tail-bias hold, latch and SR output) is drawn by `layout/comparator.py` with gdstk (`make layout` writes build/gds/comparator.gds, which is not committed). Its own sign-off configuration, `signoff/comparator.toml`, runs Magic's and KLayout's DRC, netgen's LVS against ip/comparator.spice and a capacitance-only extraction. Every bench of `signoff/dryreset.toml` simulates the comparator from that extraction.

The core measures 66.5 by 143.0 um, 9507 um2 (bounding box of the top cell, as the sign-off's `area_um2` figure reads it). From the bottom up it holds the latch's nfet and pfet rows with their switch-line channel, the two Chold units on one vss plate, the azh switch and its dummy, the mirror with the two az switches mirrored at its ends, the input pair as two rows of eight 4.5/1.2 um fingers each in ABBA over BAAB order with end dummies in a well tied to the tail, the tail row of ten units with dummies, and the Ccol and Cramp units as a checkerboard of four by four inside a ring of dummy units. Cbias stands at the right beside the pair. gcol and gramp, and out and ref, run as mirrored wires on either side of the axis, and vdd wires and a vdd plate in met2 shield vhold and the tail from the switch lines.

Each column's Cramp of 826 fF loads the ramp line in series with the gramp node. While az is closed, gramp sits on the mirror's diode and the ramp sees the whole 826 fF. While the comparator compares, the noise bench reads the ramp divider as 0.93 to 0.94 on the extracted core (sign-off run of commit 49cf815), so gramp carries about 55 to 60 fF of its own and the ramp sees about 55 fF. An array of N columns loads the ramp generator with N times that: up to 0.85 nF for 1024 columns while they zero, about 56 pF while they compare. The column line carries Ccol in the same way.

| Port | Layer | Pin centre (um) | Side |
|---|---|---|---|
| col | met2 | (-18.8, 136.25) | top |
| ramp | met2 | (18.8, 136.25) | top |
| vdd | met2 | (23.2, 13.27) | right rail |
| vss | met2 | (-23.8, 5.03) | left rail |
| az | met2 | (-20.8, -6.37) | bottom |
| azh | met2 | (21.6, -5.17) | bottom |
| pd | met2 | (-12.04, -5.77) | bottom |
| settle | met2 | (15.61, -3.37) | bottom |
| vbp | met2 | (18.07, -3.97) | bottom |
| q | met2 | (-11.18, -0.97) | bottom |
| clkb | met2 | (0.0, 4.43) | latch channel |

The internal nets gcol, gramp, out, ref, mirror, vhold and tail carry labels, so the extracted netlist keeps their names for the benches. The coordinates are read from the GDS that `make layout` writes; x = 0 is the axis of the pair and the latch.

![Comparator core](comparator_layout.png)

`make plots` draws this plot from the GDS with layout/plot.py.

## Performance

The corners are the specification's: tt at 1.8 V and 27 C, ss at 1.62 V and -40 C with high resistors and capacitors, ff at 1.98 V and 105 C with low ones. Two runs give the figures side by side:
- **Extracted:** the sign-off run `signoff run signoff/dryreset.toml` of commit 74d38b0, where the comparator is simulated from the capacitance extraction of its drawn core (with vhold screened) and every other block from its schematic. The README names the CI run of the same figures.
- **Schematic:** `signoff sim signoff/dryreset.toml conversion noise offset delay wakeup standby active stability --schematic` of commit 49cf815, where the comparator is its schematic, which carries no wire loads because the extraction replaces them and LVS refuses ideal capacitors. It was not run again after the conversion, wake-up and standby benches were repaired, so their rows give the figures of the old benches in this column, and it is not signed off. Chold is balanced against the drains and wiring that out carries in the drawn core, so without that wiring the trip with mismatch off moves to -0.75 mV at ff.

Each cell gives the worst corner, with the others in brackets where the row runs at several. Rows that do not simulate the comparator (column swing, bias start-up, the model) read the same in both runs and are given once.

| Parameter | Condition | Extracted | Schematic | Limit |
|---|---|---|---|---|
| Input-referred noise at the column | 105 C, estimate from .noise and a transient redistribution step | 312.7 uV at ff (238.7 tt, 204.2 ss) | 312.6 uV at ff (249.9 tt, 221.4 ss) | 400 uV, stretch 300 uV |
| Residual offset, \|mean\| + 3 sigma | 30 mismatch samples | 2.18 mV at ff (1.20 tt, 1.18 ss) | 2.51 mV at ff (1.44 tt, 1.41 ss) | 3 mV |
| Offset with mismatch off | | +0.16 mV at ss (+0.15 tt, -0.10 ff) | -0.75 mV at ff (-0.20 tt, +0.00 ss), missed | 0.3 mV (project) |
| Delay at 0.1 mV/ns | worst of ten clock phases | 35.3 ns at ss (29.4 tt, 21.6 ff) | 23.1 ns at ss (20.3 tt, 10.0 ff) | 40 ns |
| Delay at 0.1 mV/ns | ss, 1.62 V, 105 C | 34.2 ns | 23.9 ns | 40 ns |
| Latched edges after their crossings | whole circuit, tt, zero at azh opening | 22.3 to 31.5 ns | 16.1 to 18.3 ns | -10 to 40 ns |
| Wake-up to the first valid decision | two pixels | 1.59 us at ff (1.56 tt, 1.57 ss) | 1.57 us at ss (1.56 tt); at ff the measurement failed, because the column was still moving in the last 300 ns of the record | 2 us |
| Column from its final level | extracted at azh opening on two pixels; schematic at az opening on one | 0.75 mV at ff (0.60 tt, 0.33 ss) | 0.42 mV at ss (0.37 tt), not measured at ff | 1 mV (project) |
| Held tail against the settled bias | extracted while the ramps are compared; schematic at az opening | +0.65% at ff (+0.49 tt, -0.12 ss) | not measured at ff | 1% (project) |
| Power-down current | ff, clock running; extracted after a row with the pixel reset, schematic with the pixel never reset | 108.1 nA | 75.9 nA | 200 nA |
| Active power | tt | 86.7 uW | 68.0 uW | 100 uW |
| Auto-zero loop phase margin | closed-loop method | 86.9 deg at ff (87.2 tt, 87.5 ss) | 86.4 deg at ff (87.3 tt, 88.3 ss) | 60 deg |
| Double-sampled code error | every corner; extracted with the zero at azh opening | -0.27 to +0.89 steps | -1.00 to +0.68 steps | 1 step |
| Double-sampled code error, quantization removed | every corner, project row | +0.46 steps at ff (+0.30 tt, +0.39 ss) | not run | 0.5 step (project) |
| Column swing | ss | 264 mV | | 200 mV |
| Bias start-up | worst of three runs, ss | 477 ns | | 1000 ns |
| Pixel reset-noise model against transistors | worst corner ss | -5.5% (-1.6% tt, -3.1% ff) | | 10% |

The offset at ff is met on the extracted core. A split of its sigma put nearly all of it in the latch, whose own mismatch is referred to the column through the preamp's gain and the column divider, and on the extracted core most of the latch's part in its cross-coupled devices; the note doc/failures/offset-mismatch-ff.md gives the shares and the ten recorded attempts. The column divider is 0.75 at ff with eight input units a side, and the gain from the gates to out at ff is 21.0 (the noise bench's column-to-output gain, 15.7, over the divider).

The active power reads 19 uW higher on the extracted core than on the schematic. doc/failures/active-power-extracted.md breaks it down by net, from the extracted capacitance of each switching net and its voltage travel in the active bench: the latch's inner nets decide (3.8 uW), set, decideb and lose, the latch clock clkb (2.9 uW) and the drains and common source of the latch's pair.

The noise is the sum of three terms. The charge sampled on the gates when az opens is stored at the output by Chold while it tracks out, so a transient in the noise bench that places a known charge on gcol after az opens moves the trip point by only 3% to 14% of the gate step, and that measured factor refers the az term (8 to 33 uV on the extracted core). The azh term (120 to 188 uV) is the noise that Chold freezes on ref, the preamp's output noise with the azh switch's own, and the compare term (164 to 247 uV) is the preamp's noise while it compares, each divided by the column-to-output gain. The stretch goal of 300 uV is missed at ff: eight input units cut the noise there from 315 to 258 uV, and taking Cout off out, which the delay needed, let the azh and compare terms rise again to 313 uV.

The pixel reset-noise model takes fd's reset-on noise on C(f) at the reset's own pole frequency and splits it at the follower's pole. The share f_f / (f_r + f_f) that the column follows lands on fd with (C1 + (1 - Av) C2 + dC) / (C1 + (1 - Av) C2), the rest with (C1 + C2 + dC) / (C1 + (1 - Av) C2). At tt and ff the reset is hard (pole at 430 MHz and 2.3 GHz against the follower's 3.1 and 3.4 MHz), and this is the specification's formula. At ss the reset switch is in weak inversion (pole at 0.18 MHz), and the column follows nearly all of the noise.

The transistor estimate is fd's reset-on `.noise` times the gain that the release transient and the column's share of the reset-on noise give (doc/failures/model-release-step.md). The model is within 10% at all twelve crossings of process, supply and temperature, at -5.5% to -1.2% (`make crossings-model`, doc/corner_crossings.md).

![Two rows at typical](conversion_tt.png)

The plot is the typical conversion of the sign-off run of commit 74d38b0, drawn by scripts/plot_conversion.py (`make plots` draws it from the last sign-off run). At tt the codes are 11 and 225 for the first row and 11 and 51 for the second, against column differences of 213.1 and 39.8 steps.

## Double-sampled histograms

`make histograms` runs the model for 10^6 double-sampled conversions at each corner:
- the pixel's figures come from the model bench of commit 2137600, on the pixel's schematic;
- the comparator's noise, offset and delay come from the sign-off run of commit 49cf815, on the extracted core.

| Corner | Reset noise at the column (uV) | Comparator noise (uV) | CDS sigma (steps of 1 mV) | Expected sigma (steps) |
|---|---|---|---|---|
| tt | 771.7 | 238.7 | 1.212 | 1.213 |
| ss | 498.0 | 204.3 | 0.863 | 0.864 |
| ff | 907.3 | 312.7 | 1.418 | 1.417 |

For a 100 mV signal, the code's sigma is within 1% of what the inputs predict. The expected sigma is that of two independent levels, each with its reset noise, its comparator noise and one code's quantization. At ss the model's reset noise rose from 557.2 to 576.6 uV on fd with the split at the follower's pole, and the sigma from 0.843 to 0.863 steps. doc/cds_histograms.md gives the inputs, the runs they came from and what the model leaves out.

![CDS codes at each corner](cds_histograms.png)

## Pair of columns

dryreset_pair holds two columns that share one bias, for an imager whose pixels share their row lines in pairs. What you place under the array is `readout_pair`: two column loads, two comparator cores, one bias at twice the single column's core current, and the kit drivers sized for two loads. `dryreset_pair` adds two pixels and two 2 pF column lines, and the benches include it. The pair can run each row in switched mode, in which each pixel's follower is turned off before each of the two samples, so that the follower's slow traps start each sample from the same state (The Effect of Switched Biasing on 1/f Noise in CMOS Imager Front-Ends, Sections III and IV).

```
 rst sel (row lines, shared)            ramp, clk (shared)
   |   |                                  |
 [pixel3t a]--col_a--+--[readout_pair: column_load a, comparator a]--qout_a
 [pixel3t b]--col_b--+--[              column_load b, comparator b]--qout_b
                     |   [bias_pair, one for both; kit drivers]
 [sequencer]--pd settle discharge colhigh az azh latch_en ready
   enable mode sample
```

### Ports

| Port | Direction | Function |
|---|---|---|
| col_a, col_b | analog | Column lines of the two pixels (readout_pair) |
| vrst, rst, sel | supply, input, input | Reset drain and row lines, shared by both pixels (dryreset_pair) |
| fd_a, fd_b | analog | Photodiode nodes (dryreset_pair) |
| ramp | analog input | Global ramp, 0.1 mV/ns, through its 1 kOhm source; it drives two 826 fF input capacitors |
| clk | input | 100 MHz clock |
| pd_in, settle_in, discharge_in, colhigh_in, az_in, azh_in, latch_en | input | Sequencer outputs |
| qout_a, qout_b | output | Decisions, high once the ramp has crossed each column |
| vdd, vss | supply | 1.62 to 1.98 V |

### Column lift and park

Each column load of the pair has two devices that the single column ties off. The lift, an nfet_01v8_lvt of 1/0.5 um from vdd, holds the column a threshold below vdd while colhigh is high, which lifts the follower's source above its gate and turns the follower off. The park switch, a pfet_01v8 of 1/0.5 um, holds the column at vdd while pd is high, so that neither the follower nor the lift draws current in power-down. The discharge switch is the single column's 0.42/0.5 um device, and the pair's sequencer pulses it for 14 cycles instead of 2. At ss, 1.62 V, -40 C the lift leaves the column at 0.86 V, and the discharge takes it below 0.15 V in 37 ns and to 50 mV, the lowest level that a pixel at the bottom of the swing lets it reach, within 10 cycles (sizing/column_discharge_lift.sp, schematic). After power-down the column starts from vdd, where the park switch left it, less what the sink takes in the 80 cycles of bias settling. An earlier run of the same deck with a pfet pull-up brought the column from 1.6 V below 0.15 V in 66 ns.

### Operation in switched mode

mode is taken while pd is high and holds for the whole row. The pair's sequencer is the single column's with the counts of the pair: 80 cycles of bias settling, 14 cycles of discharge, az opening at cycle 148, azh at 160 and ready at 162 (1.62 us).

1. A row starts when enable rises. In switched mode colhigh is high from pd's release to cycle 80, so each follower is off while the bias settles.
2. The discharge runs from cycle 80 to 94, with az and azh closed, and the followers bring the columns up from below. az opens at cycle 148, azh at 160, and ready rises at 162, after the first evaluation.
3. The first ramp converts the signal levels. The pixels are then reset, and the columns rise to their reset levels.
4. A rising edge of sample while ready is high drops ready and runs the second preparation: colhigh for 80 cycles, the discharge for 14 cycles and 68 cycles of on-time, the same counts as before the first ready. az, azh and settle stay open, so the zero stored in step 2 is kept. ready then rises again, and the second ramp converts the reset levels.

A sample edge while ready is low is ignored. In plain mode (mode low) the same sample request runs the same preparation with colhigh held low, so a plain row and a switched row have the same timing and differ only in the followers' off phases. The single column never raises sample and runs its own counts.

### Timing requirement

The pixel reset must have ended before sample rises. fd keeps its charge once the reset opens, and part of it sits on the follower's gate, so a pixel released while its follower is off drops by the follower's bootstrap when its source comes back, and reads a large false signal. The conversion bench counts the colhigh windows during which rst is high (`reset_before_sample`, 0 in every run), and releases rst 43 ns before sample rises. A case with the reset over the off phase was not simulated.

### Results of the pair

The figures are read from `signoff run signoff/dryreset_pair.toml` at commit 74d38b0, with both comparator cores simulated from their capacitance extraction and every other block from its schematic. Each cell gives the worst corner, with the others in brackets. The limits are the project's own.

| Parameter | Condition | Figure | Limit |
|---|---|---|---|
| Double-sampled code error of each column | switched mode, column a at full scale, column b dark | +0.71 steps at tt (ss -0.22 to +0.42, ff -0.35 to +0.54) | 1 step |
| Double-sampled code error, quantization removed | same run, not a row | +0.55 steps at ss (tt +0.32, ff +0.40) | |
| Switched minus plain, column levels at the two samples | latch idle, both modes in one run | -0.041 steps at ff (-0.031 tt, -0.022 ss) | 0.2 steps |
| Follower Vgs less its threshold in the off phases | dark pixels | -0.498 V at ss (-0.557 tt, -0.585 ff) | -0.3 V |
| gcol through the second preparation | brightest and darkest pixel | 0.312 V at ff lowest; 0.421 V below vdd at ss highest | -0.2 V to vdd + 0.2 V |
| Column b's shift from column a's full-scale reset step | at column b's sample | 0.3 uV at ss | 100 uV |
| Wake-up to both columns' first valid decision | from power-down | 1.703 us at ff (1.683 tt, 1.686 ss) | 2 us |
| Worse column's distance from its level at azh opening | | 0.73 mV at ff (0.65 tt, 0.54 ss) | 1 mV |
| Held tail while the ramps are compared | shared bias | +0.63% at ff (+0.38 tt, -0.20 ss) | 1% |
| Active power over a switched row | tt, 1.8 V, pd release to the end of the second ramp | 154.0 uW | 175 uW |
| Power-down current after a row | ff, 1.98 V, 105 C, columns parked | 32.6 nA | 200 nA |
| Bias start-up, worst of three runs | | 325 ns at ss (220 tt, 154 ff) | 1000 ns |

The pair's active power is averaged over a whole switched row, both preparations included, while the single column's is averaged over a ramp, so the two are not compared. Lifting each column twice a row and the doubled bias core are part of the pair's figure. The ramp line sees two Cramp of 826 fF for each pair.
