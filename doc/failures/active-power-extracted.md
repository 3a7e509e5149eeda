# Active power near its limit on the extracted core

The `power` row (tt, 1.8 V, at most 100 uW) read 97.4 uW on the extracted core in the sign-off run of commit f30f450, against 79.5 uW on the schematic of commit e8c361b. The growth of the latch for the offset (doc/failures/offset-mismatch-ff.md) first took it over the limit: 100.05 uW with the cross-coupled nfets at 2/0.3 um and 104 uW with a 4/0.35 um input pair.

## Cause

The active bench was run on a trial copy that saves the comparator's nets (`signoff sim signoff/dryreset.toml active --corner tt`, extracted core of commit 04f406e). For each net, the extracted wiring capacitance (every capacitor of the extraction that touches it, coupling counted in full) times vdd times the net's upward voltage travel over the 48 averaged clock periods gives the power that its wiring draws:

| Net | Wiring | Rise a period | Power |
|---|---|---|---|
| decide | 12.2 fF | 1.63 V | 3.6 uW |
| clkb | 7.7 fF | 1.86 V | 2.6 uW |
| set | 7.1 fF | 1.61 V | 2.1 uW |
| decideb | 6.7 fF | 1.44 V | 1.7 uW |
| lose | 12.2 fF | 0.76 V | 1.7 uW |
| drainp, drainn | 3.8 fF each | 2.1 V | 2.8 uW |
| source | 2.8 fF | 1.34 V | 0.7 uW |
| reset, loseb | 7.3, 6.7 fF | 0.5 V | 1.3 uW |
| q, out, ref, qb and the rest | | | 1.7 uW |
| All | | | 18.2 uW |

That is the 18 uW between the extracted core and the schematic. The ramp stays below the column during the averaged periods, so decide wins at every edge: decide, decideb and set swing in full every period and lose only partly. The drains and the common source swing every period whatever the decision. Little of the 18 uW moves with the devices' sizes: it is the latch's wiring, about 55 fF switched every period.

## Fix

The preamp's tail is the largest single draw, 27.5 uA at tt with fourteen units. Once out had lost its Cout (the same note, attempt 8), `delay_slow_hot` read 30.3 ns, so the tail went to ten units: 86.0 uW at 34.2 ns. Twelve units would have left 93 uW. The larger latch that the offset needs adds about 1.2 uW (87.4 uW in its trial), and the sign-off run of commit 49cf815 reads 87.2 uW against 68.0 uW on the schematic of the same commit. The same breakdown on that core (trial copy of commit 49cf815) reads 19.0 uW of wiring power, with decide at 3.7 uW and clkb at 2.9 uW the largest. A tighter latch layout, with lose and decide on shorter tracks, is the next lever for power; it was not drawn.

## At the crossings

The specification holds the power at tt only, and the corner crossings hold the active bench's figure to the same 100 uW. At ff_passive_high (ff, 1.98 V, 105 C, high passives) it reads 109.7 uW on the extracted core, and 94.5 uW at ff, 1.62 V, 105 C (doc/corner_crossings.md). At ff, 105 C the tail runs 27.5 uA, and at 1.98 V the same switched capacitance draws 21% more than at 1.8 V. Bringing that case under 100 uW would need about a third off the tail at ff, which the delay at ss, 1.62 V, 105 C cannot give, so it stays on the pending list as `crossing_power_ff_passive_high` with its figure.
