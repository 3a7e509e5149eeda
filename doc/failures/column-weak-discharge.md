# Discharge switch too weak at ss

A 0.42/1 um discharge switch left the column at 0.146 V after its 20 ns pulse at ss, 1.62 V and -40 C, above the 0.118 V that the follower settles to with fd at the bottom of the swing, so the column would have approached that level from above. Shortening it to 0.42/0.5 um ends the pulse at 0.083 V at ss and at 0.181 V at ff, 1.98 V and 105 C, below the settled level at every corner and clear of 0 V.
