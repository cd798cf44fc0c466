# First-stage gain raised past what d1 can fall

## What failed
RL1 and its copy in the bias were made 210k, 5 % more gain from M1's gate to d1, on top of the larger Cs. At slow_cold and 400 mV, d1 then fell 461 mV, the rectifier kept only 78 mV from drain to source and M5's source fell to 52 mV, so both sat at the edge of their regions.

## Cause
The larger Cs also raised the first stage's output at 400 mV by about 4 %, so together with the 5 % of RL1 the fall passed the 448 mV that DR-26 allows over the 427 mV of the first version.

## Fix
RL1 stays at 200k. d1 falls 443 mV at 400 mV, the rectifier keeps 0.10 V and M5's source 70 mV (`runs/design/levels_slow_cold.txt`).
