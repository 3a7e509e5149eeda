# Preamp gain against ramp lag

The first preamp had the planned six tail units (12 uA at tt) and a pair of 30/0.9 um. Its sizing sweep gave a ramp lag (Rout times the out node capacitance) of 25 to 33 ns at a gain of 30 to 35. With 10 ns of wait and 3 ns of logic, this misses the delay row at 40 ns. Because the lag is A times C over gm, a gain of at least 30 on 70 fF needs about 110 uS of gm, which a pfet_01v8_lvt pair at gm/ID of 15 only reaches with about 8 uA a side.

The fix was ten tail units (about 20 uA at tt, 14 uA at ss). The delay bench now reads 35.0 ns at tt, 34.8 ns at ss and 33.8 ns at ff.

The gain is still short at ff, 105 C. The noise bench reads a column-to-output gain of 18.4 with a divider of 0.76 there, so the preamp gain is about 24 against the 30 required. A longer pair would restore the gain, but it would push the delay at ss past its limit.
