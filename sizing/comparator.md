# Comparator sizing

The preamp is a PMOS-input five-transistor OTA. Its lag on a ramp is Rout times the out node capacitance (the pair's and the sink's drains, the latch input and, in the drawn core, about 21 fF of wire). This is A times C over gm, so a gain of 30 leaves gm and the capacitance on out as the levers. The tail had fourteen bias units while out carried a 25 fF Cout; with Cout taken off out it has ten (doc/failures/offset-mismatch-ff.md, attempts 8 and 9).

Both gates are zeroed to the mirror's Vgs. At ss, -40 C and 1.62 V the zeroed level, the pair's Vsg, the tail's saturation voltage and a 200 mV common-mode rise at the reset level must all fit under vdd, so the mirror sits close to weak inversion.

You can rerun the tables with `sizing/run.sh sizing/preamp_gmid.sp CORNER` (27 C, operating point), `sizing/run.sh sizing/preamp_gain.sp CORNER` (compare-mode gain and lag at -40, 27 and 105 C) and `sizing/run.sh sizing/preamp_headroom.sp ss` (real bias, gates moved 0 to 240 mV above their zeroed levels, at -40 C and 1.62 V).

## Preamp

| Device | Type | W/L (um) | Reason |
|---|---|---|---|
| Tail | pfet_01v8, 10 units | 2/1 each | 2 uA a unit at tt, 14 uA at ss, -40 C from the bias |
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
| Cross pfets | pfet_01v8_lvt | 2/0.35 | fast at 1.62 V; the width halves their part of the offset |
| Cross nfets | nfet_01v8 | 2/0.3 | W/L kept for speed, four times the area for matching |
| Reset | nfet_01v8 | 0.5/0.15 | clears in a half period |
| SR pull-up on clear | pfet_01v8 | 1.5/0.5 | off in power-down, low leakage |

## Switches and capacitors

| Device | Type | Size (um) | Reason |
|---|---|---|---|
| az switches | nfet_01v8 | 0.84/0.5 | low off leakage, and Ron with Ccol above the loop's unity gain |
| settle switch | nfet_01v8 and pfet_01v8, transmission gate | 0.42/0.5 each | passes vbp at every corner, off leakage of pA |
| Hold capacitor | cap_mim_m3_1 to vdd | 12.4 x 12.4 | 310 fF, with the ten tail gates about 0.5 pF |
| azh switch | nfet_01v8 | 0.84/0.15 | twice the dummy |
| azh dummy | nfet_01v8, shorted | 0.5/0.15 | takes back the switch charge on Chold, and centres the trip over the corners |
| azh inverter | pfet_01v8, nfet_01v8 | 0.42/0.5, 0.42/0.15 | drives the dummy, L 0.5 for leakage |
| Ccol, Cramp | cap_mim_m3_1 | eight 7 x 7 units each | 826 fF, top plate on the gate, column divider 0.75 at ff |
| Chold | cap_mim_m3_1 | two 2.335 x 2.335 units | 25 fF |
| Cout | none | | out's own drains and wiring balance Chold; each femtofarad on out costs about 0.5 ns at ss, 1.62 V, 105 C |

## Results

Every figure comes from the schematic with the real bias, as read by the sign-off run of the revision before the core was drawn (four input units, Chold of three and Cout of two units, fourteen tail units, the latch at 1/0.15 and 1/0.35 um). They were not rerun for the present sizes; the README and the datasheet give the present figures.

| Bench | tt | ss | ff |
|---|---|---|---|
| stability, phase margin (deg) | 79.6 | 76.8 | 79.1 |
| delay, worst (ns) | 30.3 | 32.1 | 22.0 |
| conversion, cds_error_steps | +0.17 to +0.35 | +0.01 to +0.58 | -0.80 to -0.78 |
| offset, no mismatch (mV) | +0.05 | 0.00 | -0.10 |
| noise at 105 C, vn (uV) | 203 | 172 | 261 |
| column-to-output gain at 105 C | 25.4 | 30.4 | 18.2 |

The preamp gain at ff, 105 C is still below the 30 of the plan (see the note on preamp gain). The noise and delay rows hold with it.

## Phase margin by the closed-loop response

The stability bench reads the zeroing loop's phase margin from the comparator exactly as the sign-off supplies it, with az and azh closed, the tail held and the latch in reset. Nothing is moved or inserted in the loop. Two AC current sources are attached from vss, one to gcol and one to out, and each is swept on its own. The four node voltages give the transimpedances between the two nodes, where Zgg and Zoo are each node's voltage per unit current into itself, Zgo is the gcol voltage per unit current into out and Zog the out voltage per unit current into gcol. The reciprocal part of the coupling between gcol and out (the az switch and any capacitance across it) is the return path, and the rest is the preamp's transconductance. The loop gain is the return ratio of that transconductance, T = Zgo (Zgo - Zog) / (Zgg Zoo - Zgo²), which holds exactly whatever lies behind the two nodes. The margin is read from T at its first fall through unity and printed as `phase_margin_deg`, the figure of the `autozero_stability` row. The bench fails if the preamp does not invert from gcol to out at 1 kHz, which is what swapped injections look like.

The bench also fits the closed loop's characteristic polynomial, taken as 1 + 1/T, with a quadratic over an octave on each side of its natural frequency. It prints the natural frequency, the damping and the margin that the two-pole relation gives for that damping (`natural_frequency_hz`, `damping`, `two_pole_margin_deg`). This estimate reads 3.7 to 7.6 deg below the return ratio, because the loop's first pole lies near 1 MHz rather than at the origin, and because the preamp's further poles and zeros make 1 + 1/T depart from a quadratic within the fitted band. Use it to follow the damping from one corner to the next, not for the row.

Tian's probe still runs in the same deck on a copy of the cell opened at the gcol terminal of xazcol, and its margin is printed as `tian_phase_margin_deg`. Each of the two comparators has its own bias, switch buffers, column and ramp, so they share only ideal sources. The closed-loop figure reads 0.2 to 0.3 deg above Tian's, because the closed-loop method counts every capacitance between gcol and out (such as the pair's gate-drain overlap) as return path, while Tian's probe leaves it inside the preamp. On the extracted core the gap is 0.4 to 0.5 deg (last two rows), because the drawn core adds wiring between the two nets. Both methods need gcol and out to keep their labels in the extracted netlist, and the bench fails if the switch between them cannot be found.

| Corner | Closed loop (deg) | Tian (deg) | Two-pole estimate (deg) | Run | Netlist |
|---|---|---|---|---|---|
| tt | 79.8 | 79.6 | 76.1 | `signoff sim signoff/dryreset.toml stability --corner tt,ss,ff --schematic --out /tmp/stab/corners -j 2` | schematic with its estimated wire loads |
| ss | 77.0 | 76.8 | 70.8 | same run | schematic with its estimated wire loads |
| ff | 79.3 | 79.1 | 75.6 | same run | schematic with its estimated wire loads |
| ss, 105 C | 74.7 | 74.4 | 67.2 | `signoff sim signoff/dryreset.toml stability --corner ss --at temp=105 --schematic --out /tmp/stab/sshot -j 1` | schematic with its estimated wire loads |
| ss, 105 C | 75.6 | 75.2 | 68.6 | `signoff sim sizing/crossings.toml stability --corner ss --at temp=105 -j 1` | extracted core, Chold of three and Cout of two units |
| ss_passive_low | 70.5 | 70.0 | 64.9 | `signoff sim sizing/crossings.toml stability --corner ss_passive_low -j 1` | extracted core, same revision |
