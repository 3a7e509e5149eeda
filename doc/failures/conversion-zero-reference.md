# Conversion bench read its zero at the wrong moment

The conversion bench (rows `function_typical`, `edges_typical` and `function`) refers every ramp crossing to the column and ramp levels at the comparator's zero. It read those levels half a clock period before az opened. The comparator's zero is frozen on Chold when azh opens, twelve cycles (120 ns) later, and the column keeps moving in between. Each millivolt of column movement reads as 10 ns of lag at 0.1 mV/ns, and as a shift of the crossing at which the column is read for the code comparison.

## Cause

Between the two moments the column (its mean over one clock period) moved by the following amounts, in the default-tolerance records of the extracted core at commit cad48cc:

| Corner | Row 1 | Row 2 |
|---|---|---|
| tt | -0.17 mV (282.05 to 281.88 mV) | +0.03 mV |
| ss | -1.09 mV (215.24 to 214.15 mV) | +0.09 mV |
| ff | -0.60 mV (382.25 to 381.65 mV) | -0.56 mV |

The latch also kicks the column at every clock edge once az has opened, by 0.1 to 0.15 mV at ss and by up to 0.8 mV peak to peak at ff while the signal level is converted. A level read at one instant therefore lands anywhere on that step. The reading at the crossing had the same fault: at ff the first row's reset crossing sits on a clock edge, and moving it by 0.13 ns moved the column read there by 0.58 mV, which is 0.58 steps of `cds_error_steps`.

## Fix

The deck saves azh (inside the macro, after its buffer) and the measurement reads the zero as the mean of the column and of the ramp over the clock period that ends 1 ns before azh opens. The column is read as its running mean over one clock period wherever the measurement uses it, at the zero, to find each crossing and at each crossing. A record is refused when a ramp window starts while azh is still closed or before the first azh opening, when azh never opens, or when az and azh do not open in turn. The tests hold a column that falls 1 mV between az and azh opening (lags unchanged at the programmed 15.37 ns, where a zero read at az opening gives 25.37 ns), a column that the comparator does not see fall after azh opens (10 ns more lag), and a 0.5 mV square step at every clock edge of either sign (lags and column differences exact).

## Runs

The figures below come from one set of default-tolerance records of the extracted core at commit cad48cc, the bench of that commit with azh added to its saved nodes (`signoff sim signoff/dryreset.toml conversion --corner tt,ss,ff`), read by the previous and the new measurement. Lags are listed signal then reset, row 1 then row 2.

| Corner | `cds_error_steps`, previous | new | `lag_ns`, previous | new |
|---|---|---|---|---|
| tt | +0.564, +0.355 | +0.877, +0.132 | 28.4, 33.9, 20.5, 24.0 | 23.1, 31.7, 22.6, 23.9 |
| ss | +0.609, +0.740 | +0.673, +0.748 | 41.5, 47.4, 25.1, 31.9 | 29.6, 36.1, 26.7, 33.5 |
| ff | -0.986, -0.986 | -0.289, -0.277 | 27.4, 17.6, 27.3, 17.5 | 15.6, 12.8, 15.6, 12.9 |

The codes do not change, since they come from q alone. With the zero read at one instant 1 ns before azh opens, and the column read at one instant at the crossing, the same records give lags of 30.3 and 35.5 ns for the first row at ss. The previous bench's `edges_typical` reading of 47.4 ns at ss came from the zero, not from the comparator. At ff the first row's error of -0.986 steps sat 0.014 steps inside its limit because of the zero, and with the solver tolerance also repaired (conversion-bench-tolerance.md) the same row reads +0.672 steps.
