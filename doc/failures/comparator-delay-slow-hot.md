# Delay over its limit at ss and 105 C

The delay bench, run outside the locked corners at ss, 1.62 V and 105 C, read 40.7 ns against the specification's 40 ns, with the ten crossings spread from 31.8 to 40.7 ns. The locked corners read 35.9 to 37.1 ns. The case is kept as the project's row `delay_slow_hot`.

## Cause

More tail current and a smaller pair did not move the worst figure, so the preamp's lag was not the whole story. A record of out and ref at each evaluation edge showed that the latch waited for out - ref of about +17 mV at ss, 105 C before it decided, where a few millivolts should do. Two effects added up:
- Each evaluation kicked ref about 10 mV further than out. ref carried Chold and about 8 fF, while out carried Cout of the same 50 fF plus about 35 fF of the pair's and the sink's drains, so the common-mode kickback turned differential.
- The SR stage hung on the latch's outputs loaded decide and lose by different gates (0.5 and 1.0 um on decide, 0.5 and 1.5 um on lose), and their channel charge depended on the state that the SR stage held. The latch therefore favoured its last decision. With mismatch off the offset bench at ff tripped at +0.91 mV going up and -2.41 mV going down, about 30 mV at the latch inputs.

## Fix

Equal pairs of inverters now sit between the latch and the SR stage, so decide and lose see the same load whatever the SR stage holds. Cout is 38 fF, smaller than Chold by about the drain capacitance on out, so that both nodes carry nearly the same total. Each millivolt of hysteresis cost about 10 ns in the delay bench, so the buffers removed most of the excess. The up and down trips at ff are now +0.11 and -0.31 mV, which is the ramp lag of the slow offset ramp.

| Change, at ss, 1.62 V, 105 C | Worst delay (ns) | Best of ten (ns) |
|---|---|---|
| First circuit | 40.7 | 31.8 |
| Sixteen tail units | 40.7 | 30.0 |
| Pair 24/1.2 um | 40.7 | 31.9 |
| Cout 40 fF | 38.7 | 29.9 |
| Cout 20 fF | 31.7 | 22.9 |
| Cout 20 fF, latch outputs buffered, az switches 0.84 um | 28.9 | 20.2 |
| Cout 38 fF, latch outputs buffered, az switches 0.84 um | 33.0 | 24.3 |

Each row is one `signoff sim signoff/dryreset.toml delay --corner ss --at temp=105` run on the schematic. A Cout below about 35 fF moves the systematic offset at ff past -0.3 mV (see comparator-offset-ff.md), so Cout is 38 fF. The last row is also what the sign-off run of this revision reads for `delay_slow_hot` (32.96 ns), and `delay` reads 30.3, 32.1 and 22.0 ns at tt, ss and ff. That leaves about 3 ns, or about 10 fF on out at 0.3 ns a femtofarad, for the drawn core.
