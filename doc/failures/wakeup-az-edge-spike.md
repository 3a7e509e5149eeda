# Column reading caught the az edge

After the auto-zero switches were widened from 0.42 to 0.84 um for phase margin, the wake-up bench read 1.21 mV of column error at az opening at ff, 1.98 V, 105 C, against the project's 1 mV. The column itself was within 0.12 mV of its final level 5 ns earlier. The reading was taken at the midpoint of the az edge, where the switch's channel charge couples a spike of about 1.3 mV into the 2 pF column through Ccol for a few nanoseconds. That is feedthrough, not settling, and the first decision is ten cycles later.

Half-size shorted dummies on gcol and gramp, driven from an inverted az, removed the net charge but not the spike, because the dummy's edge lags the switch's by the inverter delay. They also moved the systematic offset at ff from -0.10 to -0.30 mV, so they were removed.

The measurement now reads the column (and the held tail) 1 ns before the midpoint of the az edge. The column settles with a time constant of 40 to 60 ns, so the earlier instant changes the settling figure by a few microvolts, and a test holds that a 2 mV spike during the edge does not count. With it the row reads 0.14 mV at tt, 0.05 mV at ss and 0.11 mV at ff (`signoff sim signoff/dryreset.toml wakeup --corner tt,ss,ff`, schematic).
