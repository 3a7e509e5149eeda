# Release step of the reset-noise bench

## What missed

The model bench was run at the twelve crossings of the ranges (tt, ss and ff, each at 1.62 and 1.98 V and at -40 and 105 C; `signoff sim signoff/dryreset.toml model --corner tt,ss,ff --at vdd=1.62,1.98 --at temp=-40,105`, pixel schematic, bench of commit 79117b3). Three crossings missed the 10% of `model_reset_noise`, all at 1.62 V: ss at 105 C (+22.1%), tt at -40 C (+19.7%) and ff at -40 C (+18.1%). At each of them the reset's pole (9.8, 2.5 and 26 MHz) lies within a decade of the follower's (2.6 to 3.8 MHz). The nine others read -2.2% to +5.8%.

## Cause

The transistor estimate, not the model's capacitance. Its redistribution gain came from a transient that stepped the reset drain five reset time constants before the release, and took fd's step after the release over its step before. Noise on fd is a band that reaches up to the reset's pole, and the column follows only the part below its own pole. A step held for five reset time constants sits at the low end of that band. Where the two poles are close, five reset time constants are long for the column too, so it had followed nearly all of the step. At tt, 1.62 V, -40 C the transient read a gain of 1.006, the value for a column that follows everything. The column follows only about half of the reset-on noise there: `.noise` gives it 0.47 of fd's noise, and the transient-noise check below 0.56.

This was shown by releasing the pixel on noise (scripts/release_noise_check.py, `make release-noise-check`, outside CI):
- There are 200 copies of the pixel on its column (four seeds of 50).
- Each copy has its own white noise in series with its reset drain.
- All copies are released together.
- fd's spread after the release is compared with its spread at the release.

At tt, 1.62 V, -40 C the copies give the gain in the table below (the step had given 1.006). A least-squares fit of each copy's final fd to fd and the column at the release gives alpha and beta within 1% of the new bench's.

## Fix

Both sides now treat the column's share of fd's noise.

Transistor estimate (model/bench.py, benches/model_reset.sp, model_release.sp):
- `.noise` with reset on is run three times: on fd, on the column, and between the two. Together they give the column's covariance with fd's noise (`column_share`) and the column's power (`column_power`), each over fd's power.
- The release transient measures fd's final level as alpha fd + beta col, at the instant the reset gate falls through 90% of vdd. It does so with two more copies of the column beside the reference:
  - a held copy, whose reset drain, fd and column start 1 mV up;
  - a kicked copy, whose column is kicked 1 mV through its load 1 ns before the release.
- The gain of fd's noise is sqrt(alpha^2 + 2 alpha beta column_share + beta^2 column_power). The transistor estimate is the reset-on `.noise` on fd times that gain, measured by transient as the specification asks.

Model (model/reset_noise.py, `released_reset_noise`):
- fd's reset-on noise, rho kT / C(f_r), is split at the follower's pole, which is read from a sweep of the column against fd with reset off.
- The share k = f_f / (f_r + f_f) that the column follows lands with (C1 + (1 - Av) C2 + dC) / C_read.
- The rest lands with (C1 + C2 + dC) / C_read.
- For a hard reset, k is 0 and this is the specification's formula. The model's test still gives 1.341 mV on the example values of Accurate Simulation and Modeling of Reset Noise in 3T CMOS Active Pixels, Section III.
- A test checks the split against a numerical integral of the two single-pole spectra.

## Attempts

1. The model took C(f) at the reset's pole, which has been in place since the soft reset at ss (pixel-soft-reset-slow.md). It read +22.1%, +19.7% and +18.1% at the three crossings.
2. A noise-weighted average of C(f) over the reset-on spectrum was tried at ss, 1.62 V, 105 C. It implied a gain of 1.37 against the step's 1.17, so no better (pixel-soft-reset-slow.md).
3. The present model's split was held against the old step transient. No new run was made for this: the figures take the model gains of the run below and the step gains of the run at 79117b3. They give +17.5% at ss hot, +26.5% at tt cold and +14.3% at ff cold. No share of the column could bring the model to the step's 1.006 at tt cold, because that figure is the limit for a column that follows everything. This led to the transient-noise check and to the fix above.

## Figures

The model bench at the twelve crossings (`make crossings-model`, schematic, this revision) reads -5.5% to -1.2%. Every crossing is in doc/corner_crossings.md. The locked corners read -1.6% at tt, -5.5% at ss and -3.2% at ff; the old bench read -0.3%, -0.5% and -2.2%. At ss the transistor estimate moved from 559.9 to 610.4 uV, because the column there carries 0.75 of fd's noise, not all of it.

The transient-noise check (`make release-noise-check`, 200 copies a crossing, schematic) against the bench's gain:

| Crossing | Noise step (ns) | Gain, check | Gain, bench | Gain, model | Gain, old bench | alpha, check / bench | beta, check / bench | Residual | Column share, check / bench |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.62 V, -40 C | 2 | 1.240 | 1.300 | 1.273 | 1.006 | 1.574 / 1.575 | -0.659 / -0.657 | 0.022 | 0.564 / 0.473 |
| tt, 1.62 V, 105 C | 0.32 | 1.499 | 1.537 | 1.496 | 1.435 | 1.542 / 1.552 | -0.627 / -0.630 | 0.040 | 0.077 / 0.038 |
| ss, 1.62 V, -40 C | 2 | 1.055 | 1.094 | 1.033 | 1.004 | 1.596 / 1.510 | -0.682 / -0.582 | 0.049 | 0.811 / 0.746 |
| ss, 1.62 V, 105 C | 1.66 | 1.412 | 1.416 | 1.378 | 1.173 | 1.477 / 1.488 | -0.550 / -0.556 | 0.012 | 0.142 / 0.158 |
| ff, 1.62 V, -40 C | 0.61 | 1.681 | 1.636 | 1.563 | 1.368 | 1.697 / 1.688 | -0.855 / -0.794 | 0.256 | 0.067 / 0.088 |

At ss, -40 C the column follows fd so closely that the check's fit cannot separate alpha from beta. Their sum alpha + Av beta agrees: 1.006 from the check against 1.007 from the bench.

## What is left

- Hard resets read 1.2% to 3.2% low. The measured alpha is 1.5% to 3.5% above (C1 + C2 + dC) / C_read. The channel's charge at turn-off depends on fd's level, and in the held copy also on the drain's, and the model leaves the channel out.
- At ss, 1.62 V, -40 C the model reads 5.5% low. By `.noise` with per-device contributions, 10% of fd's reset-on noise power there comes from the select switch and the follower through C2. The model holds only the reset switch's noise, split at the follower's pole. The column carries 0.746 of fd's noise in `.noise`, against Av k = 0.814 in the model.
- The check's noise source sits in series with the drain, so the raw drain noise rides on the channel charge at turn-off. Where the reset has a large channel charge, this adds a part that neither fd nor the column holds at the release. At ff, 1.62 V, -40 C it is a quarter of fd's spread, so the check gives no figure there. A trial that gated the noise off before the gate edge left the drain stepping into the turn-off instead, which is no better.
