# Column sweep driven by photocurrent

The first column testbench walked fd down with a photocurrent of 2 nA after the release, which must exceed the reset switch leakage at ff. The column then fell at about 0.24 V/us, and the displacement current of the load's drain junctions (about 3 nA) read as a 0.3% drop of the load current, which shrank the swing at ss. The testbench now reads the released level from the transient and sweeps fd on a second copy of the column in a DC sweep starting from that level.
