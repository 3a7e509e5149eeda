# Runs at the crossings of the ranges

The locked corners pair the slow process with cold and the fast process with hot. The shortest benches were run once more, outside CI, at the crossings that the specification's ranges allow, with `signoff sim signoff/dryreset.toml BENCH --corner C --at ...` on the schematic.

| Bench | Crossing | Figure | Limit | State |
|---|---|---|---|---|
| stability | ss, 1.62 V, 105 C | 60.9 deg | at least 60 deg | met, with little margin |
| stability | ff, 1.62 V, -40 C | 69.8 deg | at least 60 deg | met |
| delay | ss, 1.62 V, 105 C | 40.7 ns | at most 40 ns | missed, kept as the row `delay_slow_hot` |
| delay | ff, 1.62 V, -40 C | 30.3 ns | at most 40 ns | met |
| startup | ss, 1.62 V, 105 C | 721 ns | at most 1000 ns | met |
| startup | ff, 1.62 V, 105 C | 396 ns | at most 1000 ns | met |
| startup | ff, 1.98 V, -40 C | 239 ns | at most 1000 ns | met |
| column | ss, 1.62 V, 105 C | 332 mV | at least 200 mV | met |
| column | ff, 1.62 V, 105 C | 431 mV | at least 200 mV | met |

The offset, wake-up, standby, active and conversion benches have not been run at the crossings, and neither have the passives (res_high_po and cap_mim_m3_1) been set against the transistor corner. Those runs stay on the pending list.
