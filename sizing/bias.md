# Bias sizing

The bias is a beta multiplier whose NMOS pair (1 to 8, 10/1 um units of nfet_01v8_lvt) runs in weak inversion, so its current is about n*UT*ln(8)/R. The resistor is 36 um of res_high_po_0p35. Its positive temperature coefficient partly offsets the fall of UT at -40 C, which keeps the current at ss, -40 C and res high at 0.72 of its typical value.

The PMOS mirror is the pfet_01v8 2/1 um unit that consumers repeat. Three more units feed the column sink reference (four sink stacks, of which column_load repeats three) and the cascode-gate diode (3/0.5 um).

| Device | W/L (um) | Reason |
|---|---|---|
| Mirror units (4) | 2/1 | consumer unit, L of 1 um for power-down leakage |
| Pair reference | 10/1 | weak inversion at 2 uA |
| Pair wide (8) | 10/1 | ratio 8 |
| Resistor | 0.35 x 36 | about 2 uA per unit at tt |
| Sink reference stacks (4) | 8/2 over 5/1 | same stacks as column_load |
| Cascode-gate diode | 3/0.5 | puts the sink drains about 80 mV up |
| Start-up and power-down pfets | 0.42/0.5 or 0.42/1 | off with L of 0.5 um or more in power-down |
| Power-down nfets | 0.42/0.15 | narrow, so their leakage is a few pA |

The start-up pfet feeds vn until the mirror charges its gate node (arm) to vdd, after which it draws nothing. pd discharges arm, and a series pfet gated by pd opens the start-up path in power-down, so every release from power-down restarts the core.

## Sweeps

`bias_unit.sp` prints the current of one consumer unit with its drain at 1.1 V, at 1.62 V and -40 C (run with `sizing/run.sh sizing/bias_unit.sp ss`). It gives 1.64 uA with nominal resistors.

## Results

The startup testbench gives these figures (start-up limit 1000 ns, tail at least 8 uA at ss).

| Corner | Release (ns) | Cold start (ns) | pd pulse (ns) | start_ns | Tail, 6 units (uA) | Per unit (uA) | Sink (uA) | Core (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 252 | 469 | 234 | 469 | 11.80 | 1.97 | 1.50 | 8.01 |
| ss | 367 | 477 | 365 | 477 | 8.50 | 1.42 | 1.09 | 5.84 |
| ff | 177 | 259 | 164 | 259 | 16.43 | 2.74 | 2.08 | 11.07 |
| ss, 105 C | 268 | 721 | 259 | 721 | 12.13 | 2.02 | 1.55 | 8.25 |
| ff, 1.62 V | 200 | 396 | 186 | 396 | 15.52 | 2.59 | 1.97 | 10.51 |
| ff, -40 C | 228 | 239 | 209 | 239 | 12.01 | 2.00 | 1.53 | 8.13 |
| tt, -40 C | 282 | 309 | 281 | 309 | 10.00 | 1.67 | 1.28 | 6.81 |

In power-down at ff, 1.98 V and 105 C the bias draws 4.2 nA, read from the startup transient before the release.
