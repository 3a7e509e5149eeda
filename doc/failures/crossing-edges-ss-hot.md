# Latched edge late at ss, 1.62 V, 105 C

The specification holds the latched edges of the whole circuit (`edges_typical`, -10 to 40 ns after each ramp crossing) at tt only, and the corner crossings hold the conversion bench's edges to the same bound. On the extracted core of commit 49cf815 the latest edge at ss, 1.62 V, 105 C falls 40.05 ns after its crossing (`signoff sim sizing/crossings.toml conversion --corner ss --at temp=105`); the other three edges fall 23.4 to 34 ns after theirs. With the hold capacitor of the tail bias at 11.2 um the same edge read 39.92 ns.

## Cause

The lag behind the ramp is the preamp's Rout times the capacitance on out, over a tail that is lowest at ss. The tail went from fourteen to ten units to bring the active power at tt from 97.4 to under 90 uW, and at ss, 1.62 V, 105 C that cost about 6 ns of delay: 38.3 ns with fourteen units, 40.3 with twelve, and after Cout was taken off out, 30.3 ns with twelve and 34.2 ns with ten (doc/failures/offset-mismatch-ff.md, attempts 7 to 9). The delay bench's `delay_slow_hot` reads 34.1 ns at this crossing. The conversion's edges are measured on the whole circuit, with the pixel and the column in front of the comparator; what makes its latest edge 6 ns later than the delay bench's worst was not traced.

## State

By the trend of the twelve- and ten-unit runs, an eleventh tail unit would give back about 2 ns for about 3.5 uW at tt, which the 90 uW target of the power row does not leave. The case stays on the pending list as `crossing_edges_ss_hot` with its figure. Shorter wiring on out (21 fF now, about 0.5 ns a femtofarad there) is the lever that costs no power; it was not drawn in this revision.
