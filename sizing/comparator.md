# Comparator sizing

The preamp is a PMOS-input five-transistor OTA. Its lag on a ramp is Rout times the out node capacitance (Cout of 50 fF plus about 20 fF of latch input, junctions and wire). This is A times C over gm, so a gain of 30 leaves gm as the only lever. The tail therefore has ten bias units. You can rerun the tables with `sizing/run.sh sizing/preamp_gmid.sp CORNER` (27 C, operating point) and `sizing/run.sh sizing/preamp_gain.sp CORNER` (compare-mode gain and lag at -40, 27 and 105 C).

## Preamp

| Device | Type | W/L (um) | Reason |
|---|---|---|---|
| Tail | pfet_01v8, 10 units | 2/1 each | 2 uA a unit at tt, about 14 uA at ss from the bias |
| Pair | pfet_01v8_lvt | 30/0.9 | gm/ID near 15, gain above 30 at tt and ss |
| Mirror | nfet_01v8_lvt | 2/2 | gm/ID near 10 for noise, out near 0.65 V |

Compare-mode sweep of the pair length with eight units and 60 fF on out, at 27 C (sizing/preamp_gain.sp):

| Pair L (um) | Gain tt | Lag tt (ns) | Gain ff 105 C |
|---|---|---|---|
| 0.5 | 17.7 | 15 | 14.4 |
| 0.6 | 21.9 | 18 | 19.0 |
| 0.8 | 32.6 | 28 | 28.9 |

## Latch

| Device | Type | W/L (um) | Reason |
|---|---|---|---|
| Tail | pfet_01v8 | 4/0.5 | L 0.5 for reset leakage |
| Pair | pfet_01v8_lvt | 2/0.35 | light load on out and ref |
| Cross pfets | pfet_01v8_lvt | 1/0.35 | fast at 1.62 V |
| Cross nfets | nfet_01v8 | 1/0.15 | speed |
| Reset | nfet_01v8 | 0.5/0.15 | clears in a half period |
| SR pull-up on clear | pfet_01v8 | 1.5/0.5 | off in power-down, low leakage |

## Switches and capacitors

| Device | Type | Size (um) | Reason |
|---|---|---|---|
| az switches | nfet_01v8 | 0.42/0.5 | low off leakage on gcol at ff, 105 C |
| azh switch | nfet_01v8 | 0.42/0.15 | least charge on Chold |
| Ccol, Cramp | cap_mim_m3_1 | 14 x 14 | 400 fF |
| Chold, Cout | cap_mim_m3_1 | 4.85 x 4.85 | 50 fF, matched pair |

## Results

Every figure comes from the schematic with the real bias.

| Bench | tt | ss | ff |
|---|---|---|---|
| stability, phase margin (deg) | 82.8 | 64.7 | 86.8 |
| stability, unity gain (MHz) | 25.6 | 21.7 | 28.6 |
| delay, worst (ns) | 35.0 | 34.8 | 33.8 |
| offset, no mismatch (mV) | -0.149 | -0.149 | -0.450 |
| noise at 105 C, vn (uV) | 767 | 617 | 881 |

The noise row and the systematic offset at ff are not met. The preamp gain at ff, 105 C (about 24) is below 30.
