# Column kicked above its level at wake-up

With Ccol and Cramp of eight units, `wakeup_column` missed at ss: the column stood 2.18 mV from its final level when az opened, against 1 mV (`signoff sim signoff/dryreset.toml wakeup --corner ss` on the extracted core). With four units it read 0.006 mV.

## Cause

The sequencer closed az and azh at cycle 82, as the two-cycle discharge pulse ended. During the pulse the column fell about 260 mV, and gcol, floating with az open, fell with it by the column divider. When az then closed, the preamp pulled gcol back up to out, and that step reached the column through Ccol: about 50 mV above its level with eight units (twice the charge of four units). The follower only pulls the column up, so it came back down through the 1.5 uA sink with a time constant of about 100 ns, and it was still 2 mV high 540 ns later. A copy with four units on the same design read 0.002 mV, and one with eight units and fourteen tail units 2.02 mV, so the tail was not the cause.

## Fix

az and azh now close at cycle 80, as the discharge starts (rtl/sequencer.sv, `AZ_CLOSE = BIAS_CYCLES`), so the preamp holds the gates while the discharge moves the column and nothing is stored on a floating gate. The column still rises about 25 mV above its level when the discharge ends, while the preamp restores gcol through Ccol, and settles from there. The row reads 0.84 mV at ss in the sign-off run, within its 1 mV but with less margin than before (0.36 and 0.41 mV at tt and ff). az still opens at cycle 136, so the wake-up time is unchanged. The sequencer's own bench checks the new edge (tb/sequencer_tb.sv).
