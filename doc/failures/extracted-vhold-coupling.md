# Held tail pulled by switch lines in the first extraction

On the first extraction of the drawn core the wake-up bench (`signoff sim signoff/dryreset.toml wakeup --corner ss`) read the held tail 6.5% below the settled bias at ss, against the project's 1% (`wakeup_tail_hold`). The schematic of that revision read +0.65%.

## Cause

vhold floats on Cbias (250 fF) from the fall of settle to the end of the row, so every edge that couples into it after that stays there. In the first drawing:
- the vhold track in the channel between the settle devices and the tail row ran beside az, which carried about 3.9 fF onto vhold and stepped it when az opened;
- settle and settleb crossed the vhold tracks on their way to the hold switches, so their own fall coupled into the node that they had just released;
- the tail row's gates were contacted on the side of its drains, so the tail node's step while zeroing coupled in as well.

## Fix

- The vertical wires were reordered so that a vdd wire shields vhold, and the vhold track lies beside the vdd rail and not beside a switch line.
- vhold joins the rows at their outer end, where no settle line crosses its tracks.
- The tail row's gates are contacted on the side away from its drains, as the pair's are.

After the fix the sign-off run of commit a64ac6f read -0.70% at ss and +0.09% at ff, within 1%, and the run of this revision reads -0.68% and +0.10%.
