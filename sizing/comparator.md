# Comparator sizing

The preamp is a PMOS-input five-transistor OTA. Its lag on a ramp is Rout times the out node capacitance (Cout of 38 fF plus about 35 fF of the pair's and the sink's drains, latch input and wire). This is A times C over gm, so a gain of 30 leaves gm as the only lever. The tail therefore has fourteen bias units.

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
| Output buffers | pfet_01v8 0.84/0.15 and 0.84/0.5, nfet_01v8 0.42/0.15 | two inverters a side | equal load on decide and lose whatever the SR stage holds |
| Cross pfets | pfet_01v8_lvt | 1/0.35 | fast at 1.62 V |
| Cross nfets | nfet_01v8 | 1/0.15 | speed |
| Reset | nfet_01v8 | 0.5/0.15 | clears in a half period |
| SR pull-up on clear | pfet_01v8 | 1.5/0.5 | off in power-down, low leakage |

## Switches and capacitors

| Device | Type | Size (um) | Reason |
|---|---|---|---|
| az switches | nfet_01v8 | 0.84/0.5 | low off leakage, and Ron with Ccol above the loop's unity gain |
| settle switch | nfet_01v8 and pfet_01v8, transmission gate | 0.42/0.5 each | passes vbp at every corner, off leakage of pA |
| Hold capacitor | cap_mim_m3_1 to vdd | 11.2 x 11.2 | 250 fF, with the tail gates about 0.5 pF |
| azh switch | nfet_01v8 | 0.84/0.15 | twice the dummy |
| azh dummy | nfet_01v8, shorted | 0.42/0.15 | takes back the switch charge on Chold |
| azh inverter | pfet_01v8, nfet_01v8 | 0.42/0.5, 0.42/0.15 | drives the dummy, L 0.5 for leakage |
| Ccol, Cramp | cap_mim_m3_1 | 14 x 14 | 400 fF, top plate on the gate |
| Chold | cap_mim_m3_1 | 4.85 x 4.85 | 50 fF |
| Cout | cap_mim_m3_1 | 4.2 x 4.2 | 38 fF, so that out's total is near ref's |

## Results

Every figure comes from the schematic with the real bias, as read by the sign-off run of this revision (`signoff run signoff/dryreset.toml`).

| Bench | tt | ss | ff |
|---|---|---|---|
| stability, phase margin (deg) | 79.6 | 76.8 | 79.1 |
| delay, worst (ns) | 30.3 | 32.1 | 22.0 |
| conversion, cds_error_steps | +0.17 to +0.35 | +0.01 to +0.58 | -0.80 to -0.78 |
| offset, no mismatch (mV) | +0.05 | 0.00 | -0.10 |
| noise at 105 C, vn (uV) | 203 | 172 | 261 |
| column-to-output gain at 105 C | 25.4 | 30.4 | 18.2 |

The preamp gain at ff, 105 C is still below the 30 of the plan (see the note on preamp gain). The noise and delay rows hold with it.
