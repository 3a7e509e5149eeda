# fd pulled off its level with reset off

With reset off, fd was first held by 100 GOhm to vrst and settled at 0.83 V instead of about 0.97 V at tt. The gmin conductances that ngspice puts across the junctions on fd form a divider with so large a holder. The holder is now 1 GOhm from a source at the released level that the transient measures, which puts fd within a few mV of it. Its conductance is in phase with v(fd), so the bench takes the capacitance from the quadrature part of the probe current.
