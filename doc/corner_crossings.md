# Runs at the crossings of the ranges

The locked corners pair the slow process with 1.62 V and -40 C and the fast process with 1.98 V and 105 C. Before the corners count as closed, each block's shortest bench is run once more, outside CI, at the crossings that the specification's ranges allow. The runs use sizing/crossings.toml, which includes the sign-off configuration and adds two corners that set the passives (res_high_po and cap_mim_m3_1) against the transistors. The table under Results comes from the schematic of the revision before the core was drawn, and is kept as the record of that revision. Every bench was then run again at every crossing on the extracted core of commit 49cf815, and those figures, under "On the extracted core", are the present ones. Each run was made from the project's root as `signoff sim sizing/crossings.toml BENCH --corner CORNER [--at NAME=VALUE] -j 1 --out RUN`, one bench at one crossing a run, with the offset bench at `--samples 0` (mismatch off). You can repeat any row with the options of its crossing:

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

These runs simulate the comparator from the capacitance extraction of the drawn core of commit 49cf815 (eight input units a side, Chold of two units and no Cout, the latch's cross-coupled devices at 2/0.35 and 2/0.3 um, ten tail units, az closing with the discharge), with every other block from its schematic. Every bench of the sign-off ran at every crossing, one crossing a run, each as `signoff sim sizing/crossings.toml conversion noise offset delay wakeup standby active stability startup column model --corner CORNER [--at NAME=VALUE] -j 8`, and the delay and stability benches at ff cold low supply. The offset bench ran its 30 mismatch samples and its run with mismatch off. The model, startup and column benches hold no comparator, so they read as before; they are in the table because they ran in the same command.

| Bench | Crossing | Figure | Limit | State |
|---|---|---|---|---|
| offset | ss hot | `vos_mv`, bounds of 30 samples -1.18 to 1.2 mV | within 3 mV (`offset`) | met |
| offset | ff low supply | `vos_mv`, bounds of 30 samples -2.15 to 1.81 mV | within 3 mV (`offset`) | met |
| offset | ss_passive_low | `vos_mv`, bounds of 30 samples -1.01 to 1.34 mV | within 3 mV (`offset`) | met |
| offset | ff_passive_high | `vos_mv`, bounds of 30 samples -2.31 to 1.59 mV | within 3 mV (`offset`) | met |
| offset | ss hot | `vos_mv`, mismatch off 0.105 mV | within 0.3 mV (`offset_systematic`) | met |
| offset | ff low supply | `vos_mv`, mismatch off 0.101 mV | within 0.3 mV (`offset_systematic`) | met |
| offset | ss_passive_low | `vos_mv`, mismatch off 0.255 mV | within 0.3 mV (`offset_systematic`) | met |
| offset | ff_passive_high | `vos_mv`, mismatch off -0.247 mV | within 0.3 mV (`offset_systematic`) | met |
| wakeup | ss hot | `wake_us` 1.56 us | at most 2 us | met |
| wakeup | ff low supply | `wake_us` 1.57 us | at most 2 us | met |
| wakeup | ss_passive_low | `wake_us` 1.57 us | at most 2 us | met |
| wakeup | ff_passive_high | `wake_us` 1.56 us | at most 2 us | met |
| wakeup | ss hot | `column_error_at_az_mv` 0.114 mV | at most 1 mV (`wakeup_column`) | met |
| wakeup | ff low supply | `column_error_at_az_mv` 0.426 mV | at most 1 mV (`wakeup_column`) | met |
| wakeup | ss_passive_low | `column_error_at_az_mv` 0.00461 mV | at most 1 mV (`wakeup_column`) | met |
| wakeup | ff_passive_high | `column_error_at_az_mv` 1.66 mV | at most 1 mV (`wakeup_column`) | missed |
| wakeup | ss hot | `tail_hold_error_pct` 0.0597 % | within 1% (`wakeup_tail_hold`) | met |
| wakeup | ff low supply | `tail_hold_error_pct` 0.653 % | within 1% (`wakeup_tail_hold`) | met |
| wakeup | ss_passive_low | `tail_hold_error_pct` 0.759 % | within 1% (`wakeup_tail_hold`) | met |
| wakeup | ff_passive_high | `tail_hold_error_pct` 0.373 % | within 1% (`wakeup_tail_hold`) | met |
| standby | ss hot | `ipd_na` 3.71 nA | at most 200 nA | met |
| standby | ff low supply | `ipd_na` 65.32 nA | at most 200 nA | met |
| standby | ss_passive_low | `ipd_na` 0.33 nA | at most 200 nA | met |
| standby | ff_passive_high | `ipd_na` 76.46 nA | at most 200 nA | met |
| active | ss hot | `power_uw` 76.58 uW | at most 100 uW | met |
| active | ff low supply | `power_uw` 94.29 uW | at most 100 uW | met |
| active | ss_passive_low | `power_uw` 71.00 uW | at most 100 uW | met |
| active | ff_passive_high | `power_uw` 109.7 uW | at most 100 uW | missed |
| conversion | ss hot | `cds_error_steps` -0.835 to 0.274 steps | within 1 step (`function`) | met |
| conversion | ff low supply | `cds_error_steps` -0.0916 to 0.97 steps | within 1 step (`function`) | met |
| conversion | ss_passive_low | `cds_error_steps` -0.368 to 0.0496 steps | within 1 step (`function`) | met |
| conversion | ff_passive_high | `cds_error_steps` -0.986 to 0.0227 steps | within 1 step (`function`) | met |
| conversion | ss hot | `lag_ns` 23.39 to 40.05 ns | -10 to 40 ns (`edges_typical`) | missed |
| conversion | ff low supply | `lag_ns` 19.02 to 29.77 ns | -10 to 40 ns (`edges_typical`) | met |
| conversion | ss_passive_low | `lag_ns` 27.69 to 32.06 ns | -10 to 40 ns (`edges_typical`) | met |
| conversion | ff_passive_high | `lag_ns` 17.37 to 27.26 ns | -10 to 40 ns (`edges_typical`) | met |
| conversion | ss hot | `clkb_idle_falls` 0 | 0 (`latch_clock_rest`) | met |
| conversion | ff low supply | `clkb_idle_falls` 0 | 0 (`latch_clock_rest`) | met |
| conversion | ss_passive_low | `clkb_idle_falls` 0 | 0 (`latch_clock_rest`) | met |
| conversion | ff_passive_high | `clkb_idle_falls` 0 | 0 (`latch_clock_rest`) | met |
| conversion | ss hot | `q_at_ready` 0 | 0 (`ready_state`) | met |
| conversion | ff low supply | `q_at_ready` 0 | 0 (`ready_state`) | met |
| conversion | ss_passive_low | `q_at_ready` 0 | 0 (`ready_state`) | met |
| conversion | ff_passive_high | `q_at_ready` 0 | 0 (`ready_state`) | met |
| model | ss hot | `reset_noise_error_pct` 22.10 % | within 10% | missed |
| model | ff low supply | `reset_noise_error_pct` 0.778 % | within 10% | met |
| model | ss_passive_low | `reset_noise_error_pct` -0.523 % | within 10% | met |
| model | ff_passive_high | `reset_noise_error_pct` -2.43 % | within 10% | met |
| stability | ss hot | `phase_margin_deg` 86.61 deg | at least 60 deg | met |
| stability | ff low supply | `phase_margin_deg` 86.06 deg | at least 60 deg | met |
| stability | ss_passive_low | `phase_margin_deg` 83.20 deg | at least 60 deg | met |
| stability | ff_passive_high | `phase_margin_deg` 89.15 deg | at least 60 deg | met |
| stability | ff cold low supply | `phase_margin_deg` 86.09 deg | at least 60 deg | met |
| stability | ss hot | `tail_current_ua` 20.27 uA | at least 8 uA (`preamp_tail`) | met |
| stability | ff low supply | `tail_current_ua` 25.98 uA | at least 8 uA (`preamp_tail`) | met |
| stability | ss_passive_low | `tail_current_ua` 19.09 uA | at least 8 uA (`preamp_tail`) | met |
| stability | ff_passive_high | `tail_current_ua` 20.47 uA | at least 8 uA (`preamp_tail`) | met |
| stability | ff cold low supply | `tail_current_ua` 18.36 uA | at least 8 uA (`preamp_tail`) | met |
| delay | ss hot | `delay_ns` 34.15 ns | at most 40 ns | met |
| delay | ff low supply | `delay_ns` 23.72 ns | at most 40 ns | met |
| delay | ss_passive_low | `delay_ns` 31.39 ns | at most 40 ns | met |
| delay | ff_passive_high | `delay_ns` 21.55 ns | at most 40 ns | met |
| delay | ff cold low supply | `delay_ns` 28.04 ns | at most 40 ns | met |
| delay | ss_passive_low | `delay_ns` at 105 C 31.22 ns | at most 40 ns (`delay_slow_hot`) | met |
| startup | ss hot | `start_ns` 721.5 ns | at most 1000 ns | met |
| startup | ff low supply | `start_ns` 396.5 ns | at most 1000 ns | met |
| startup | ss_passive_low | `start_ns` 416.5 ns | at most 1000 ns | met |
| startup | ff_passive_high | `start_ns` 295.5 ns | at most 1000 ns | met |
| column | ss hot | `swing_mv` 331.6 mV | at least 200 mV | met |
| column | ff low supply | `swing_mv` 430.9 mV | at least 200 mV | met |
| column | ss_passive_low | `swing_mv` 252.2 mV | at least 200 mV | met |
| column | ff_passive_high | `swing_mv` 464.2 mV | at least 200 mV | met |
| noise | ss hot | `vn_uv` 204.3 uV | at most 400 uV (stretch 300 uV) | met, stretch met |
| noise | ff low supply | `vn_uv` 310.4 uV | at most 400 uV (stretch 300 uV) | met, stretch missed |
| noise | ss_passive_low | `vn_uv` 224.9 uV | at most 400 uV (stretch 300 uV) | met, stretch met |
| noise | ff_passive_high | `vn_uv` 287.6 uV | at most 400 uV (stretch 300 uV) | met, stretch met |

The noise row sets its own temperature of 105 C, and `delay_slow_hot` does the same; both therefore ran hot at ss_passive_low, where the delay at -40 C is the `delay` line. The stability bench printed Tian's figure beside the closed-loop one at every crossing, within 0.5 deg of it. The earlier runs on the extracted core of commit f30f450 (four input units, Chold of three and Cout of two units) read 36.9 ns for the delay at ss hot, 313.0 uV for the noise at ff low supply and at most 0.254 mV for the offset with mismatch off; the present core reads 34.15 ns, 310.4 uV and 0.247 mV.

## Misses

Every bench ran to completion at every crossing. Four cases miss, each on the pending list with its figure:

- `model_reset_noise` at ss hot (`model_crossing_ss_hot`): the model gives 922 uV against 755 uV from the transistors (+22.1%). The other three crossings are within 2.5%. There the reset's pole (9.8 MHz) sits just above the follower's, the model's capacitance at that pole (12.6 fF) is close to the hard-reset value, and the release transient shows a redistribution gain of 1.17 instead of the 1.43 that the model implies. The on-state C(f) cannot show how far the follower tracks while the switch turns off.
- The latest latched edge at ss hot (`crossing_edges_ss_hot`): 40.05 ns against the 40 ns of the typical row, after the tail went from fourteen to ten units for the power (doc/failures/crossing-edges-ss-hot.md).
- The active power at ff_passive_high (`crossing_power_ff_passive_high`): 109.7 uW against the 100 uW of the typical row (doc/failures/active-power-extracted.md).
- The column at az opening at ff_passive_high (`crossing_wakeup_column_ff_passive_high`): 1.66 mV against 1 mV, with eight input units on the column (doc/failures/wakeup-column-kick.md).

The standby figure at ss_passive_low (0.33 nA) is near the size of the solver's tolerance at -40 C, so it says only that the power-down current there is far below its limit.
