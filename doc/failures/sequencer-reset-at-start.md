# Sequencer outputs undefined at time zero

The smoke test of the sequencer in ngspice (d_cosim on Icarus, tt) first held rst_n low from time zero. The outputs were still unknown when the operating point was solved, and the output bridges drove them as 0 V. This released pd at the operating point and left pd, az and azh undefined until the first rising clock edge at 5 ns, where the synchronous path of the reset finally cleared them.

The cause is that Icarus starts the inputs at 0 through its VPI interface without an event, so the asynchronous reset never sees a falling edge of rst_n at time zero.

The fix is in the benches. rst_n starts high and falls at 0.5 ns, so pd is asserted by 0.7 ns, before the first clock edge. Every deck that runs the sequencer must drive rst_n the same way.
