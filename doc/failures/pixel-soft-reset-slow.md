# Soft reset at the slow corner

The model bench reads the pixel reset noise within 0.3% of the transistor estimate at tt and 2.1% at ff, but 49% high at ss, 1.62 V, -40 C, against the specification's 10%.

At ss the reset gate is only 0.62 V above the 1.0 V reset drain, and with its source near 1.0 V the body effect lifts the threshold of the nfet_01v8_lvt above that. The switch is then in weak inversion at about 100 MOhm, with a time constant of about 1.3 us, so the follower (about 100 ns) tracks fd while reset is still on. The follower's gate capacitance is then bootstrapped during the reset as well, and the noise charge sits on about 8.6 fF instead of C1+C2+dC = 12.9 fF. The measured redistribution gain is 1.00, while the sampled-charge formula, which assumes a hard reset, gives 1.50.

No fix is in place. A hard reset at ss needs a reset gate above vdd or a lower reset drain, and both are fixed by the specification's pixel (a reset drain at the 1.0 V bench level). The model could instead take the capacitance that the noise charge sits on during reset, measured in the reset-on state. The row stays open with its best figure.
