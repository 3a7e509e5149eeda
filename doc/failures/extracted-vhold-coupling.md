# Held tail pulled by switch lines in the extraction

vhold floats on Cbias from the fall of settle to the end of the row, so every edge that couples into it after that stays there. The extracted core has twice carried enough switch-line capacitance onto vhold to move the held tail by more than the project's 1% (`wakeup_tail_hold`).

## First drawing

On the first extraction the wake-up bench (`signoff sim signoff/dryreset.toml wakeup --corner ss`) read the held tail 6.5% below the settled bias at ss. The schematic of that revision read +0.65%. The vhold track between the settle devices and the tail row ran beside az (about 3.9 fF), settle and settleb crossed the vhold tracks, and the tail row's gates were contacted on the side of its drains. The vertical wires were reordered so that a vdd wire shields vhold, vhold was made to join the rows at their outer end, and the tail row's gates were contacted away from its drains. The sign-off run of commit a64ac6f then read -0.70% at ss and +0.09% at ff.

## Larger hold capacitor

When Cbias grew to 310 fF and moved beside the pair, its long wire went to the outer edge, beyond the az, azh and azhb wires. vhold reached it along tracks in both latch channels that passed under those three wires, and its link across the latch ran 0.77 um from the az wire with nothing between them. vhold's own stubs also ran 0.17 um beside the gate lines of its switches (settle, settleb, pdb) for 3 to 4 um each. The held tail then stepped with every switch edge. On the wake-up bench of commit cad48cc it read +0.53%, -0.06% and +0.70% 1 ns before az opened (tt, ss, ff), but +3.0%, +2.5% and +3.1% while Chold tracked and +1.5%, +0.9% and +1.7% while the ramps were compared. The row read the held tail only before az opened, so it missed the steps.

The fix has four parts:
- vhold's contacts in both latch rows are lifted straight to met2 and onto the link, so no vhold stub runs beside a gate line of its own switches.
- The second join of the rows at the outer edge, which carried a vhold track under the three switch wires in the n channel, is gone. One link joins the rows.
- vhold leaves the p channel in met1 under a vdd plate in met2, which screens it from the az, azh and azhb wires that cross above.
- A vdd wire in met3 runs between vhold's link and the az wire. The switch wires, the vdd wire and the vhold wire each moved 0.8 um outward to make room, so the core grew from 65.7 to 66.5 um wide.

Coupling capacitance onto vhold in the flat extracted netlist (`signoff extract signoff/comparator.toml comparator`):

| Net | Commit cad48cc | This revision |
|---|---|---|
| az | 0.780 fF | 0.016 fF |
| azhb | 0.548 fF | 0.017 fF |
| azh | 0.110 fF | 0.016 fF |
| settle | 0.453 fF | 0.024 fF |
| settleb | 0.380 fF | 0.023 fF |
| pdb | 0.435 fF | 0.099 fF |
| vbp | 1.147 fF | 0.742 fF |
| mirror | 0.417 fF | 0.417 fF |
| vdd | 22.18 fF | 22.64 fF |

settle and settleb step only at the hold itself, in opposite directions. A trial that screened settle alone read -1.24% at ss at az opening, because the settle line's fall had been offsetting the bias line's own shortfall when settle falls (-1.1% at ss, still recovering from the discharge and the closing of az). With both lines screened the pedestal at the hold is the switches' own charge, and the row's figure is set by that and the bias's shortfall together.

The row now reads the held tail as its mean from azh opening to the end of the record, while the latch is clocked and the ramps are compared, on two macros (the worse of the two):

| Held tail against the settled bias | tt | ss | ff |
|---|---|---|---|
| At az opening, commit cad48cc layout | +0.57% | -0.05% | +0.72% |
| While compared, commit cad48cc layout | +1.57% | +1.01% | +1.71% |
| At az opening, this revision | +0.51% | -0.06% | +0.64% |
| While compared, this revision | +0.49% | -0.12% | +0.65% |

Both layouts were run with the two-macro wake-up bench of this revision (`signoff sim signoff/dryreset.toml wakeup --corner tt,ss,ff -j 3`, extracted core). At the crossing ff, 1.98 V, 105 C with high passives (`signoff sim sizing/crossings.toml wakeup --corner ff_passive_high -j 1`) the held tail while compared reads +1.32% on the old layout and +0.41% on this revision. The comparator's own sign-off (`signoff run signoff/comparator.toml`) passes on this revision.
