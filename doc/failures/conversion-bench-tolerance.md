# Conversion codes moved by the solver's current tolerance

The conversion bench ran at reltol 1e-4 with ngspice's default abstol of 1 pA. ref floats on Chold from azh opening through both conversions of a row, and at that abstol each time step may leave up to 1 pA of error on it. At ff the first row's reset code read 250 at the default abstol and 251 at 1e-14, and `function` read -0.986 and +0.013 steps with the previous measurement, 0.014 steps inside its limit in the first run and near the middle in the second.

## Cause

ref's drift depends on the tolerance, not on the circuit. Its mean over one clock period, from 20 ns after azh opens, moved as follows in the first row (extracted core, commit cad48cc):

| Run | tt, +1.5 us / +2.5 us / +3 us | ff, +1.5 us / +2.5 us / +3 us |
|---|---|---|
| abstol 1 pA | -6.13 / -6.78 / -7.04 mV | -6.54 / -9.59 / -10.96 mV |
| abstol 1e-14 | -4.19 / -4.25 / -4.17 mV | -4.74 / -5.53 / -5.79 mV |

The first few millivolts are the pixel reset's step, which ref follows in both runs. After it, ref holds within 0.1 mV at tt with abstol 1e-14, against a further 0.9 mV at 1 pA, and at ff it falls by about 0.7 mV/us against 2 to 3 mV/us.

## Fix

The deck sets abstol 1e-14 with its reltol of 1e-4, as the offset bench does. The deck's largest time step is not the lever here, because the clock, latch and d_cosim edges set most time points (the record holds one point every 0.07 ns on average). Three runs at once, the bench took 291 to 296 s of CPU a corner before and 320 to 331 s with the tighter abstol, about 10% more, so the print step, the saved nodes and the lead-in were kept.

## Runs

`signoff sim signoff/dryreset.toml conversion --corner tt,ss,ff` on the extracted core at commit cad48cc, read with the zero at azh opening (conversion-zero-reference.md). Lags are listed signal then reset, row 1 then row 2.

| Corner | codes, abstol 1 pA | codes, 1e-14 | `cds_error_steps`, 1 pA | 1e-14 | `lag_ns`, 1e-14 |
|---|---|---|---|---|---|
| tt | 11/225, 11/51 | 11/225, 11/51 | +0.877, +0.132 | +0.897, +0.136 | 23.1, 31.9, 22.6, 23.9 |
| ss | 11/181, 11/49 | 11/181, 11/49 | +0.673, +0.748 | +0.650, +0.745 | 29.6, 36.0, 26.8, 33.6 |
| ff | 10/250, 10/65 | 10/251, 10/65 | -0.289, -0.277 | +0.672, -0.259 | 15.6, 22.2, 15.6, 13.1 |

The first row's reset at ff crosses near a clock edge, so a tenth of a nanosecond decides its code. With the tighter tolerance the reset code is 251 and its lag 22.2 ns, against 250 and 12.8 ns, a whole step.
