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

These runs simulate the comparator from the capacitance extraction of the drawn core of commit 49cf815 (eight input units a side, Chold of two units and no Cout, the latch's cross-coupled devices at 2/0.35 and 2/0.3 um, ten tail units, az closing with the discharge), with every other block from its schematic. Every bench of the sign-off ran at every crossing, one crossing a run, each as `signoff sim sizing/crossings.toml conversion noise offset delay wakeup standby active stability startup column model --corner CORNER [--at NAME=VALUE] -j 8`, and the delay and stability benches at ff cold low supply. The offset bench ran its 30 mismatch samples and its run with mismatch off. The model, startup and column benches hold no comparator, so they read as before; they are in the table because they ran in the same command. The model rows were run again with the bench of commit 2137600, which measures the release and the column's share of the reset-on noise (doc/failures/model-release-step.md), as `signoff sim sizing/crossings.toml model --corner CORNER [--at NAME=VALUE] -j 1`; the figure of the bench of 49cf815 is in brackets.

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
| model | ss hot | `reset_noise_error_pct` -2.70 % (+22.10 % with the bench of 49cf815) | within 10% | met |
| model | ff low supply | `reset_noise_error_pct` -2.48 % (+0.778 %) | within 10% | met |
| model | ss_passive_low | `reset_noise_error_pct` -6.06 % (-0.523 %) | within 10% | met |
| model | ff_passive_high | `reset_noise_error_pct` -3.13 % (-2.43 %) | within 10% | met |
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

Every bench ran to completion at every crossing. Three cases missed in the runs of commit 49cf815:

- The latest latched edge at ss hot: 40.05 ns against the 40 ns of the typical row. Most of it was the conversion bench reading its zero before azh opened. With the zero at azh opening the same crossing reads 34.6 ns (`signoff sim sizing/crossings.toml conversion --corner ss --at temp=105`, commit 3c50ae0), and the case is off the pending list (doc/failures/crossing-edges-ss-hot.md).
- The active power at ff_passive_high (`crossing_power_ff_passive_high`): 109.7 uW against the 100 uW of the typical row, and 109.2 uW on the layout with vhold screened (`signoff sim sizing/crossings.toml active --corner ff_passive_high`, commit 3c50ae0). It stays pending (doc/failures/active-power-extracted.md).
- The column at ff_passive_high (`crossing_wakeup_column_ff_passive_high`): 1.66 mV against 1 mV at az opening. The row now judges the column at azh opening on two pixels, where it reads 1.36 mV (bottom of the swing) and 1.49 mV (mid-swing), and it stays pending (doc/failures/wakeup-column-kick.md).

The standby figure at ss_passive_low (0.33 nA) is near the size of the solver's tolerance at -40 C, so it says only that the power-down current there is far below its limit. The single column's other benches were not run again at the crossings after the bench repairs and the screened layout.

## The pair's short benches

The pair's short benches ran once at the crossings as `signoff sim sizing/crossings_pair.toml follower modes standby startup wakeup --corner CORNER [--at NAME=VALUE] -j 3` at commit 190317b, with both comparator cores extracted and every other block from its schematic. sizing/crossings_pair.toml includes the pair's configuration and adds the two corners with the passives set against the transistors. The pair's conversion bench was not run at the crossings.

| Crossing | `follower_off` (V) | `switched_agreement` (steps) | lowest gcol (V) | highest gcol above vdd (V) | `crosstalk` (uV) | `pair_standby` (nA) | `pair_wakeup` (us) | column at azh (mV) | held tail (%) | `pair_bias_startup` (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 105 C | -0.423 | -0.021 | 0.363 | -0.521 | 0.0 | 23.9 | 1.685 | 0.94 | +0.02 | 240 |
| ff, 1.62 V, 105 C | -0.329 | -0.024 | 0.317 | -0.602 | 0.0 | 27.9 | 1.693 | 0.60 | +0.53 | 171 |
| ss_passive_low | -0.482 | -0.022 | 0.475 | -0.429 | +0.1 | 17.5 | 1.686 | 0.27 | +0.50 | 268 |
| ff_passive_high | -0.608 | -0.041 | 0.260 | -0.694 | -0.1 | 33.9 | 1.682 | 1.45 | +0.33 | 190 |
| Limit | at most -0.3 | within 0.2 | at least -0.2 | at most 0.2 | within 100 | at most 200 | at most 2 | at most 1 | within 1 | at most 1000 |

Every row is met at every crossing but the column at azh opening at ff_passive_high, which stays on the pending list as `crossing_pair_wakeup_column_ff_passive_high`. It is the single column's case: the same 68 cycles follow the discharge, and the follower brings the column up with about 140 ns of time constant there. `follower_off` has its least margin at ff, 1.62 V, 105 C, where the lift leaves the column at 0.97 V.

## Reset-noise model at the twelve crossings

The locked corners pair the process with its own supply and temperature, and the crossings above hold two more pairings. The reset-noise model was also run at every crossing of process, supply and temperature: tt, ss and ff, each at 1.62 and 1.98 V and at -40 and 105 C, twelve runs on the pixel's schematic, with the passives at each process corner's own setting. The run is `make crossings-model` (`signoff sim signoff/dryreset.toml model --corner tt,ss,ff --at vdd=1.62,1.98 --at temp=-40,105`) at commit 2137600.

The columns:
- **Reset pole:** where 2 pi f C(f) of fd with reset on meets the switch's conductance.
- **Follower pole:** where the column's gain from fd, with reset off, falls 3 dB.
- **k:** the share of fd's reset-on noise that the model lets the column follow, f_f / (f_r + f_f).
- **C taken:** C(f) at the reset pole, on which the model takes rho.
- **alpha and beta:** the release transient's map of fd and the column at the release to fd's final level.
- **Column share:** the covariance of the column's reset-on noise with fd's, over fd's power, from `.noise`.

The last three columns are the same crossing with the bench of commit 79117b3, whose transient stepped the reset drain five reset time constants before the release.

| Process | Supply (V) | Temp (C) | Reset pole (MHz) | Follower pole (MHz) | k | C taken (fF) | alpha | beta | Column share | Model (uV) | Transistors (uV) | Error | Transistors, old bench (uV) | Step gain, old bench | Error, old bench |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.62 | -40 | 2.49 | 3.29 | 0.569 | 9.62 | 1.575 | -0.657 | 0.473 | 689.3 | 703.9 | -2.1% | 544.7 | 1.006 | +19.7% |
| tt | 1.62 | 105 | 50.4 | 2.83 | 0.053 | 12.40 | 1.552 | -0.630 | 0.038 | 979.3 | 1005.7 | -2.6% | 939.5 | 1.435 | +5.8% |
| tt | 1.98 | -40 | 1955 | 3.57 | 0.002 | 12.54 | 1.600 | -0.678 | 0.002 | 784.6 | 800.7 | -2.0% | 796.7 | 1.595 | -1.5% |
| tt | 1.98 | 105 | 1530 | 3.00 | 0.002 | 12.48 | 1.568 | -0.641 | 0.001 | 1000.9 | 1029.0 | -2.7% | 1020.9 | 1.560 | -2.0% |
| ss | 1.62 | -40 | 0.184 | 2.98 | 0.942 | 8.58 | 1.510 | -0.582 | 0.746 | 576.6 | 610.4 | -5.5% | 559.9 | 1.004 | -0.5% |
| ss | 1.62 | 105 | 9.82 | 2.58 | 0.208 | 12.61 | 1.488 | -0.556 | 0.158 | 886.9 | 911.5 | -2.7% | 755.0 | 1.173 | +22.1% |
| ss | 1.98 | -40 | 948 | 3.24 | 0.003 | 12.95 | 1.523 | -0.590 | 0.003 | 734.1 | 743.1 | -1.2% | 742.4 | 1.524 | -1.0% |
| ss | 1.98 | 105 | 877 | 2.73 | 0.003 | 12.95 | 1.500 | -0.563 | 0.002 | 937.8 | 958.1 | -2.1% | 954.0 | 1.497 | -1.6% |
| ff | 1.62 | -40 | 26.1 | 3.79 | 0.127 | 11.87 | 1.688 | -0.794 | 0.088 | 809.6 | 847.6 | -4.5% | 708.8 | 1.368 | +18.1% |
| ff | 1.62 | 105 | 194 | 3.24 | 0.016 | 11.83 | 1.611 | -0.710 | 0.011 | 1078.5 | 1106.0 | -2.5% | 1075.5 | 1.566 | +0.8% |
| ff | 1.98 | -40 | 3174 | 4.13 | 0.001 | 12.01 | 1.681 | -0.784 | 0.001 | 840.4 | 865.8 | -2.9% | 856.5 | 1.667 | -1.9% |
| ff | 1.98 | 105 | 2319 | 3.45 | 0.001 | 11.90 | 1.634 | -0.732 | 0.001 | 1075.2 | 1110.2 | -3.2% | 1098.6 | 1.622 | -2.2% |

All twelve crossings are within the 10% of `model_reset_noise` (-5.5% to -1.2%). With the old bench, three of them missed: tt, 1.62 V, -40 C; ss, 1.62 V, 105 C; and ff, 1.62 V, -40 C. At each of them the reset's pole lies within a decade of the follower's. The old transient let the column follow the step almost wholly there, while the column follows only part of the noise (doc/failures/model-release-step.md).

### Release on transient noise

`make release-noise-check` (scripts/release_noise_check.py, outside CI) releases 200 copies of the pixel on its column. Each copy has its own white noise source in series with its reset drain, and the copies are four fixed seeds of 50. The check gives fd's spread after the release over its spread at the release, and a least-squares fit of fd's final level to fd and the column at the release. It ran at commit 2137600 on the folders of the run above, at the five crossings whose reset pole lies within a factor of 20 of the follower's.

The columns:
- **Gain:** fd's spread after the release over its spread at the release, from the check. The bench's gain is the transistor estimate's, sqrt(alpha^2 + 2 alpha beta share + beta^2 power), and the model's is its released noise over fd's reset-on noise. The old bench's gain is its step gain.
- **alpha and beta:** the check's least-squares fit beside the bench's release transient.
- **Residual:** the spread of the fit's residual over fd's.

| Crossing | Noise step (ns) | Gain, check | Gain, bench | Gain, model | Gain, old bench | alpha, check / bench | beta, check / bench | Residual | Column share, check / bench |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.62 V, -40 C | 2 | 1.240 | 1.300 | 1.273 | 1.006 | 1.574 / 1.575 | -0.659 / -0.657 | 0.022 | 0.564 / 0.473 |
| tt, 1.62 V, 105 C | 0.32 | 1.499 | 1.537 | 1.496 | 1.435 | 1.542 / 1.552 | -0.627 / -0.630 | 0.040 | 0.077 / 0.038 |
| ss, 1.62 V, -40 C | 2 | 1.055 | 1.094 | 1.033 | 1.004 | 1.596 / 1.510 | -0.682 / -0.582 | 0.049 | 0.811 / 0.746 |
| ss, 1.62 V, 105 C | 1.66 | 1.412 | 1.416 | 1.378 | 1.173 | 1.477 / 1.488 | -0.550 / -0.556 | 0.012 | 0.142 / 0.158 |
| ff, 1.62 V, -40 C | 0.61 | 1.681 | 1.636 | 1.563 | 1.368 | 1.697 / 1.688 | -0.855 / -0.794 | 0.256 | 0.067 / 0.088 |

At four of the five crossings the check's alpha and beta agree with the bench's release transient within 1%. The one exception is ss, -40 C, where the column follows fd so closely (correlation 0.95) that the fit cannot separate the two. There the sum alpha + Av beta agrees: 1.006 from the check against 1.007 from the bench. The check's gains lie within 5% of the bench's, and the old bench's gain lies 19% below the check's at tt, -40 C and 17% below at ss, 105 C.

At ff, 1.62 V, -40 C the residual is a quarter of fd's spread, so the check gives no gain there. The raw noise on the drain rides on the channel charge that the reset dumps at turn-off, and at ff that charge is largest. A trial that gated the source off 0.5 ns before the gate edge removed the residual, but it left the drain stepping into the turn-off. That trial ran on 50 copies by a script that is not kept.

The check's source is white noise on the drain alone. The bench's `.noise` also holds the select switch, the follower and the column load, so the check's column share is not expected to equal the bench's. The check's alpha and beta test the release transient directly.
