# Offset with mismatch over its limit at ff

The `offset` row (|mean| + 3 sigma of 30 fixed-seed mismatch samples, at most 3 mV) is met at tt and ss but missed at ff, 1.98 V, 105 C. On the extracted core the ff samples spread with a sigma of about 1.6 mV. The same sample numbers read 2 to 3 times their tt value at ff, with the same sign, so one mismatch source is amplified at the fast, hot corner.

## Cause

The preamp's column-to-output gain is lowest at ff, 105 C, and the latch's own mismatch is referred to the column through it. On the extracted core the noise bench reads a gain of 12.1 at ff against 18.2 on the schematic of the previous revision. About 50 fF of wiring sits on each gate node. Of this, the coupling of gcol to out (3.8 fF, multiplied by the gain) and of gcol to gramp did the most harm to the input divider.

The schematic of this revision misses too: it reads 3.43 mV at ff, or 3.14 mV with the previous revision's estimated wire loads put back. The previous revision's sign-off read 1.92 mV with the same mismatch seeds. The main differences from that revision are the MIM units, each of which now draws its own mismatch, and the latch's estimated wire loads. These figures therefore show that the row was close to its limit at ff before the layout.

## Attempts

1. **Latch routed symmetrically.** The sign-off run on the first extraction read 6.47 mV. Centred rows, mirrored met3 joins and empty tracks beside lose and decide (see extracted-latch-offset.md) fixed the systematic part, 1.05 to 0.002 mV, but left the spread: the bounds read -5.79 and +5.48 mV.
2. **Gate wiring moved off the drains.** The pair's and the tail's gates are now contacted on the inner side of their rows, and the capacitor array's rows stand 1.4 um apart at the gcol and gramp straps. gcol to out fell from 3.82 to 1.92 fF and gcol to gramp from 10.3 to 8.6 fF. The bounds then read -5.29 and +4.43 mV (`signoff sim signoff/dryreset.toml offset --corner ff`, extracted core).
3. **Larger latch input pair, screened on the schematic.** The core bench was run with a ±5 mV sweep at 0.02 mV/ns and 30 samples at ff (`signoff sim` on copies of the configuration):
   - The present 2/0.35 um pair gave a sigma of 0.98 mV.
   - A 4/0.35 um pair gave 0.83 mV, but its systematic trip moved to -0.70 mV.
   - A 2/0.7 um pair gave 0.74 mV, with the systematic trip unchanged.

   A quarter off the extracted 1.6 mV would still leave about 3.9 mV at 3 sigma. The longer pair would also slow the latch, while `delay_slow_hot` reads 39.9 ns against 40 ns. It was not applied.

## Why the row is out of reach in this topology

The noise bench on the extracted core reads the preamp's gain from its gates to out as 24.8 at ss, 1.62 V, 105 C and 12.8 at ff, 1.98 V, 105 C, with column dividers of 0.66 and 0.60. The latch's mismatch is referred to the column through that gain, so at ff the row needs about 4.9/3, or 1.6 times, the present gain, or a latch whose own sigma is 1.6 times lower. The schematic without wire loads, whose gain at ff is 18.3, reads 3.30 mV at ff in the same revision, so a tidier drawing alone would not close the row either.

- **Gain.** While az is closed the pair's gate is tied to its drain, so the zeroing loop sets the pair's Vsd equal to its Vsg, about 0.36 V at ff. The pair's gds therefore sets the gain at ff. A cascode on the mirror side raises only the sink's output resistance. A cascode on the pair has no room, because out must sit at the zeroed gate level. A longer pair lowers the column divider by its own gate and Miller capacitance (see preamp-gain-lag.md, 19.3 against 18.9 with a 40/1.4 um pair).
- **Latch.** Cutting the latch's sigma by 1.6 times needs about 2.6 times the input pair's area, since the screen in attempt 3 puts most of the latch's variance in its pair. Its gate capacitance then loads out and ref, and the delay rows, which the drawn core already brings within a few nanoseconds of their 40 ns, take the cost.

More gain at ff therefore needs a change of the architecture's block list, such as a second gain stage after the preamp or offset storage at the preamp's output. That is left for a later revision.

## State

The row stays on the pending list as `dryreset:spec:offset` and is printed as unmet with its best figure. Chold and Cout were later each cut by one unit (see extracted-edge-lag.md). The sign-off run of that revision reads 4.86 mV at ff (bounds -4.86 and +4.04 mV), 1.78 mV at tt and 1.65 mV at ss; that is the figure on the pending list.
