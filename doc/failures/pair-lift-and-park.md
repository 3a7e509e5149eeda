# Column lift: gate excursion and power-down current

The first pair lifted each column with a pfet_01v8 of 1/0.5 um from col to vdd, as the plan drew it, driven by an inverter of colhigh. Two rows of the pair missed with it.

## Gate above vdd at ss

In the second preparation az is open, so gcol follows the column through the column divider (about 0.75). A pfet lifts the column all the way to vdd, so the gate of a bright column, whose zero was stored at the bottom of the swing, rose by 0.75 of the whole distance from there to vdd. In `signoff sim signoff/dryreset_pair.toml modes` the highest gcol stood 0.215 V above vdd at ss, against the project's 0.2 V (0.159 V in an earlier run with column a at 200 mV instead of 220 mV).

The lift is now an nfet_01v8_lvt of 1/0.5 um from vdd to col, with colhigh on its gate through a kit buffer. It stops a threshold below vdd (0.87 V at ss, 1.08 V at tt and 1.29 V at ff in the follower bench), which is still far above the follower's gate, so the follower stays off: its Vgs minus its own threshold reads -0.50 V at ss against -0.69 V with the pfet, and the limit is -0.3 V. The highest gcol now lies 0.42 V below vdd at ss.

## Power-down current after a row

The standby bench measures the pair after a short row, with both pixels reset. In power-down the column sinks are off, so each follower lifts its floating column itself. Its current falls only as C n Ut / t, because the follower runs deeper into subthreshold as the column rises, and it still drew 215 nA from the pair in the second microsecond of power-down at ff, 105 C (`signoff sim signoff/dryreset_pair.toml standby --corner ff`), against 200 nA. The single column's bench reads 108 nA in the same window. Lifting the column with colhigh or pd through the nfet drew 167 nA, because the nfet lifts it in subthreshold the same way.

A pfet_01v8 of 1/0.5 um (the park switch) now joins the column to vdd while pd is high, with an inverter of pd_in on its gate. It takes the column to vdd at once, where neither the follower nor the lift draws anything, and the pair reads 32.6 nA. Its L of 0.5 um keeps its leakage to a few pA while the row runs. The single column ties the lift to vss and the park switch's gate to vdd, so both are off and its rows are unchanged.

## Attempts

1. pfet pull-up to vdd on colhigh: gcol 0.215 V above vdd at ss; standby 187 nA with the pixels released in power-down and 215 nA after a short row.
2. The same pfet also on in power-down (a nor2 of colhigh and pd): standby 31.8 nA, gate still 0.215 V above vdd at ss.
3. nfet lift on colhigh and pd (an or2): gate 0.42 V below vdd, standby 167 nA.
4. nfet lift on colhigh and a pfet park switch on pd: both met. Kept.
