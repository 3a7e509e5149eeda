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

## State

The row stays on the pending list as `dryreset:spec:offset` with its best figure, 5.29 mV on the extracted core. The next step is more column-to-output gain at ff, 105 C, such as a cascode on out, which would also take the gcol-to-out coupling out of the input divider. A lower offset of the latch itself, from a pair of larger area with a faster tail, would help as well.
