# Preamp tail headroom at ss

The whole-circuit conversion missed at ss (1.62 V, -40 C, res and cap high). In the first row the reset ramp's latched edge lagged its crossing by 61 ns against the 40 ns limit, and the double-sampled code was 2.0 steps off (limit 1). The signal ramp of the same row and both ramps of the second row, with a small signal, stayed near 35 to 41 ns.

The gates are zeroed to the mirror's Vgs, and at the reset level both rise by the column step through the input divider. With the 2/2 um nfet_01v8_lvt mirror the zeroed level was 0.73 V at ss, the 30/0.9 um pair needed 0.71 V of Vsg, and the tail units were left with 0.18 V against a Vdsat of 0.13 V. A 160 mV common-mode rise left 0.05 V, so the ten-unit tail fell from 13.7 to 7.9 uA and the ramp lag grew by about 27 ns, which the common-mode shift of the trip point makes worse.

The mirror is now 12/2 um, close to weak inversion, which sets the zeroed level at 0.60 V at ss. The pair is 36/1.2 um and the tail has fourteen units. At a 200 mV rise the tail keeps 80% of its current, and the lag, with the trip-point shift counted in, grows by 3 ns at 160 mV and 7 ns at 200 mV. You can rerun the sweep with `sizing/run.sh sizing/preamp_headroom.sp ss`.

| Corner | cds_error_steps | lag_ns |
|---|---|---|
| ss, before | 0.06 to 1.97 | 35.2 to 60.9 |
| ss, after | 0.04 to 0.13 | 35.2 to 38.7 |
| tt, after | -0.78 to -0.64 | 28.2 to 36.0 |
