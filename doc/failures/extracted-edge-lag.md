# Latched edges late on the extracted core

The first sign-off runs on the extracted core missed `edges_typical` at tt: the conversion bench's latched edges fell 38.1 to 42.0 ns after their ramp crossings, against 40 ns. The schematic of the previous revision read 26 to 30 ns. The same runs read `delay_slow_hot` at 39.9 ns, just under its 40 ns.

## Cause

The preamp lags the ramp by about Rout times the capacitance on out. The drawn core adds about 26 fF of wiring on out (the comparator's symmetry bench reads 26.1 fF, against 12.3 fF on ref), because out runs from the pair rows down to the latch at the foot of the core. Cout had gone back from two units to three to hold the systematic offset at ff (see extracted-latch-offset.md), with Chold at four units, so out carried about 13 fF more again.

## Attempts

1. **Cout of two units, Chold of four.** The delay fell by about 3 ns, but the systematic offset at ff read -0.299 mV against its 0.3 mV, because ref then carried more than out and the latch's kickback turned differential.
2. **Cout of two units, Chold of three.** Chold and Cout balance the kickback by their difference, which the drains and wiring on out set, so both can shrink by one unit. The row now holds ref, out, ref, out, ref, symmetric about the axis. On the extracted core:

| Figure | Chold 4, Cout 3 (sign-off run of commit a64ac6f) | Chold 3, Cout 2 |
|---|---|---|
| `edges_typical`, tt | 38.1 to 42.0 ns | 28.4 to 38.1 ns |
| `delay_slow_hot`, ss, 1.62 V, 105 C | 39.9 ns | 36.9 ns |
| `offset_systematic`, tt / ss / ff | +0.21 / +0.009 / +0.002 mV | +0.20 / +0.11 / +0.003 mV |

The second column comes from `signoff sim signoff/dryreset.toml conversion --corner tt`, `delay --corner ss --at temp=105` and `offset --corner ff,tt,ss --samples 0`, each on the extraction of this revision. The smaller Chold freezes more of the preamp's output noise: in the sign-off runs the noise row's azh term rose from 132 to 145 uV at tt and from 179 to 195 uV at ff, and the noise at ff from 291 to 315 uV, within its 400 uV but over the 300 uV stretch goal.
