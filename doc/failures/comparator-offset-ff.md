# Systematic offset at ff

With mismatch off, the offset bench reads -0.149 mV at tt and -0.149 mV at ss, but -0.450 mV at ff (1.98 V, 105 C). The systematic part must stay at most 0.3 mV. The up and down trip levels at ff (+1.31 mV and -2.21 mV) are also wider than at tt (+0.71 mV and -1.01 mV), which points to the lower preamp gain at ff (about 24). The azh charge and the latch kickback on out are divided by that gain.

No fix is in place yet. Restoring a gain of at least 30 at ff (see the note on preamp gain against ramp lag) is the first step. A half-size dummy on the ref side of the azh switch would cancel its channel charge.
