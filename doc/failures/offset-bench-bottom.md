# Offset bench read q before the preamp had caught up

In the sign-off run at ff, one of the 30 mismatch samples of the offset bench gave no value, so the offset row had no figure. The ramp fell from the zeroed level to -5 mV in 50 ns and turned up at once. With the preamp's lag of about 30 ns, q of that sample was still high from its first decision at the zeroed level when the ramp reached its bottom, and fell 0.75 ns later. The measurement requires q low at the bottom, so it stopped.

The ramp now dwells 100 ns at the bottom before it sweeps up, and the measurement takes the bottom at the end of the dwell. That sample then trips at +1.41 mV going up and -2.01 mV going down, and the row reads 2.47 mV (|mean| + 3 sigma of 30 samples) at ff on the schematic.
