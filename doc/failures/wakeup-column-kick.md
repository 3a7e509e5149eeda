# Column kicked above its level at wake-up

With Ccol and Cramp of eight units, `wakeup_column` missed at ss: the column stood 2.18 mV from its final level when az opened, against 1 mV (`signoff sim signoff/dryreset.toml wakeup --corner ss` on the extracted core). With four units it read 0.006 mV.

## Cause

The sequencer closed az and azh at cycle 82, as the two-cycle discharge pulse ended. During the pulse the column fell about 260 mV, and gcol, floating with az open, fell with it by the column divider. When az then closed, the preamp pulled gcol back up to out, and that step reached the column through Ccol: about 50 mV above its level with eight units (twice the charge of four units). The follower only pulls the column up, so it came back down through the 1.5 uA sink with a time constant of about 100 ns, and it was still 2 mV high 540 ns later. A copy with four units on the same design read 0.002 mV, and one with eight units and fourteen tail units 2.02 mV, so the tail was not the cause.

## Fix

az and azh now close at cycle 80, as the discharge starts (rtl/sequencer.sv, `AZ_CLOSE = BIAS_CYCLES`), so the preamp holds the gates while the discharge moves the column and nothing is stored on a floating gate. The column still rises about 25 mV above its level when the discharge ends, while the preamp restores gcol through Ccol, and settles from there. In the sign-off run of commit 49cf815 the row reads 0.95 mV at ss, within its 1 mV but with less margin than before (0.35 and 0.38 mV at tt and ff); the larger hold capacitor of that commit moved it from 0.84 mV, for a reason that was not traced. az still opens at cycle 136, so the wake-up time is unchanged. The sequencer's own bench checks the new edge (tb/sequencer_tb.sv).

## Attempts and what is left

1. **az closing at cycle 82, as before:** 2.18 mV at ss (above).
2. **az closing at cycle 80, with the discharge:** 0.84 mV at ss, then 0.95 mV with the larger hold capacitor. Kept.
3. **A discharge pulse of one cycle**, so that the column falls less far: 3.96 mV at ss, because at ss one cycle does not bring the column below the pixel's level, and it then comes down through the sink alone; 1.02 mV at ff_passive_high. Rejected.

At the crossing ff_passive_high (ff, 1.98 V, 105 C, high passives) the row reads 1.66 mV: the discharge pulls the column 210 mV below its level there, and the follower brings it back with a time constant of about 140 ns (read from the run's column waveform) against the 540 ns before az opens. With four input units that crossing read 0.67 mV on the schematic. The lever left is the time between the discharge and az opening, which would move az, azh and ready later by about 18 cycles (wake-up 1.76 us against its 2 us) and every bench timed to the sequencer with them; it was not made in this revision. The case stays on the pending list as `crossing_wakeup_column_ff_passive_high` with its figure.

The row now judges the column 1 ns before azh opens, on a pixel at the bottom of the swing and one at mid-swing, where the zero is frozen (doc/failures/wakeup-column-at-azh.md). At ff_passive_high it reads 1.36 and 1.49 mV there, and the case stays pending with the second figure. The pair runs the same 68 cycles after its 14-cycle discharge, and its worse column reads 1.45 mV at azh opening at the same crossing (`signoff sim sizing/crossings_pair.toml wakeup --corner ff_passive_high`, commit 190317b), which is on the pending list as `crossing_pair_wakeup_column_ff_passive_high`. The lever is still the on-time after the discharge, which neither product changed in this revision.
