# Dark pixel that reads a signal in the pair's benches

The pair's first benches released the pixels' reset while the pair was in power-down and then ran the row. A dark column then read 150 mV of signal at tt (signal level 0.344 V against a reset level of 0.495 V in `signoff sim signoff/dryreset_pair.toml modes`), and a full-scale column ran past the 256-step window.

## Cause

fd keeps its charge once the reset opens, and part of that charge sits on the follower's gate, so fd follows the follower's source through C2. In power-down the column sink is off and the source floats up to about fd minus a threshold, where the follower carries no current. Released there, fd dropped by about 0.3 of the source's fall (0.18 V at tt) once the row turned the sink on and the source came down to its loaded level. A pixel released while its follower carries the row current, as in an imager where the reset ends during the row, reads no such step.

## Fix

Each bench of the pair now opens in the previous row. The short benches (benches/pair_row.inc) solve the operating point with the row active and release the reset there. The conversion bench, which runs the sequencer, runs a plain row that resets the pixels for 1 us, releases them 60 cycles after that row's discharge, and powers down before the switched row. The same 1 us reset as the row's own was needed: an operating point solved in reset stands for an endless reset, and at ss, -40 C the dark column then read its reset level 12 mV below its signal level, because a soft reset that lasts 1 us ends below the level that an endless one reaches. The latch then saw the column below its zero through the whole second window.

The single column's conversion bench still releases its pixel in power-down. Its rows judge each code against the column's own difference, so the step is part of the signal there and costs nothing, and it was left as it is.
