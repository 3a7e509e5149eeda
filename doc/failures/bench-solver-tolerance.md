# Benches cut for CPU time, and the readings that moved

Every bench ran with a 0.05 to 0.1 ns print step, which ngspice also takes as its largest time step, so CI could not end within 60 minutes on two cores. Each bench below was cut and then run beside its previous version at every corner of its rows, on the extracted core, with `signoff sim signoff/dryreset.toml BENCH --corner CORNER`. Most readings agree. Where they did not, the cause was found before the new bench was taken. The offset bench has its own note (offset-bench-tolerance.md).

## Cause common to the clocked benches

ref floats on Chold from azh opening, and the latch kicks it every clock. At ngspice's default tolerances (reltol 1e-3, abstol 1 pA) each step leaves a small charge error on it, so ref drifts by an amount that depends on the step alone. In the conversion bench at ff, after the first row's pixel reset, ref drifted by -3 mV/us at a 0.1 ns step, -9 mV/us at 0.05 ns and -11 mV/us at 0.25 ns, and by about -1 mV/us with reltol 1e-4, while out, gcol, gramp and vhold agreed between the runs within 0.3 mV. The benches that read a decision more than a few hundred nanoseconds after azh opens therefore set a tighter tolerance: conversion and delay reltol 1e-4, offset abstol 1e-14. The conversion bench later took abstol 1e-14 as well, after its reset code at ff moved with the abstol (doc/failures/conversion-bench-tolerance.md).

## Conversion

The deck keeps its stimulus, its two rows and every figure. It now runs with reltol 1e-4 and a 0.25 ns step, and takes about 30% longer than before (179 s against 237 s side by side at ff). No cheaper deck reads the same: the clock, latch and d_cosim edges set the time points, ngspice lowers trtol to 1 whenever XSPICE devices are present, and an operating-point start or a shorter lead-in would move the soft-reset level of the first row at ss by millivolts.

| Figure | Previous (reltol 1e-3, 0.1 ns) | Previous at 0.05 ns | New (reltol 1e-4, 0.25 ns) | reltol 1e-4 at 0.1 ns |
|---|---|---|---|---|
| ff, row 1 code_reset / cds_error_steps | 251 / +0.013 | 250 / -0.99 | 251 / +0.009 | 251 / +0.005 |
| ff, row 2 code_reset / cds_error_steps / reset lag | 65 / -0.002 / 27.2 ns | 64 / -1.73 / 10.0 ns | 65 / -0.47 / 22.6 ns | 65 / -0.48 / 22.5 ns |
| tt, row 1 cds_error_steps / reset lag | -0.61 / 32.3 ns | -0.62 / 32.0 ns | -0.46 / 33.8 ns | -0.48 / 33.6 ns (1 ns step) |
| tt, row 2 cds_error_steps | -0.988 | -0.990 | -0.991 | -0.991 (1 ns step) |
| ss, row 1 code_reset / cds_error_steps | 182 / +0.66 | 181 / -0.40 | 182 / +0.61 | 182 / +0.64 |

The signal codes, the signal-conversion lags, `clkb_idle_falls` and `q_at_ready` are the same in every run. At ff the previous deck failed the `function` row when its step was halved, so its pass was chance. The tt row 2 figure stays 0.01 steps inside its limit, as before.

## Delay

The operating point is solved with settle, az and azh closed, settle opens ten cycles before az, and every time moves 1030 ns earlier with each edge on its clock phase. The deck runs at 0.1 ns with reltol 1e-4 and KLU, 30 s a run against 65 s. The previous deck opened settle 20 ns before az closed, the reverse of the sequencer, so it held the kick of az closing on the tail (vhold 4.84 mV above vbp at tt, against -1.03 mV now).

| Corner | Previous `delay_ns` | New `delay_ns` | Previous deck at reltol 1e-4, 0.05 ns | New deck at reltol 1e-4, 0.05 ns |
|---|---|---|---|---|
| tt | 33.240 | 33.238 | 33.25 | 33.24 |
| ss | 35.800 | 36.826 | 37.82 | 37.78 |
| ss, 105 C (`delay_slow_hot`) | 36.861 | 36.862 | | |
| ff | 21.486 | 23.428 | 23.43 | 22.43 |

At ss and ff the previous deck read low, by its tolerance. Ten cycles on the held tail against the sequencer's 46 moved vhold, out and ref by under 3 uV at az opening and no worst delay by more than 0.01 ns. At every corner one of the ten crossings falls in the latch's metastable window and decides on one clock edge or the next, so the worst of ten carries about 1 ns of uncertainty in any bench (ff reads 22.43 or 23.43 ns at reltol 1e-4 and 1e-5).

## Wake-up

The deck keeps its lead-in and record and uses KLU with a 1 ns largest step, 33 s a run against 66 s. The measurement had a fault: it fitted the column's final line on the solver's own time points, which crowd at clock edges and tilted the line. It now fits on an even grid, and a test holds that even and crowded sampling give the same slope.

| Corner | `wake_us`, previous / new | `column_error_at_az_mv`, previous / previous with the repaired fit / new | `tail_hold_error_pct`, previous / new |
|---|---|---|---|
| tt | 1.5632 / 1.5632 | 0.1456 / 0.1547 / 0.1546 | -0.136 / -0.132 |
| ss | 1.5755 / 1.5755 | 0.0065 / 0.0065 / 0.0062 | -0.684 / -0.685 |
| ff | 1.5620 / 1.5620 | 0.1256 / 0.1591 / 0.1594 | +0.095 / +0.095 |

## Noise

The three redistribution transients start from an operating point with settle, az and azh closed and run 1.48 us instead of 2.45 us, with the clock running only around latch_en and settle opening 16 cycles before az. The step stays at 0.1 ns, because at 0.25 ns the small trip shift at tt grew by 60%. The transients use KLU, and the .noise phases the default solver. About 30 s a run against 80 s.

The azh term is now read on ref, the held node, rather than on out, so that the azh switch's own noise on Chold is counted. It fell slightly instead of rising by the 30 to 40 uV of a hand estimate that took out as an AC ground. out is a high-impedance node, so the switch's noise divides between Cout and Chold in series, and the reading on out already held the larger share.

| Corner (105 C) | `azh_uv` on out / on ref | `vn_uv` on out / on ref | `vn_uv`, new deck |
|---|---|---|---|
| tt | 144.655 / 144.485 | 233.819 / 233.714 | 233.717 |
| ss | 117.961 / 117.519 | 191.763 / 191.491 | 191.499 |
| ff | 195.282 / 195.259 | 315.496 / 315.482 | 315.436 |
| ff, 1.62 V | 194.737 / 194.345 | 313.227 / 312.983 | 312.976 |

Every .noise and .ac figure is the same to the last digit. The redistribution factors moved by +0.0007 to +0.0018 (az_uv by under 0.5 uV), because the previous deck closed az and azh 20 ns after settle opened and held their kick on the tail. With that order put back, the new deck reproduced the previous trip shifts (0.0198 against 0.0194 mV at tt).

## Active power and power-down current

Both decks let the step grow to 5 ns between clock edges, which are breakpoints. Active power reads 97.410 uW against 97.425 uW (97.435 uW with the previous deck at 0.05 ns), 17 s against 33 s.

The power-down average of i(vdd) over its saved points was not stable with the step: 94.6 nA at 5 ns, 65.2 at 1 ns, 77.2 at 0.1 ns and 74.6 at 0.05 ns, because ngspice takes a backward-Euler step after every clock edge. The deck now integrates the supply current on a 1 F meter, which reads 76.88, 76.87, 76.84 and 76.80 nA at the same four steps. `ipd_na` reads 76.88 nA against 77.17 nA, 11 s against 25 s. Note that the current still falls through the averaging window, from 98 nA in its first ten periods to 61 nA in its last, mostly the column line charging through the pixel follower (col rises from 46 to 78 mV). The row reads the average over the same window as before, 1.005 to 2.005 us, so the figure depends on that lead-in. It is not the settled power-down current, which is lower.
