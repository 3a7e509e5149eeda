# Soft reset at the slow corner

At ss, 1.62 V, -40 C the reset gate is only 0.62 V above the 1.0 V reset drain, and with its source near 1.0 V the body effect lifts the threshold of the nfet_01v8_lvt above that. The switch is then in weak inversion at about 100 MOhm, and the follower, whose pole is near 3 MHz, tracks fd while reset is still on. The follower's gate capacitance is bootstrapped during the reset as well, so the noise charge sits on about C1 + (1 - Av) C2 + dC = 8.6 fF instead of C1 + C2 + dC = 12.9 fF. The measured redistribution gain is 1.00, while the sampled-charge formula, which assumes a hard reset, gives 1.50. The model therefore read the pixel reset noise 49% high at ss against the specification's 10%.

A hard reset at ss would need a reset gate above vdd or a lower reset drain, and both are fixed by the specification's pixel.

## Fix

The model now takes the reset-on capacitance from C(f) at the reset's own pole. The reset-on testbench sweeps fd from 10 Hz to 100 GHz, and the pole is where 2 pi f C(f) meets the switch conductance, which is read at 10 Hz, far below both poles. The noise charge is sampled on C(f) at that pole. When the pole lies above the follower's, as at tt and ff, C(f) there is C1 + C2 + dC and the model is the specification's formula. The example pixel of Accurate Simulation and Modeling of Reset Noise in 3T CMOS Active Pixels, Section III, still gives 1.341 mV.

Note that the reset time constant the bench prints (`reset_tau_ns`) still uses C1 + C2 + dC. It is the longer of the two. At the time it set the step window of the release testbench, which was left unchanged so that the transistor estimate did not move. It now sets only the release's time step.

## Figures

Both runs are `signoff sim signoff/dryreset.toml model --corner tt,ss,ff -j 2`, on the schematic.

| Corner | Reset pole | Capacitance used | Error before | Error after |
|---|---|---|---|---|
| tt | 430 MHz | 12.49 fF | -0.29% | -0.29% |
| ss | 0.184 MHz | 8.58 fF | +49.3% | -0.48% |
| ff | 2.32 GHz | 11.90 fF | -2.08% | -2.21% |

At ss the excess factor taken on the smaller capacitance is 0.83, against 1.24 when it was taken on C1 + C2 + dC. The row `model_reset_noise` is met at every corner.

## Crossing at ss and 105 C

At the crossing of the slow process and 1.62 V with 105 C (`signoff sim sizing/crossings.toml model --corner ss --at temp=105`, schematic) the model reads +22.1% (922 uV against 755 uV). The reset's pole is at 9.8 MHz, just above the follower's, so the model takes 12.6 fF, close to C1 + C2 + dC, and implies a redistribution gain of 1.43. The release transient measures 1.17. While the reset switch turns off, its conductance falls through the range where the follower still tracks fd, so the charge is frozen on a capacitance between the two, and the on-state C(f) does not show where. A noise-weighted average of C(f) over the reset-on spectrum gives 1.37, no better. The turn-off explanation did not hold: the cause was on the other side. The release transient let the column follow its step almost wholly, whereas the column follows only part of the noise. The 1.17 was the figure that was wrong. That fix, and the model's split of the noise at the follower's pole, are in model-release-step.md. The crossing now reads -2.7%.
