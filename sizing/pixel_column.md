# Pixel and column load sizing

The pixel is a 3T cell of nfet_01v8_lvt devices, and the column load is a cascoded sink of three stacks, biased from four matching stacks in the bias block. Every device of the load runs in weak inversion, so the stack saturates within a few thermal voltages and the compliance tracks temperature.

| Device | W/L (um) | Reason |
|---|---|---|
| Pixel reset | 0.42/0.15 | minimum, to keep charge injection and leakage off fd small |
| Pixel follower | 8/0.15 | low gate-source drop at 1.5 uA, gain 0.86 at ss |
| Pixel select | 2/0.15 | a few mV of drop at 1.5 uA |
| Load cascode (3) | 8/2 | gm/ID near 30, long for output resistance |
| Load sink (3) | 5/1 | weak inversion at 0.5 uA each, matches the bias reference |
| Discharge switch | 0.42/0.5 | pulls 2.4 pF below the lowest row level in 20 ns at every corner |

## Sweeps

Run each deck with `sizing/run.sh DECK CORNER`. The decks hold 1.62 V and -40 C themselves, so the corner argument only changes the process.

| Deck | What it gives |
|---|---|
| `column_gmid.sp` | gm/ID of a 1/1 um nfet_01v8_lvt against current. gm/ID is 30 at 29 nA and 25 at 214 nA per square at ss, -40 C. |
| `column_compliance.sp` | the real bias and load, column swept down from 0.4 V. The current leaves its 1% window at 0.123 V, with the sink drains at 86 mV. |
| `pixel_follower.sp` | the column level with fd at the released level (0.384 V at ss, -40 C, 1.1 uA) and the follower gain. |
| `column_discharge.sp` | column after a 20 ns discharge pulse from the previous reset level, fd at the bottom of the swing. |

The discharge deck was run at three settings by changing its `.param` and `.temp` lines. The column must end the pulse below the level that the follower settles to, and must stay clear of 0 V.

| Setting | Start (V) | After pulse, L 1 um (V) | After pulse, L 0.5 um (V) | Settled level (V) |
|---|---|---|---|---|
| ss, 1.62 V, -40 C | 0.385 | 0.146 | 0.083 | 0.118 |
| tt, 1.8 V, 27 C | 0.49 | 0.193 | 0.116 | 0.194 |
| ff, 1.98 V, 105 C | 0.62 | 0.265 | 0.181 | 0.313 |

## Column swing

The column testbench gives these figures (swing limit 200 mV at ss).

| Corner | fd released (V) | Column at reset (V) | 1% edge (V) | Swing (mV) | Sink (uA) |
|---|---|---|---|---|---|
| tt | 0.965 | 0.489 | 0.143 | 346 | 1.51 |
| ss | 0.977 | 0.384 | 0.121 | 264 | 1.09 |
| ff | 0.949 | 0.622 | 0.177 | 446 | 2.09 |
| ss, 105 C | 0.973 | 0.492 | 0.161 | 332 | 1.55 |
| ff, 1.62 V | 0.963 | 0.605 | 0.174 | 431 | 1.98 |
