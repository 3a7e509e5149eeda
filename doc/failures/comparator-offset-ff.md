# Systematic offset at ff

With mismatch off, the offset bench read -0.149 mV at tt and ss, but -0.450 mV at ff (1.98 V, 105 C). The systematic part must stay at most 0.3 mV. The azh switch leaves half its channel charge on Chold when it opens, about 0.25 fC at ff, or 5 mV on 50 fF, and this is divided only by the column-to-output gain (about 18 at ff).

A shorted dummy on the ref side of the azh switch now takes this charge back. The dummy has to be half of the switch and cannot be narrower than 0.42 um, so the switch is 0.84/0.15 um. An inverter inside the comparator drives the dummy from azh.

| Corner | Before (mV) | After (mV) |
|---|---|---|
| tt | -0.149 | -0.049 |
| ss | -0.149 | -0.049 |
| ff | -0.450 | -0.250 |

The offset bench resolves the mean in steps of 0.05 mV, because the latch decides once per 10 ns clock period on a 0.01 mV/ns ramp. The latch tail width also moves the ff figure (see latch-kickback-ff.md).

## Smaller Cout

Cout was later reduced for the delay (see comparator-delay-slow-hot.md). The systematic offset at ff follows the balance of out against ref, and with the latch outputs buffered it reads as below (`signoff sim signoff/dryreset.toml offset --corner ff,tt --samples 0`, schematic).

| Cout | Offset ff (mV) | Offset tt (mV) | Delay at ss, 105 C (ns) |
|---|---|---|---|
| 20 fF | -0.40 | -0.05 | 28.9 |
| 27 fF | -0.30 | -0.05 | |
| 33 fF | -0.20 | +0.05 | 31.9 |
| 38 fF | -0.10 | +0.05 | 33.0 |
| 42 fF | -0.05 | +0.05 | |

Cout is 38 fF, which gives 0.2 mV of margin on the systematic offset and about 3 ns on the delay. Shorted dummies on the az switches moved the ff figure back to -0.30 mV and were removed (see wakeup-az-edge-spike.md).
