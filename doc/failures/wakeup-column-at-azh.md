# Wake-up column read at the wrong instant

The wake-up bench judged the column 1 ns before az opened, with one pixel at the bottom of the swing, and read 0.95 mV at ss against the project's 1 mV (`wakeup_column`). The zero is not frozen when az opens. Chold goes on tracking the preamp output until azh opens 120 ns later, so the column level that the conversion is referred to is the one at azh opening. Between the two edges the column moves: the az edge's channel charge kicks it about 1 mV down through Ccol, and the follower brings it back with a time constant of about 150 ns, while a column still settling from the discharge comes the rest of the way. One pixel level also left the other swings untested.

## Fix

The bench now carries two macros on one sequencer, clock and ramp, sharing the row lines. The first pixel is exposed to the bottom of the swing (5.2 nA for 300 ns) and the second to about mid-swing (1.4 nA, a column 0.33 V against 0.21 V at the bottom at ss). Each column is read 1 ns before the midpoint of its own azh edge, and the row takes the worse of the two as `column_error_at_azh_mv`. One deck with two macros costs about twice the CPU time of the single macro (66 s a corner against 34 s), the same as two decks, and keeps the worse of the two in one figure. The figures at az opening are still printed for each pixel.

| Column from its final level | tt | ss | ff |
|---|---|---|---|
| Bottom pixel at az opening | 0.36 mV | 0.90 mV | 0.39 mV |
| Bottom pixel at azh opening | 0.55 mV | 0.11 mV | 0.72 mV |
| Mid pixel at az opening | 0.51 mV | 0.06 mV | 0.45 mV |
| Mid pixel at azh opening | 0.60 mV | 0.33 mV | 0.75 mV |

These are from `signoff sim signoff/dryreset.toml wakeup --corner tt,ss,ff -j 3` on the extracted core of this revision. The layout of commit cad48cc gives the same figures within 0.04 mV. The row reads 0.75 mV at ff, so the instant moved the worst corner from ss to ff and the margin from 0.05 to 0.25 mV. The wake-up time is the later of the two pixels and reads 1.56, 1.57 and 1.59 us.

## Crossing with high passives

At ff, 1.98 V, 105 C with high passives (`signoff sim sizing/crossings.toml wakeup --corner ff_passive_high -j 1`) the bottom pixel reads 1.67 mV at az opening and 1.36 mV at azh opening, and the mid pixel 2.03 and 1.49 mV. The crossing still misses 1 mV at azh opening, by 0.49 mV, for the reason given in the note on the column kicked at wake-up (the follower's recovery from the discharge with about 140 ns of time constant there).
