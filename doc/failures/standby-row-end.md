# Power-down current after a row

The standby bench held enable low from the start and never reset its pixel, so it measured the macro in a state that no row leaves. It read 77.6 nA at ff, 1.98 V, 105 C against the specification's 200 nA (`standby`).

## Cause

In power-down the column sink is off, but the pixel's follower stays selected and keeps charging the 2 pF column line from vdd in weak inversion. Its current depends on where the column stands when pd is asserted, and a row ends with the sink on and the column at the pixel's loaded reset level, well below the level where the follower stops. After a row the column climbs for tens of microseconds, so the power-down current that follows a row is largely this charge.

Runs of the standby bench at ff with the variants below, each averaging vdd's current over 1 us from 1.005 us (the first row on commit cad48cc, the others on this revision, the comparator extracted and powered down in all):

| State | Power-down current |
|---|---|
| Pixel never reset, pd from the start | 77.6 nA |
| Pixel reset, released at 0.5 us, pd from the start | 77.6 nA |
| Pixel reset, released at 1.05 us, pd from the start | 59.5 nA |
| Pixel reset held on, pd from the start | 73.5 nA |
| Pixel at the bottom of the swing, pd from the start | 13.7 nA |
| Short row, pixel at the bottom of the swing, then pd | 253.8 nA |
| Short row, pixel at its reset level, then pd | 296.2 nA |

The same deck run by hand to 20 us after the short row with the pixel at its reset level reads 98 nA over the second microsecond after pd, 35 nA over the fifth and 11 nA over the twentieth, while the column climbs from 0.62 to 0.97 V.

## Fix

The bench now runs a short row (enable from 0.1 to 0.85 us, ended before the discharge pulse) with the pixel reset and released at 0.5 us and select on, then asserts pd with the clock running. That is the worst state found. It averages 100 clock periods over the second microsecond of power-down, from 1.855 to 2.855 us, as the plan's bench does for its own start ("averaged over whole periods after 1 us"), and reads 108.0 nA at ff (`signoff sim signoff/dryreset.toml standby --corner ff`, extracted core). Over the first microsecond after pd, from 1.005 us, the same row reads 296 nA, and the bench's comment gives that figure. The bench is still about 15 s a run.

The current is the column's own charge and falls off with the time since the row ended. It is not a leak in the comparator or the bias. The single column's column load has no way to stop it, and it was left as it is. The pair's column loads park their columns at vdd with a pfet while pd is high, where the follower draws nothing, and the pair reads about 32 nA in the same window (doc/failures/pair-lift-and-park.md).
