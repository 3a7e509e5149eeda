# Offset bench wrong by its solver tolerance

The offset bench took 60 to 70 s a sample on the extracted core (166 s on the machine of the timed CI run of commit 956d9df), 93 runs in every sign-off, because it started the bias from power-down, zeroed for 545 ns and swept ±5 mV up and down at 0.01 mV/ns with a 0.05 ns step. A faster bench was compared against it on the same 30 seeds at ff and with mismatch off at every corner, as the design review asks (R15). The two disagreed by far more than one clock of ramp, and the present bench was found to be the wrong one.

## The faster bench

The operating point is solved with settle, az and azh closed. settle opens at 25 ns, az 100 ns later with latch_en, and azh 114.5 ns after az, at the end of a reset half-period as in a row. A small controller in Icarus (tb/offset_ramp.sv, through d_cosim) then drives the ramp's slope on each rising clock edge: it seeks the trip point at 0.03 mV/ns in the direction that q asks for, runs on two cycles, waits six, crosses the trip point slowly (0.01 mV/ns) one way, runs on six cycles, and crosses it slowly back. Only the two slow crossings are read, and the measurement refuses a crossing whose slope is not 0.01 mV/ns. The bench prints the held tail against vbp as az opens (`tail_hold_mv`, R16) and fails a run without a solved operating point. It ends 0.65 to 0.82 us after the start, against 3.46 us.

## Cause of the disagreement

With mismatch off at ss the first comparison read the down crossing two clocks apart (-0.353 mV in the present bench, -0.151 mV in the new one), and at ff the down crossings of the 30 seeds differed by one to eight clocks, always the present bench's lower. ref floats on Chold from azh opening, so it keeps the charge error of every time step. ngspice accepts a Newton solution when the node currents agree within abstol, 1 pA by default, and each of the 20000 steps a microsecond may leave up to that much on ref. In a hold at the zeroed level (ff, seed 10, mismatch on, q high) ref fell by 2.46 mV/us with the default tolerances, by 1.80 mV/us with half the step, and by 1.40 mV/us with reltol 1e-4, abstol 1e-14 and chgtol 1e-17. The present bench reads its down crossing 1.4 to 2 us after azh opens, so the error had grown to several clocks by then.

Rerun with reltol 1e-4, abstol 1e-14 and chgtol 1e-17 (four times the time), the present bench moves towards the new one: ff seed 10 from -2.074 and -3.123 mV to -1.871 and -2.422 mV, and ss with mismatch off from -0.353 to -0.156 mV on its down crossing. The new bench needs only abstol at 1e-14, at no cost in time: with it, ff with mismatch off reads +0.323 and -0.020 mV, the same as with all three tolerances tightened (+0.323 and -0.021 mV), where the default abstol read +0.125 and -0.120 mV. abstol of 1e-14 alone does not bring the present bench there (ff seed 1 stays at +0.829 and +0.377 mV), because its error grows over a sweep five times as long.

The new bench keeps abstol at 1e-14 and the 0.05 ns step. A 0.1 ns step moved 20 of the 30 seeds by one to three clocks, so it was not taken.

## Gap between settle and az

The sequencer opens az 46 cycles after settle. The bench was run with that gap and with 10 cycles on the same 30 seeds at ff and with mismatch off at every corner (default abstol, 0.05 ns). Every crossing agreed within one clock, the row read 4.612 and 4.623 mV, and with mismatch off tt and ss agreed within 0.001 mV. The bench uses 10 cycles.

## Comparison

The reference is the present bench rerun with reltol 1e-4, abstol 1e-14 and chgtol 1e-17, because the runs above show its default tolerances wrong. Both benches ran on the extraction of this revision with `signoff sim signoff/dryreset.toml offset` (the present bench's run folders rerun by hand with the tolerances added). Levels are in mV, relative to the zeroed level, and a clock is 0.1 mV of ramp.

| Run | Present, default abstol (up, down, mean) | Present, tight tolerances | New bench | New against present at tight tolerances, clocks (up, down) | Mean difference, mV |
|---|---|---|---|---|---|
| tt, mismatch off | +0.536, -0.129, +0.203 | +0.536, -0.129, +0.204 | +0.532, -0.028, +0.252 | 0, +1 | +0.048 |
| ss, mismatch off | +0.565, -0.353, +0.106 | +0.567, -0.156, +0.205 | +0.562, -0.152, +0.205 | 0, 0 | 0.000 |
| ff, mismatch off | +0.229, -0.223, +0.003 | +0.327, -0.123, +0.102 | +0.323, -0.020, +0.152 | 0, +1 | +0.050 |
| ff seed 1 | +0.828, +0.378, +0.603 | +0.928, +0.478, +0.703 | +0.924, +0.579, +0.752 | 0, +1 | +0.049 |
| ff seed 2 | +2.626, +2.177, +2.401 | +2.727, +2.377, +2.552 | +2.723, +2.478, +2.600 | 0, +1 | +0.048 |
| ff seed 3 | +0.726, +0.177, +0.452 | +0.826, +0.376, +0.601 | +0.725, +0.479, +0.602 | -1, +1 | +0.001 |
| ff seed 4 | -1.172, -1.823, -1.498 | -1.071, -1.524, -1.297 | -1.074, -1.419, -1.247 | 0, +1 | +0.051 |
| ff seed 5 | -1.071, -1.623, -1.347 | -0.874, -1.423, -1.148 | -0.975, -1.419, -1.197 | -1, 0 | -0.048 |
| ff seed 6 | +1.727, +1.376, +1.552 | +1.729, +1.376, +1.553 | +1.723, +1.477, +1.600 | 0, +1 | +0.048 |
| ff seed 7 | -0.174, -0.823, -0.498 | -0.173, -0.722, -0.448 | -0.274, -0.619, -0.446 | -1, +1 | +0.002 |
| ff seed 8 | -1.372, -1.824, -1.598 | -1.174, -1.722, -1.448 | -1.274, -1.619, -1.446 | -1, +1 | +0.002 |
| ff seed 9 | +3.826, +3.476, +3.651 | +3.827, +3.477, +3.652 | +3.823, +3.578, +3.701 | 0, +1 | +0.049 |
| ff seed 10 | -2.074, -3.123, -2.598 | -1.871, -2.422, -2.147 | -1.776, -2.219, -1.998 | +1, +2 | +0.149 |
| ff seed 11 | +0.727, +0.177, +0.452 | +0.927, +0.476, +0.701 | +0.922, +0.579, +0.751 | 0, +1 | +0.050 |
| ff seed 12 | -0.373, -1.122, -0.748 | -0.272, -0.723, -0.497 | -0.274, -0.619, -0.447 | 0, +1 | +0.051 |
| ff seed 13 | -0.873, -1.424, -1.148 | -0.772, -1.322, -1.047 | -0.872, -1.218, -1.045 | -1, +1 | +0.002 |
| ff seed 14 | -0.274, -0.824, -0.549 | -0.173, -0.624, -0.399 | -0.175, -0.519, -0.347 | 0, +1 | +0.052 |
| ff seed 15 | -0.173, -0.723, -0.448 | -0.073, -0.525, -0.299 | +0.025, -0.420, -0.198 | +1, +1 | +0.101 |
| ff seed 16 | -1.774, -2.421, -2.098 | -1.769, -2.223, -1.996 | -1.774, -2.118, -1.946 | 0, +1 | +0.050 |
| ff seed 17 | +0.729, +0.275, +0.502 | +0.827, +0.377, +0.602 | +0.823, +0.479, +0.651 | 0, +1 | +0.049 |
| ff seed 18 | +1.726, +1.175, +1.451 | +1.927, +1.477, +1.702 | +1.824, +1.579, +1.702 | -1, +1 | 0.000 |
| ff seed 19 | -1.873, -2.624, -2.249 | -1.773, -2.322, -2.047 | -1.776, -2.219, -1.997 | 0, +1 | +0.050 |
| ff seed 20 | -0.074, -0.627, -0.350 | +0.128, -0.323, -0.097 | +0.122, -0.124, -0.001 | 0, +2 | +0.097 |
| ff seed 21 | -1.373, -2.422, -1.898 | -1.074, -1.623, -1.348 | -1.175, -1.522, -1.348 | -1, +1 | +0.000 |
| ff seed 22 | +0.626, -0.023, +0.302 | +0.927, +0.477, +0.702 | +0.824, +0.578, +0.701 | -1, +1 | -0.001 |
| ff seed 23 | +0.327, -0.223, +0.052 | +0.428, -0.023, +0.203 | +0.423, +0.079, +0.251 | 0, +1 | +0.048 |
| ff seed 24 | -0.274, -0.922, -0.598 | -0.273, -0.822, -0.548 | -0.274, -0.619, -0.446 | 0, +2 | +0.101 |
| ff seed 25 | +0.828, +0.277, +0.553 | +1.027, +0.577, +0.802 | +1.025, +0.779, +0.902 | 0, +2 | +0.100 |
| ff seed 26 | -0.874, -1.423, -1.149 | -0.874, -1.424, -1.149 | -0.875, -1.220, -1.048 | 0, +2 | +0.101 |
| ff seed 27 | -1.671, -2.222, -1.947 | -1.571, -2.024, -1.797 | -1.575, -1.920, -1.747 | 0, +1 | +0.050 |
| ff seed 28 | -1.672, -2.421, -2.047 | -1.474, -2.023, -1.748 | -1.575, -2.018, -1.796 | -1, 0 | -0.048 |
| ff seed 29 | +0.930, +0.377, +0.654 | +1.129, +0.678, +0.904 | +1.224, +0.880, +1.052 | +1, +2 | +0.148 |
| ff seed 30 | -1.872, -2.425, -2.148 | -1.773, -2.323, -2.048 | -1.775, -2.219, -1.997 | 0, +1 | +0.051 |

| Figure at ff, 30 seeds | Present, default tolerances | Present, tight tolerances | New bench |
|---|---|---|---|
| Mean of the seeds' offsets | -0.410 mV | -0.228 mV | -0.181 mV |
| Sigma | 1.484 mV | 1.449 mV | 1.453 mV |
| \|mean\| + 3 sigma (row `offset`) | 4.862 mV | 4.575 mV | 4.539 mV |

Against the present bench at tight tolerances, the row agrees within 0.036 mV and the mismatch-off figures within 0.050 mV (tt +0.048, ss 0.000, ff +0.050 mV). No up-and-down split reverses. Every up crossing agrees within one clock. Seven down crossings do not: seeds 10, 20, 24, 25, 26 and 29 read two clocks higher in the new bench, and seed 15 reads its down crossing 1.05 clocks higher. Every down crossing of the new bench lies zero to two clocks above the present bench's, never below. The new bench reads its down crossing within 0.6 us of azh opening and the present bench 1.4 to 2 us after, and with every tolerance tightened ref still falls by 1.4 mV/us at ff (about 0.1 mV/us at the column), so the later reading lies lower by about a clock. Whether that remainder is leakage on ref or solver error that tighter tolerances still leave was not settled.

At tt the 30 seeds were compared the same way. Against the present bench at tight tolerances, every crossing of the new bench agrees within one clock (15 up crossings one clock lower, 14 down crossings one clock higher, the rest the same), no split reverses, and the row reads 1.925 mV against 1.948 mV. The present bench at its default tolerances had read 1.78 mV at tt. The 30 seeds at ss were not rerun with the present bench.

## Result

The new bench replaced the present one. It runs about 15 s a sample alone on this machine, against 60 to 70 s. The offset row now reads 1.93, 1.73 and 4.54 mV at tt, ss and ff against 1.78, 1.65 and 4.86 mV (`signoff sim signoff/dryreset.toml offset --corner tt,ss,ff --samples 30`). The ff row is still missed and out of reach in this topology (offset-mismatch-ff.md). The changes are the present bench's solver error, not a change of the design.
