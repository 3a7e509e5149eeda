# Systematic conversion error without the quantization

The function rows compare the counter's codes with the column's own difference and carry up to a step of quantization, because the signal and reset edges can fall at opposite ends of a clock period. `function_systematic` gives the double-sampled error with the quantization removed.

## First measure: dithered conversions

The first version converted each level of the conversion bench's second row seven times, the k-th with its ramp starting k/6 of a step lower, and took each level's counter offset from the spread of its codes against its crossings. A plain dither bunched the crossings into half a clock period, because the column drifts by about a step between conversions at ff, so the dithered ramps also followed the column's drift through a bench sample-and-hold. On the extracted core of commit cad48cc it read +0.062, +0.024 and +0.158 steps at tt, ss and ff, with at most 0.23 of a period between the crossings' phases. The extra conversions doubled the bench, to 650 s of CPU a corner, and the bench became the longest single run of CI on eight cores, so the pair's configuration and the single column's could not both fit CI's time.

## Second measure: the mean of out less ref

The second version read out less ref as its mean over one clock period and took the time at which it changed sign in each window. At ff it read -0.77 and -0.60 steps, while the counter's own edges rose up to 6 ns before that crossing (trip lag 18.5 to 26.2 ns against latched lags of 12.4 to 22.2 ns). The mean carries the latch's kickback, which is not what the latch sees when it decides, and the preamp's output slope differs between a low and a high column, so the offset between the mean and the latch's threshold does not cancel. It was dropped.

## Measure kept: the latch's input at each evaluation

The bench saves out and ref. The measurement reads out less ref 0.2 ns before each fall of clkb, where each evaluation starts, and interpolates between the two evaluations around its change of sign. That time, less the ramp's crossing of the column (both read against the zero frozen at azh opening), is the preamp's lag without the wait for the next clock edge. The systematic error of a row is the reset conversion's lag less the signal conversion's, in clock periods, plus any difference in the two ramps' start levels. On the records of the conversion bench (`signoff sim signoff/dryreset.toml conversion --corner tt,ss,ff`, extracted core, this revision) it reads, for the first row (225, 181 and 251 steps of reset code) and the second (51, 49 and 65):

| Corner | Row 1 | Row 2 | Dithered, row 2, commit cad48cc |
|---|---|---|---|
| tt | +0.299 | +0.055 | +0.062 |
| ss | +0.388 | +0.050 | +0.024 |
| ff | +0.461 | +0.123 | +0.158 |

The second row agrees with the dithered measure within 0.04 steps at each corner. The first row, with the column at full scale, carries a larger error, because the preamp's lag grows with the column's level between the two conversions. The row holds both. The evaluation-sampled measure adds no simulation, and its tests in tests/test_conversion.py plant known lag differences of both signs, in both row orders, with out of either polarity and a kick on ref while the latch evaluates.
