# Preamp gain against ramp lag

The first preamp had the planned six tail units (12 uA at tt) and a pair of 30/0.9 um. Its sizing sweep gave a ramp lag (Rout times the out node capacitance) of 25 to 33 ns at a gain of 30 to 35. With 10 ns of wait and 3 ns of logic, this misses the delay row at 40 ns. Because the lag is A times C over gm, a gain of at least 30 on 70 fF needs about 110 uS of gm, which a pfet_01v8_lvt pair at gm/ID of 15 only reaches with about 8 uA a side.

Ten tail units (about 20 uA at tt, 14 uA at ss) fixed the delay row, but the gain stayed short at ff, 105 C. The noise bench read a column-to-output gain of 18.4 with a divider of 0.76 there, so the preamp gain was about 24 against the 30 required.

The pair's drain-source voltage equals its own Vsg while the gates are zeroed, only 0.36 V at ff, so the pair's gds sets the gain there. At ss the pair has 0.7 V and the mirror's gds matters more. The gain therefore runs about 1.4 times higher at ss than at ff for every size tried, and a longer pair that reaches 30 at ff raises the lag at ss with it. The pair is now 36/1.2 um and the tail has fourteen units (28 uA at tt, 20 uA at ss), which buys back the lag.

| Corner, 105 C | Preamp gain | Column divider | Column-to-output gain |
|---|---|---|---|
| tt | 36.2 | 0.72 | 25.9 |
| ss | 41.0 | 0.75 | 30.7 |
| ff | 28.1 | 0.67 | 18.9 |

The gain at ff is still below 30, so this note stays open. Larger pairs lower the divider through their own gate and Miller capacitance, so the column-to-output gain barely moves (19.3 at ff with a 40/1.4 um pair and a 20/2.5 um mirror, which also pushed the delay at ss to 40.6 ns). More tail current would help, at the cost of active power and of the bias noise that the tail copies.
