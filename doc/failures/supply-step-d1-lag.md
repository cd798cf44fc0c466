# Supply step passed to d2 ahead of d1

## What failed
With the slow replica filter, a +50 mV supply step with a 1 ns edge at typical and no input took det_out 31 mV up after 100 ns, although it settles 20.8 mV up. The replica's output steps 20.8 mV at once through its capacitor to vdd, so det_out - rep_out peaked near +10 mV and the chain output passed tap pair 0.

## Cause
At DC d1 follows vdd one to one and d2 hardly moves, because the second stage's current rises by the same step over Rs2. The collecting capacitor C1 held d1 to vss, so d1 followed vdd only through RL1 in about 75 ns, while M4 put the step straight onto d2.

## Fix
C1 and its replica copy are returned to vdd, which is as good an RF ground. With the final sizes, on the extracted core, the chain output peaks at 4.2 mV against tap pair 0 at 22.0 mV, and det_out - rep_out stays between -16.5 and +5.6 mV (`runs/design/replica_step_typical.txt`). Returning part of the vb filter to vdd as well was tried and made it worse (+38 mV at 300 ns), because a fast step of vb meets M1 with its source held by Cs, undegenerated.
