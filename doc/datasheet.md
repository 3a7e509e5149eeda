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
| comparator | ip/comparator.spice | 400 fF cap_mim_m3_1 input capacitors with their top plates on the gates, 0.84/0.5 um auto-zero switches, tail-bias hold (settle transmission gate and 250 fF), Chold of 50 fF and Cout of 38 fF |
| preamp | ip/preamp.spice | pfet_01v8_lvt pair 36/1.2 um, nfet_01v8_lvt mirror 12/2 um, tail of fourteen pfet_01v8 2/1 um units |
| strongarm | ip/strongarm.spice | pfet_01v8_lvt input StrongARM, equal inverter buffers on both outputs, SR output |
| dryreset | ip/dryreset.spice | top level with the kit's drivers and the nand2 latch clock |
| sequencer | rtl/sequencer.sv | cycle counter, one falling-edge flop for latch_en |

## Performance

The figures are from the schematic, as read by the sign-off run of this revision (`signoff run signoff/dryreset.toml`, run by `.ci/run`) at the specification's corners: tt at 1.8 V and 27 C, ss at 1.62 V and -40 C with high resistors and capacitors, ff at 1.98 V and 105 C with low ones. The comparator core is not drawn yet, so nothing here comes from an extracted layout, although the specification asks for the noise and delay on the extracted core.

| Parameter | Condition | Figure | Limit |
|---|---|---|---|
| Input-referred noise at the column | 105 C, worst corner ff | 261 uV rms (172 at ss, 203 at tt), estimate from .noise and a transient redistribution step | 400 uV, stretch 300 uV |
| Residual offset, \|mean\| + 3 sigma | 30 mismatch samples, worst corner ff | 1.92 mV | 3 mV |
| Offset with mismatch off | worst corner ff | -0.10 mV | 0.3 mV (project) |
| Delay at 0.1 mV/ns | worst of ten clock phases, worst corner ss | 32.1 ns | 40 ns |
| Delay at 0.1 mV/ns | ss, 1.62 V, 105 C | 33.0 ns | 40 ns |
| Wake-up to the first valid decision | worst corner ss | 1.49 us | 2 us |
| Held tail against the settled bias | worst corner tt | +0.78% | 1% (project) |
| Power-down current | ff, clock running | 79.9 nA | 200 nA |
| Active power | tt | 81.6 uW | 100 uW |
| Column swing | ss | 264 mV | 200 mV |
| Auto-zero loop phase margin | worst corner ss | 76.8 deg | 60 deg |
| Bias start-up | worst of three runs, ss | 477 ns | 1000 ns |
| Pixel reset-noise model against transistors | worst corner ff | -2.2% (-0.3% tt, -0.5% ss) | 10% |
| Double-sampled code error | every corner | -0.80 to +0.58 steps | 1 step |

The noise is the sum of three terms. The charge sampled on the gates when az opens is stored at the output by Chold while it tracks out, so a transient in the noise bench that places a known charge on gcol after az opens moves the trip point by only 0.7% to 4.2% of the gate step, and that measured factor refers the az term (2 to 13 uV). The azh term (104 to 159 uV) is the output noise that Chold freezes, and the compare term (136 to 207 uV) is the preamp's noise while it compares, each divided by the column-to-output gain.

The pixel reset-noise model takes the capacitance on which the reset's noise charge sits from C(f) at the reset's own pole frequency, so it follows the soft reset at ss, where the reset switch is in weak inversion with a time constant of about 1.3 us. At the crossing of ss and 1.62 V with 105 C, where the reset's pole lies next to the follower's, it reads 22% high (doc/corner_crossings.md).

![Two rows at typical](conversion_tt.png)

`make plots` draws this plot from the typical conversion of the last sign-off run. At tt the codes are 11 and 225 for the first row and 11 and 51 for the second.

## Double-sampled histograms

`make histograms` runs the model for 10^6 double-sampled conversions at each corner, with the pixel's figures from the model bench and the comparator's noise, offset and delay from the last sign-off run. The code's sigma for a 100 mV signal is 1.20 steps at tt, 0.82 at ss and 1.40 at ff, within 1% of what the inputs predict. doc/cds_histograms.md gives the inputs, the runs they came from and what the model leaves out.

![CDS codes at each corner](cds_histograms.png)
