# Held tail current off its settled value

The tail-bias hold adds about 0.5 pF to vbp while settle is high (250 fF of hold capacitor and the gates of fourteen tail units), and the beta multiplier must pull all of it from vdd at every wake-up. The wake-up bench compares the held tail, read through a small replica on the held node just before az opens, with a replica on the bias line at the end of the record.

With the first sequence (settle falling at cycle 60, two cycles before az closed), the held tail at ss, 1.62 V, -40 C read 4.1% below its settled value. The bias and the held node were still at 96% of their final current at 580 ns, with an error time constant of about 60 ns.

Settling for 80 cycles brought the bias within 0.1% by the time settle fell, but the held tail still read -1.2% at ss. The discharge pulse and the closing of az move the gates from wherever they floated in power-down to their zeroed level, so the tail node moves too, and the tail devices' gate-drain capacitance couples that step into the held node once it is floating.

The sequencer now releases pd, settles the bias for 80 cycles, pulses discharge and closes az at cycle 82, and opens settle at cycle 90, when the zeroing loop has brought the tail node to its operating point. The hold is still frozen 460 ns before az opens, so the zeroing loop settles on the held tail and the sample and the comparison see the same tail current. The wake-up time grows from 1.29 us to 1.49 us.

| Sequence | tt | ss | ff |
|---|---|---|---|
| settle falls at cycle 60, az closes at 62 | | -4.1% | |
| settle falls at cycle 80, az closes at 82 | -0.37% | -1.24% | -0.07% |
| settle falls at cycle 90, az closes at 82 | +0.78% | +0.65% | +0.56% |

The figures are from `signoff sim signoff/dryreset.toml wakeup --corner tt,ss,ff` on the schematic. The remaining positive error is the charge that the settle switch's nfet leaves on the held node when it opens. The project's row `wakeup_tail_hold` holds the error within 1%.

Part of the positive error left here was the settle line's own wiring, not the settle switch's charge: the extracted core coupled settle, settleb and pdb onto vhold until the layout screened them (doc/failures/extracted-vhold-coupling.md), and with the screen the held tail reads +0.49%, -0.12% and +0.65% while the ramps are compared (sign-off run of commit 74d38b0).
