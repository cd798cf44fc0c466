# Follower too wide for the preamplifier window

## What failed
With the follower at W/L 160/4 for matching, the slow_cold staircase gave a chain slope of 0.71 at 318 mV, under the 0.75 that range L code 7 needs, and the chain stopped at 740 mV instead of 762 mV.

## Cause
The wider, longer follower had a lower Vgs, so det_out idled 0.70 V at slow_cold instead of 0.68 V. The preamplifier's input device that takes the current at full scale has its gate rising with det_out while its drain falls, so a higher idle level leaves it less room. A W/L of 200/2.5 was worse still (0.714 V, slope 0.64).

## Fix
The follower is W/L 100/6, 600 um2, which puts det_out at 0.66 V at slow_cold. The slope at 318 mV is 0.97 (`runs/design/staircase_slow_cold.txt`).
