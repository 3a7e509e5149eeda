# Column drift from fd leakage when hot

At ff, 1.98 V, 105 C the wake-up bench first read a wake-up time of 2.30 us against the specification's 2 us, with the column 4.1 mV from its final level when az opened. The column had settled by 0.95 us, but it kept falling by about 3.4 mV/us because the floating fd node loses charge through the junctions of the photodiode and the reset switch, and the follower passes that drift to the column. The bench took the mean of the last 100 ns as the final level, so the drift read as settling.

The wake-up measurement now fits a straight line to the last 300 ns and measures settling against that line. It reads 1.29 us at ff, with the column 0.51 mV from its settled path at az opening, and prints the drift. The drift is still there in the conversion. The double-sampled code is compared with the column's own difference at the two crossings, so the drift does not show as a code error, but it adds a dark signal of a few steps at 105 C.
