# Latch kickback hysteresis at ff

After the mirror was widened, the delay bench read 40.0 ns at tt and 44.7 ns at ff (limit 40 ns), while ss improved. The offset bench with mismatch off showed the cause: the up and down trip levels at ff spread to +2.3 and -2.4 mV. This hysteresis is set by the latch's decision-dependent kickback on out and ref, and each millivolt of it costs 10 ns at the delay bench's 0.1 mV/ns. The lower zeroed level (0.5 V at ff instead of 0.77 V) gives the latch's input pair more overdrive, so it kicks harder.

A smaller input pair (1/0.35 um) made the delay worse. A narrower latch tail fixed it, because it limits the charge that the pair moves at the start of evaluation:

| Tail W/L (um) | Delay ff (ns) | Delay ss (ns) | Offset ff, no mismatch (mV) |
|---|---|---|---|
| 4/0.5 | 44.7 | 36.5 | -0.05 |
| 2/0.5 | 39.8 | 35.7 | not run |
| 1.5/0.5 | 36.9 | 35.9 | -0.25 |
| 1/0.5 | 33.0 | 36.1 | -0.35 |

The tail is now 1.5/0.5 um. The kickback that remains still shifts the systematic offset at ff, so the tail width and the azh dummy are tuned together.

Most of the hysteresis turned out to come from the SR stage, which loaded the latch's two outputs differently by its own state. Equal inverter buffers between the latch and the SR stage removed it (see comparator-delay-slow-hot.md).
