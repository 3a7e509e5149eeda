# Systematic offset of the first extracted core

The first extraction of the drawn core met LVS and both DRC decks, but the sign-off run on it (`signoff run signoff/dryreset.toml`) missed `offset_systematic` at ff with +1.05 mV and `offset` at ff with 6.5 mV (|mean| + 3 sigma), against 0.3 and 3 mV. The schematic read -0.10 mV and 1.92 mV. The comparator's own bench (`core`) could not even find its trip point at ff within its 1 mV sweep.

## Cause

The latch's own wiring was lopsided, in three ways:
- The p row was centred on the wrong device after the switch logic moved to its right end, so the input pair and the cross-coupled pair sat 3.9 um off the axis of the n row below them.
- The met3 wires that join the two rows were placed one net at a time, wherever a free place turned up, so decide and lose, loseb and decideb, and set and reset took wires of different lengths.
- In both channels lose ran beside clkb and decide beside q. Each evaluation edge therefore kicked one regeneration node more than the other, and the last decision loaded one side (1.20 against 0.58 fF to clkb, 1.15 against 0 fF to q).

Removing every extracted capacitor on the latch's inner nets from the netlist moved the core's trip point at ff from -2.12 to +0.05 mV. Removing those of out, ref, gcol or gramp, or of vhold, moved it by 0.3 mV at most. That test located the fault.

## Fix

- Both rows are centred on the latch's axis.
- The paired nets join the rows by wires mirrored about the axis.
- lose and decide lie between empty tracks. lose takes the lower of the two in the p channel and decide the lower in the n channel, so that their stubs are equally long.

After the fix, decide and lose carry 12.16 and 12.17 fF. The pairs drainp and drainn, loseb and decideb, and set and reset agree within 0.2 fF.

Each source and drain is now contacted to met1 by one mcon at the channel end. This takes 0.8 fF of coupling off gcol and out, and lowers the latch's switched capacitance.

Cout then went back from two units to three. With two units the systematic offset at ff read -0.299 mV, at the edge of the limit. With three it reads +0.002 mV, at a cost of about 3 ns of delay at ss, 105 C.

| Step, extracted core, mismatch off | tt (mV) | ss (mV) | ff (mV) |
|---|---|---|---|
| First extraction, Cout of three units | -0.25 to +1.05 at tt and ss | | +1.05 |
| Cout of two units, tracks reordered | -1.55 | | -4.25 |
| Rows centred, paired wires mirrored | -0.55 | -0.19 | -1.60 |
| lose and decide between empty tracks | +0.10 | +0.005 | -0.299 |
| Cout of three units | +0.20 | +0.006 | +0.002 |

The second row is worse than the first because the track reorder also put the p channel's out and ref on top and shifted the clkb and q neighbours. The figures come from `signoff sim signoff/dryreset.toml offset --corner tt,ss,ff --samples 0` on each extraction, except the first row, which comes from that sign-off run.
