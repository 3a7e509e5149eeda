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
| pd_in, discharge_in, az_in, azh_in, latch_en | input | Sequencer outputs |
| qout | output | Decision, high once the ramp has crossed the column |
| vdd, vss | supply | 1.62 to 1.98 V |

The sequencer has the inputs clk, rst_n and enable, and the outputs pd, discharge, az, azh, latch_en and ready.

## Operation

A row starts when enable rises. The sequencer releases pd and waits 60 cycles for the bias. It pulses discharge for two cycles, so the column approaches the pixel's level from below through the follower. az and azh close at cycle 62. az opens at cycle 116, and latch_en rises on the following falling edge, so Chold tracks the preamp output with the latch clocked. azh opens at cycle 128 and ready rises at cycle 130, after the first evaluation.

The comparator is zeroed at the pixel's signal level. The counter then runs while the first ramp rises from 8 mV below the zeroed level through 48 steps, and stops at the first clock edge at which qout is high. The pixel is reset, the column rises to the reset level, and the second ramp converts it through up to 256 steps. One step is one clock period, or 1 mV of ramp. The difference of the two codes is the double-sampled pixel signal.

When enable falls, the sequencer drops latch_en and ready and asserts pd. In power-down the bias outputs are clamped, the column sink is off and the latch clock clkb rests high, so only the nand2's clock input moves with the clock.

## Blocks

| Block | File | Devices |
|---|---|---|
| pixel3t | ip/pixel3t.spice | nfet_01v8_lvt reset 0.42/0.15, follower 8/0.15, select 2/0.15 um |
| column_load | ip/column_load.spice | three cascoded nfet_01v8_lvt sink stacks, 1.5 uA at tt, and a 0.42/0.5 um discharge switch |
| bias | ip/bias.spice | beta multiplier with res_high_po, start-up device, power-down clamps |
| comparator | ip/comparator.spice | 400 fF cap_mim_m3_1 input capacitors, auto-zero switches, matched 50 fF Chold and Cout |
| preamp | ip/preamp.spice | pfet_01v8_lvt pair, nfet_01v8_lvt mirror, tail of ten pfet_01v8 2/1 um units |
| strongarm | ip/strongarm.spice | pfet_01v8_lvt input StrongARM with SR output |
| dryreset | ip/dryreset.spice | top level with the kit's drivers and the nand2 latch clock |
| sequencer | rtl/sequencer.sv | cycle counter, one falling-edge flop for latch_en |

## Performance

The figures are from the schematic, as read by the sign-off run of `.ci/run` (`signoff run signoff/dryreset.toml`) at the specification's corners: tt at 1.8 V and 27 C, ss at 1.62 V and -40 C with high resistors and capacitors, ff at 1.98 V and 105 C with low ones. The comparator core is not drawn yet, so nothing here comes from an extracted layout.

| Parameter | Condition | Figure | Limit |
|---|---|---|---|
| Input-referred noise at the column | 105 C, worst corner ff | 512 uV rms, estimate from .noise | 400 uV |
| Residual offset, \|mean\| + 3 sigma | 30 mismatch samples, worst corner ff | 2.47 mV | 3 mV |
| Delay at 0.1 mV/ns | worst of ten clock phases, worst corner tt | 37.1 ns | 40 ns |
| Delay at 0.1 mV/ns | ss, 1.62 V, 105 C | 40.7 ns | 40 ns |
| Wake-up to the first valid decision | worst corner ss | 1.29 us | 2 us |
| Power-down current | ff, clock running | 88.8 nA | 200 nA |
| Active power | tt | 78.4 uW | 100 uW |
| Column swing | ss | 264 mV | 200 mV |
| Auto-zero loop phase margin | worst corner ss | 63.6 deg | 60 deg |
| Bias start-up | worst of three runs, ss | 477 ns | 1000 ns |

The noise row is not met. Its az term dominates, because the preamp's tail copies the noise of the bias line onto both gates and the two feedback paths of the auto-zero treat it unequally. The pixel reset-noise model agrees with the transistor estimate within 2.1% at tt and ff but reads 49% high at ss, where the reset switch is in weak inversion and the reset is soft.

![Two rows at typical](conversion_tt.png)

`make plots` draws this plot from the typical run of `make conversion`.
