# Delay over its limit at ss and 105 C

The delay bench, run once outside the locked corners at ss, 1.62 V and 105 C, reads 40.7 ns against the specification's 40 ns, with the ten crossings spread from 31.8 to 40.7 ns. At the locked corners it reads 35.9 to 37.1 ns. At ss the gain is highest and the preamp's lag Rout times Cout is longest, and the hot end lowers the mobility of the pair and the latch further, so the worst clock phase waits for one more edge.

No fix is in place. The case is kept as the project's row `delay_slow_hot` and stays on the pending list. More tail current shortens the lag but adds to the noise through the bias line, so the two rows must be closed together.
