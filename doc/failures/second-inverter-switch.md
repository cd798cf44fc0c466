# Second inverter's PMOS not a switch at slow_cold

## What failed
With the second inverter's PMOS at W = 4 um, L = 0.35 um, the second stage's gain was 0.78 at typical and fast_hot but 1.67 at slow_cold (design runs of bias, detector and preamplifier at 40 mV and 1 GHz, not kept).

## Cause
At slow_cold d1 idles near 1.02 V, so the PMOS has only about 0.6 V of gate drive, which is its edge of turn-on there. It then worked as a second gain device in saturation instead of a switch in series with RL2, and the stage gain depended on its threshold.

## Fix
The PMOS was W = 20 um in four fingers at L = 0.35 um (W/L 57); on the detector side it is now W = 50 um (W/L 143) for the second stage at 2.5 times the current. It conducts the stage's 0.7 uA with 2 mV across it at 0.69 V of drive. The gain from d1 to the detector output at 40 mV then came to 0.98, 0.96 and 0.97 at slow_cold, typical and fast_hot, against 0.98 for RL2 over (Rs2 + 1/gm). Rs2 and the level branch were also sized so that d1 idles at 0.93 V at slow_cold.
