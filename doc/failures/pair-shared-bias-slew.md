# Shared bias too slow for two held tails

The first pair shared the single column's `bias` between both comparators. In the pair's wake-up bench at ss, 1.62 V, -40 C the held tail of column a, read against the bias line's replica, stood 59.8% low when az opened and 59.2% low while the ramps were compared (`signoff sim signoff/dryreset_pair.toml wakeup --corner ss`, comparator extracted, before the shielded layout). At tt it read -4.9% and at ff +0.3%.

## Cause

In power-down each comparator pulls its held tail node vhold to vdd. At wake-up vbp must pull both vhold nodes, 310 fF and the ten tail gates each, down from vdd through the settle switches, and the only path that removes that charge is the beta multiplier's wide nfet pair, which carries the core current. Two held tails take twice the time of one. At ss cold vbp still moved about 30 mV every 100 ns when settle opened at cycle 90 (900 ns after the release), and vhold was frozen 75 mV above vbp's final level of 0.402 V. The single column reads -0.06% at the same corner because its bias pulls one held tail.

## Fix

The pair has its own bias, `bias_pair` (ip/bias_pair.spice), with every core device doubled: two mirror units a side, two reference units against sixteen wide units (still 1 to 8) and half the degeneration resistor. The core then runs twice the current at the same current density, so vbp, vbn and vbc sit where the single column's sit (the tail copy in the start-up bench reads 11.49 uA at tt against 11.80 uA, and the sink 1.463 against 1.504 uA, because the shorter resistor's contacts weigh more). The consumers' units (sink reference and cascode bias) are unchanged. With it the held tail reads +0.46%, -1.09% and +0.70% at az opening and +1.48%, -0.08% and +1.70% while the ramps are compared (tt, ss, ff), still on the unshielded layout.

The doubled core lost the cold start at ss: with all nodes at zero and the supply ramping, vbp rose with the supply before the larger vn node charged, the start-up's arm node was charged while vbp was still low, and the kick ended before the core conducted. The core stayed off for the whole 3 us record at ss and took 1.50 us at tt (`signoff sim signoff/dryreset_pair.toml startup`). Doubling the kick devices did not help (still off at ss, 1.58 us at tt), and a start-up sense pfet of 0.42/4 um instead of 0.42/1 um fixed tt (650 ns) but not ss, where a pfet_01v8 kick with its gate on arm is off once arm passes 0.57 V. The kick devices are now pfet_01v8_lvt 0.42/0.5 um, which stay on until arm is within 0.6 V of vdd. The start-up then takes 220, 325 and 154 ns (tt, ss, ff). A 0.42/1 um lvt kick failed the cold start at ss again.

The lvt kick device leaks into vn once the bias runs, because its gate then sits at vdd with no more than its own threshold to keep it off. At ff, 105 C that leak raises the tail copy from 16.02 to 16.13 uA (0.7%). In power-down the pfet_01v8 in series with it, gated by pd, blocks the path.

## Attempts

1. Shared single-column bias, settle at cycle 90: held tail -59.8% at az opening at ss.
2. Shared single-column bias with settle held to cycle 147 (a trial image of the sequencer, not kept): vbp settled to 0.4037 V by 2.9 us, but settle then opens one cycle before az, which leaves the zeroing loop no time on the held tail.
3. `bias_pair` at twice the core current, with an lvt start-up kick: kept.
