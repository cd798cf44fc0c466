# Second inverter's resistors too small to match

## What failed
After the second inverter's impedance was lowered four times for noise, the offsets bench gave a code-1 sigma of 1.30 dB at typical and 27 C, with 1.05 dB from the detector and replica (`runs/attempts/code1_h_sigma.md`, attempt 1).

## Cause
d2 idles I4 RL2, about 0.47 V, below vdd and carries about 10 mV at code 1. A ratio error of RL2 against Rs2 moves d2 by that fraction of 0.47 V, and at W = 0.69 um the two resistors (235 and 225 um2) matched to only about 0.18 % each.

## Fix
RL2 and Rs2, and Rs2's copies in the bias, are W = 1.41 um (990 and 950 um2), and the follower-sink resistors are widened too. The sigma came to 1.03 dB (attempt 2), and the detector's share to 0.79 dB.
