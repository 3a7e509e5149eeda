# Sequencer co-simulation voided at the slow corner

The smoke test of the sequencer through d_cosim ran clean at tt with a d_cosim delay of 10 ps, but at ss (1.62 V, -40 C) ngspice reported 24 time reversals in the Icarus interface, one at nearly every output edge. The edges were still at the right cycles, but the errors void the run.

When Icarus produces an output, d_cosim shortens the analog timestep to the output time plus a third of its delay. With 10 ps this margin is 3.3 ps, which is less than the step that ngspice takes across the slower kit-cell edges at ss. The retried step then ends before the time Icarus has already reached.

The fix is a d_cosim delay of 100 ps, which is 1% of the clock period. The smoke test then runs with no error or warning at tt, ss and ff. latch_en still changes about 5 ns before the next rising clock edge, so the nand2 latch clock keeps its margin.
