# Release step lost at ss

A vrst step placed a fixed 2 or 5 ns before the release gave a redistribution gain of -4.6 and -74 at ss, 1.62 V and -40 C. There the reset switch is in weak inversion at about 100 MOhm, so fd had moved only microvolts when reset opened, and the ratio was numerical noise. The step now comes five reset time constants before the release, with the time constant taken from the reset-on AC run (0.4 ns at tt, 1.3 us at ss). The bench fails if fd has moved less than a tenth of the step.

That step was later replaced too. A step held for five reset time constants lets the column follow it almost wholly where the reset's pole lies near the follower's, so the gain it gave was not the gain of the noise. The release transient now starts the held column a step up from its operating point, kicks a second column's load just before the release, and weights the two by the column's share of the reset-on noise (model-release-step.md).
