# Branch follower out of saturation at slow_cold

## What failed
In the bias block the tail and ladder branch runs a follower (gate on the top of the diode stack, one diode drop across RB) into a PMOS diode. With a regular-Vt PMOS of W = 4 um, L = 4 um the diode needed 1.17 V at slow_cold, which left the follower's drain below its source.

## Cause
The regular PMOS threshold is near 1 V at ss and -40 C, and a long, narrow device adds a large overdrive.

## Fix
The PMOS diode and its mirror are low-Vt devices of W = 8 um, L = 2 um. The PMOS gate sits at 0.90 V at slow_cold, 1.28 V at typical and 1.64 V at fast_hot, so the follower keeps at least 0.35 V across it.
