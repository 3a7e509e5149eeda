# Column load cascode too short

With 4/0.5 um cascodes the column load's current already fell by 1% at 0.35 V when the column was swept down from 0.6 V at ss, 1.62 V and -40 C, and the column testbench read a swing of about 165 mV against the 200 mV limit. The short cascode's output resistance, with DIBL, gave the stack only a few tens of megohms, so the current drifted over the whole swing rather than at the knee. Cascodes of 8/2 um, with the same stacks in the bias reference, move the 1% edge to 0.12 V and give 264 mV at ss.
