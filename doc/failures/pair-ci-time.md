# The pair's conversion over its CPU budget

The pair's configuration has a budget of 40 CPU-minutes at the three corners, measured with `taskset -c 0,1`, so that CI stays within 60 minutes on two cores. In the two-core run of commit 74d38b0 it took 46.6 minutes of run time, and the whole run 65.1 minutes (README, CI time).

## Cause

The pair's conversion takes 738 s a corner in that run, against 411 s for the single column's conversion, although it simulates 9.6 us against 12 us. Its matrix holds two extracted comparator cores, and the latch of each is clocked from az opening to the end of the row, so the step is set by the clock's and the latches' edges over most of the record. A quarter of the record is the plain row that opens the bench, which releases the pixels while their followers carry the row current (doc/failures/pair-dark-release.md). The run was also slowed by other runs on the same machine for part of its time, so the unloaded figure is lower by an amount that was not measured.

## Attempts

1. A print step of 0.5 ns instead of 0.25 ns: 32.3 CPU-minutes for the three corners against 31.0, no faster, and the code error at tt moved from +0.83 to +1.26 steps. Rejected.
2. KLU in the single column's conversion: 356 s at tt against about 330 s, no faster. The same trial on the pair's conversion was stopped before it ended, so its effect there is not known.
3. The configurations side by side on eight cores (`.ci/run`), which shortens CI on eight cores but not the CPU time.

## What is left

The levers not tried are a shorter opening row (its 1 us reset and the 355 ns of power-down after it), a second ramp window of 240 instead of 256 steps (a full-scale column reads 234 at most), and KLU on the pair's conversion. Each changes the bench, so each needs the runs at every corner again.
