# Comparator sizing

The preamp is a PMOS-input five-transistor OTA. Its lag on a ramp is Rout times the out node capacitance (Cout of 50 fF plus about 20 fF of latch input, junctions and wire). This is A times C over gm, so a gain of 30 leaves gm as the only lever. The tail therefore has fourteen bias units.

Both gates are zeroed to the mirror's Vgs. At ss, -40 C and 1.62 V the zeroed level, the pair's Vsg, the tail's saturation voltage and a 200 mV common-mode rise at the reset level must all fit under vdd, so the mirror sits close to weak inversion.

You can rerun the tables with `sizing/run.sh sizing/preamp_gmid.sp CORNER` (27 C, operating point), `sizing/run.sh sizing/preamp_gain.sp CORNER` (compare-mode gain and lag at -40, 27 and 105 C) and `sizing/run.sh sizing/preamp_headroom.sp ss` (real bias, gates moved 0 to 240 mV above their zeroed levels, at -40 C and 1.62 V).

## Preamp

| Device | Type | W/L (um) | Reason |
|---|---|---|---|
| Tail | pfet_01v8, 14 units | 2/1 each | 2 uA a unit at tt, about 20 uA at ss from the bias |
| Pair | pfet_01v8_lvt | 36/1.2 | L for gain at ff, W for gm/ID near 17 at ss |
| Mirror | nfet_01v8_lvt | 12/2 | zeroed level 0.60 V at ss |

Headroom at ss, -40 C, 1.62 V with the real bias (sizing/preamp_headroom.sp, tail current relative to the zeroed point):

| Mirror, pair, units | Zeroed level (V) | Tail at +200 mV | Gain at ss | Gain at ff, 105 C |
|---|---|---|---|---|
| 2/2, 30/0.9, 10 | 0.73 | 0.40 | 41 | 27 |
| 8/2, 30/0.9, 10 | 0.61 | 0.88 | 36 | 25 |
| 12/2, 36/1.2, 14 | 0.60 | 0.80 | 46 | 32 |

The gains in this table are DC figures from the sizing deck. The noise bench's 100 kHz figures are about 15% lower at ff.

Compare-mode sweep of the pair length with eight units and 60 fF on out, at 27 C (sizing/preamp_gain.sp):

| Pair L (um) | Gain tt | Lag tt (ns) | Gain ff 105 C |
|---|---|---|---|
| 0.5 | 17.7 | 15 | 14.4 |
| 0.6 | 21.9 | 18 | 19.0 |
| 0.8 | 32.6 | 28 | 28.9 |

## Latch

| Device | Type | W/L (um) | Reason |
|---|---|---|---|
| Tail | pfet_01v8 | 1.5/0.5 | narrow for less kickback, L 0.5 for reset leakage |
| Pair | pfet_01v8_lvt | 2/0.35 | light load on out and ref |
| Cross pfets | pfet_01v8_lvt | 1/0.35 | fast at 1.62 V |
| Cross nfets | nfet_01v8 | 1/0.15 | speed |
| Reset | nfet_01v8 | 0.5/0.15 | clears in a half period |
| SR pull-up on clear | pfet_01v8 | 1.5/0.5 | off in power-down, low leakage |

## Switches and capacitors

| Device | Type | Size (um) | Reason |
|---|---|---|---|
| az switches | nfet_01v8 | 0.42/0.5 | low off leakage on gcol at ff, 105 C |
| azh switch | nfet_01v8 | 0.84/0.15 | twice the dummy |
| azh dummy | nfet_01v8, shorted | 0.42/0.15 | takes back the switch charge on Chold |
| azh inverter | pfet_01v8, nfet_01v8 | 0.42/0.5, 0.42/0.15 | drives the dummy, L 0.5 for leakage |
| Ccol, Cramp | cap_mim_m3_1 | 14 x 14 | 400 fF |
| Chold, Cout | cap_mim_m3_1 | 4.85 x 4.85 | 50 fF, matched pair |

## Results

Every figure comes from the schematic with the real bias.

| Bench | tt | ss | ff |
|---|---|---|---|
| stability, phase margin (deg) | 72.2 | 63.6 | 73.1 |
| stability, unity gain (MHz) | 34.4 | 29.5 | 39.0 |
| delay, worst (ns) | 37.1 | 35.9 | 36.9 |
| conversion, cds_error_steps | -0.78 to -0.64 | 0.04 to 0.13 | not run |
| conversion, lag_ns | 28.2 to 36.0 | 35.2 to 38.7 | not run |
| offset, no mismatch (mV) | -0.049 | -0.049 | -0.250 |
| noise at 105 C, vn (uV) | 459 | 423 | 512 |
| preamp gain at 105 C | 36.2 | 41.0 | 28.1 |

The noise row is not met. The preamp gain at ff, 105 C is below 30.
