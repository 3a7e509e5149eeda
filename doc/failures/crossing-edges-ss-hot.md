# Latched edge late at ss, 1.62 V, 105 C

The specification holds the latched edges of the whole circuit (`edges_typical`, -10 to 40 ns after each ramp crossing) at tt only, and the corner crossings hold the conversion bench's edges to the same bound. On the extracted core of commit 49cf815 the latest edge at ss, 1.62 V, 105 C fell 40.05 ns after its crossing (`signoff sim sizing/crossings.toml conversion --corner ss --at temp=105`), and the other three edges 23.4 to 34 ns after theirs. With the hold capacitor of the tail bias at 11.2 um the same edge read 39.92 ns.

## Cause

The lag behind the ramp is the preamp's Rout times the capacitance on out, over a tail that is lowest at ss. The tail went from fourteen to ten units to bring the active power at tt from 97.4 to under 90 uW, and at ss, 1.62 V, 105 C that cost about 6 ns of delay: 38.3 ns with fourteen units, 40.3 with twelve, and after Cout was taken off out, 30.3 ns with twelve and 34.2 ns with ten (doc/failures/offset-mismatch-ff.md, attempts 7 to 9). The delay bench's `delay_slow_hot` reads 34.1 ns at this crossing.

The 6 ns by which the conversion's latest edge stood above the delay bench's worst came from the conversion bench, not from the comparator. The bench read the comparator's zero half a period before az opened, and at this crossing the column falls 0.86 mV in the first row before azh opens and freezes the zero (291.36 mV, then 290.50 mV as a mean over the period before azh opens), which reads as 8.6 ns of extra lag (conversion-zero-reference.md).

## Runs

`signoff sim signoff/dryreset.toml conversion --corner ss --at temp=105` on the extracted core at commit cad48cc, with the repaired zero and abstol 1e-14, read the latest edge at 34.3 ns, and the same record with the zero read before az opens at 40.05 and 41.40 ns in the first row.

The crossing was run again with `signoff sim sizing/crossings.toml conversion --corner ss --at temp=105` on the layout with vhold screened and the bench that measures `function_systematic` from the latch's input (commit 3c50ae0):

| Figure | Row 1 | Row 2 |
|---|---|---|
| codes, signal and reset | 11, 213 | 11, 60 |
| `cds_error_steps` | +0.562 | +0.161 |
| `cds_systematic_steps` | +0.242 | +0.064 |

The four latched edges fall 26.2 to 34.6 ns after their crossings. `clkb_idle_falls` and `q_at_ready` read 0.

## State

The latest edge at this crossing is 34.6 ns, within the 40 ns bound, and the case is off the pending list.
