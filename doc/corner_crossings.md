# Runs at the crossings of the ranges

The locked corners pair the slow process with 1.62 V and -40 C and the fast process with 1.98 V and 105 C. Before the corners count as closed, each block's shortest bench is run once more, outside CI, at the crossings that the specification's ranges allow. The runs use sizing/crossings.toml, which includes the sign-off configuration and adds two corners that set the passives (res_high_po and cap_mim_m3_1) against the transistors. The table under Results comes from the schematic of the revision before the core was drawn. The benches that bear on the core were then run again on the extracted core, and their figures are under "On the extracted core". Each run was made from the project's root as `signoff sim sizing/crossings.toml BENCH --corner CORNER [--at NAME=VALUE] -j 1 --out RUN`, one bench at one crossing a run, with the offset bench at `--samples 0` (mismatch off). You can repeat any row with the options of its crossing:

- ss hot: ss, 1.62 V, 105 C, passives high (`--corner ss --at temp=105`)
- ff low supply: ff, 1.62 V, 105 C, passives low (`--corner ff --at vdd=1.62`)
- ss_passive_low: ss, 1.62 V, -40 C, passives low (`--corner ss_passive_low`)
- ff_passive_high: ff, 1.98 V, 105 C, passives high (`--corner ff_passive_high`)
- ff cold low supply: ff, 1.62 V, -40 C, passives low (`--corner ff --at vdd=1.62 --at temp=-40`), for the stability and delay benches only

The standby, power and column swing rows are tied to one corner in the sign-off (ff, tt and ss), and the latched edges to tt. Their benches still print the figure at every crossing, and it is held here to the same limit.

## Results

| Bench | Crossing | Figure | Limit | State |
|---|---|---|---|---|
| offset | ss hot | `vos_mv` 0.051 mV | within 0.3 mV (`offset_systematic`) | met |
| offset | ff low supply | `vos_mv` -0.149 mV | within 0.3 mV (`offset_systematic`) | met |
| offset | ss_passive_low | `vos_mv` 0.002 mV | within 0.3 mV (`offset_systematic`) | met |
| offset | ff_passive_high | `vos_mv` 0.051 mV | within 0.3 mV (`offset_systematic`) | met |
| wakeup | ss hot | `wake_us` 1.49 us | at most 2 us | met |
| wakeup | ff low supply | `wake_us` 1.49 us | at most 2 us | met |
| wakeup | ss_passive_low | `wake_us` 1.49 us | at most 2 us | met |
| wakeup | ff_passive_high | `wake_us` 1.49 us | at most 2 us | met |
| wakeup | ss hot | `column_error_at_az_mv` 0.265 mV | at most 1 mV (`wakeup_column`) | met |
| wakeup | ff low supply | `column_error_at_az_mv` 0.149 mV | at most 1 mV (`wakeup_column`) | met |
| wakeup | ss_passive_low | `column_error_at_az_mv` 0.011 mV | at most 1 mV (`wakeup_column`) | met, after `as_printed` was set |
| wakeup | ff_passive_high | `column_error_at_az_mv` 0.670 mV | at most 1 mV (`wakeup_column`) | met |
| wakeup | ss hot | `tail_hold_error_pct` 0.47% | within 1% (`wakeup_tail_hold`) | met |
| wakeup | ff low supply | `tail_hold_error_pct` 0.73% | within 1% (`wakeup_tail_hold`) | met |
| wakeup | ss_passive_low | `tail_hold_error_pct` 0.90% | within 1% (`wakeup_tail_hold`) | met, with little margin |
| wakeup | ff_passive_high | `tail_hold_error_pct` 0.39% | within 1% (`wakeup_tail_hold`) | met |
| standby | ss hot | `ipd_na` 1.43 nA | at most 200 nA | met |
| standby | ff low supply | `ipd_na` 75.8 nA | at most 200 nA | met |
| standby | ss_passive_low | `ipd_na` -1.08 nA | at most 200 nA | met, negative |
| standby | ff_passive_high | `ipd_na` 78.8 nA | at most 200 nA | met |
| active | ss hot | `power_uw` 73.7 uW | at most 100 uW | met |
| active | ff low supply | `power_uw` 93.0 uW | at most 100 uW | met |
| active | ss_passive_low | `power_uw` 68.3 uW | at most 100 uW | met |
| active | ff_passive_high | `power_uw` 98.0 uW | at most 100 uW | met, with little margin |
| conversion | ss hot | `cds_error_steps` +0.32 to +0.55 | within 1 step (`function`) | met |
| conversion | ff low supply | `cds_error_steps` -0.05 to +0.44 | within 1 step (`function`) | met |
| conversion | ss_passive_low | `cds_error_steps` -0.09 to +0.01 | within 1 step (`function`) | met |
| conversion | ff_passive_high | `cds_error_steps` -0.83 to +0.03 | within 1 step (`function`) | met |
| conversion | ss hot | `lag_ns` 28.9 to 34.2 ns | -10 to 40 ns (`edges_typical`) | met |
| conversion | ff low supply | `lag_ns` 22.0 to 26.9 ns | -10 to 40 ns (`edges_typical`) | met |
| conversion | ss_passive_low | `lag_ns` 26.2 to 27.6 ns | -10 to 40 ns (`edges_typical`) | met |
| conversion | ff_passive_high | `lag_ns` 18.1 to 27.7 ns | -10 to 40 ns (`edges_typical`) | met |
| conversion | ss hot | `clkb_idle_falls` 0 | 0 (`latch_clock_rest`) | met |
| conversion | ff low supply | `clkb_idle_falls` 0 | 0 (`latch_clock_rest`) | met |
| conversion | ss_passive_low | `clkb_idle_falls` 0 | 0 (`latch_clock_rest`) | met |
| conversion | ff_passive_high | `clkb_idle_falls` 0 | 0 (`latch_clock_rest`) | met |
| conversion | ss hot | `q_at_ready` 0 | 0 (`ready_state`) | met |
| conversion | ff low supply | `q_at_ready` 0 | 0 (`ready_state`) | met |
| conversion | ss_passive_low | `q_at_ready` 0 | 0 (`ready_state`) | met |
| conversion | ff_passive_high | `q_at_ready` 0 | 0 (`ready_state`) | met |
| model | ss hot | `reset_noise_error_pct` +22.1% | within 10% | missed |
| model | ff low supply | `reset_noise_error_pct` +0.8% | within 10% | met |
| model | ss_passive_low | `reset_noise_error_pct` -0.5% | within 10% | met |
| model | ff_passive_high | `reset_noise_error_pct` -2.4% | within 10% | met |
| stability | ss hot | `phase_margin_deg` 74.4 deg | at least 60 deg | met |
| stability | ff low supply | `phase_margin_deg` 75.0 deg | at least 60 deg | met |
| stability | ss_passive_low | `phase_margin_deg` 70.2 deg | at least 60 deg | met |
| stability | ff_passive_high | `phase_margin_deg` 82.1 deg | at least 60 deg | met |
| stability | ff cold low supply | `phase_margin_deg` 77.3 deg | at least 60 deg | met |
| stability | ss hot | `tail_current_ua` 28.3 uA | at least 8 uA (`preamp_tail`) | met |
| stability | ff low supply | `tail_current_ua` 36.3 uA | at least 8 uA (`preamp_tail`) | met |
| stability | ss_passive_low | `tail_current_ua` 26.6 uA | at least 8 uA (`preamp_tail`) | met |
| stability | ff_passive_high | `tail_current_ua` 28.6 uA | at least 8 uA (`preamp_tail`) | met |
| stability | ff cold low supply | `tail_current_ua` 25.6 uA | at least 8 uA (`preamp_tail`) | met |
| delay | ss hot | `delay_ns` 33.0 ns | at most 40 ns | met |
| delay | ff low supply | `delay_ns` 22.4 ns | at most 40 ns | met |
| delay | ss_passive_low | `delay_ns` 27.2 ns | at most 40 ns | met |
| delay | ss_passive_low at 105 C | `delay_ns` 28.0 ns | at most 40 ns (`delay_slow_hot`) | met |
| delay | ff_passive_high | `delay_ns` 30.0 ns | at most 40 ns | met |
| delay | ff cold low supply | `delay_ns` 26.5 ns | at most 40 ns | met |
| startup | ss hot | `start_ns` 721 ns | at most 1000 ns | met |
| startup | ff low supply | `start_ns` 396 ns | at most 1000 ns | met |
| startup | ss_passive_low | `start_ns` 416 ns | at most 1000 ns | met |
| startup | ff_passive_high | `start_ns` 295 ns | at most 1000 ns | met |
| column | ss hot | `swing_mv` 332 mV | at least 200 mV | met |
| column | ff low supply | `swing_mv` 431 mV | at least 200 mV | met |
| column | ss_passive_low | `swing_mv` 252 mV | at least 200 mV | met |
| column | ff_passive_high | `swing_mv` 464 mV | at least 200 mV | met |
| noise | ss hot | `vn_uv` 172 uV | at most 400 uV (stretch 300 uV) | met, stretch met |
| noise | ff low supply | `vn_uv` 260 uV | at most 400 uV (stretch 300 uV) | met, stretch met |
| noise | ss_passive_low at 105 C | `vn_uv` 204 uV | at most 400 uV (stretch 300 uV) | met, stretch met |
| noise | ff_passive_high | `vn_uv` 219 uV | at most 400 uV (stretch 300 uV) | met, stretch met |

Where a figure is a range, the bench printed one value for each converted row or latched edge, and the limit holds every value. The noise row sets its own temperature of 105 C, so at ss_passive_low the noise bench ran hot. The `delay_slow_hot` row adds a 105 C point in the same way. The mismatch row of the offset bench (30 samples, within 3 mV) was not run at the crossings.

## On the extracted core

These runs simulate the comparator from the capacitance extraction of the drawn core (`layout/comparator.py`, Chold of three units and Cout of two), with every other block from its schematic. They were made with the same command lines as above, one bench at one crossing a run: noise and delay at the two crossings with 105 C and 1.62 V, the offset with mismatch off at the four crossings, and stability at all five. Stability comes from commit a479b1e. Noise, delay and offset were run again from commit f30f450 with the benches of that revision (operating-point starts, the offset bench's seek sweep at abstol 1e-14, reltol 1e-4 in the delay bench, and the noise bench's frozen term read on ref, doc/failures/offset-bench-tolerance.md and bench-solver-tolerance.md).

| Bench | Crossing | Figure | Limit | State |
|---|---|---|---|---|
| noise | ss hot | `vn_uv` 191.5 uV | at most 400 uV (stretch 300 uV) | met, stretch met |
| noise | ff low supply | `vn_uv` 313.0 uV | at most 400 uV (stretch 300 uV) | met, stretch missed |
| delay | ss hot | `delay_ns` 36.9 ns | at most 40 ns | met |
| delay | ff low supply | `delay_ns` 25.5 ns | at most 40 ns | met |
| offset | ss hot | `vos_mv` +0.250 mV | within 0.3 mV (`offset_systematic`) | met |
| offset | ff low supply | `vos_mv` +0.154 mV | within 0.3 mV (`offset_systematic`) | met |
| offset | ss_passive_low | `vos_mv` +0.254 mV | within 0.3 mV (`offset_systematic`) | met |
| offset | ff_passive_high | `vos_mv` +0.101 mV | within 0.3 mV (`offset_systematic`) | met |
| stability | ss hot | `phase_margin_deg` 75.6 deg (Tian's method 75.2) | at least 60 deg | met |
| stability | ff low supply | `phase_margin_deg` 76.8 deg (76.4) | at least 60 deg | met |
| stability | ss_passive_low | `phase_margin_deg` 70.5 deg (70.0) | at least 60 deg | met |
| stability | ff_passive_high | `phase_margin_deg` 83.4 deg (83.2) | at least 60 deg | met |
| stability | ff cold low supply | `phase_margin_deg` 78.1 deg (77.7) | at least 60 deg | met |
| stability | ss hot | `tail_current_ua` 28.3 uA | at least 8 uA (`preamp_tail`) | met |
| stability | ff low supply | `tail_current_ua` 36.3 uA | at least 8 uA (`preamp_tail`) | met |

The phase margin is the closed-loop method's. The figure in brackets is what the same bench prints from Tian's method on the same extracted netlist. The noise at ff low supply is the worst of these runs: the preamp's gain from its gates is 12.8 there, against 24.8 at ss hot, so the azh and compare terms (194 and 245 uV) are referred through a lower gain. The delay at ff low supply reads 25.5 ns against 22.6 ns from the previous delay bench, which read low at its default tolerance. The mismatch row of the offset bench and the wakeup, standby, active, conversion, model, startup and column benches were not rerun at the crossings on the extracted core; their figures above are the schematic's.

## Misses

Every bench ran to completion at every crossing. One row missed:

- `model_reset_noise` at ss hot: the model gives 922 uV against 755 uV from the transistors (+22.1%). The other three crossings are within 2.5%. There the reset's pole (9.8 MHz) sits just above the follower's, the model's capacitance at that pole (12.6 fF) is close to the hard-reset value, and the release transient shows a redistribution gain of 1.17 instead of the 1.43 that the model implies. The on-state C(f) cannot show how far the follower tracks while the switch turns off, so the case is not mended. It stays on the pending list as `model_crossing_ss_hot`, and the note on the soft reset gives the figures.

The sign-off first did not judge `wakeup_column` at ss_passive_low, where the column was only 0.011 mV from its final level, because it takes a value that far below its limit for one printed without its unit prefix. The wakeup bench now lists that figure and the held-tail figure under `as_printed`, and a rerun (`signoff sim sizing/crossings.toml wakeup --corner ss_passive_low`) judges both as met: 0.011 mV and +0.90%.

Note that the standby figure at ss_passive_low is negative (-1.08 nA), because the bench reads a net current of about 1 nA flowing back into the supply in power-down, which is the size of the solver's tolerance at -40 C. The sign-off counts it as met. The power figure at ff_passive_high is 98.0 uW, near the 100 uW of the tt row, which the specification sets at typical only.
