# Code 1 with no input after a supply step

## What failed
The startup bench steps the supply by +50 mV with a 1 ns edge, 7 us after a ramp from zero, with no input. On the schematic at typical the code read 1 at the fourth and fifth reads after the step (0.37 and 0.47 us), where code 0 is due, so the supply_step row fails with 2. The flag stayed asserted because code 1 holds it. The same step on a range H code-3 level (72.7 mV) read code 4 for four reads.

Run: `signoff sim signoff/quosam.toml startup --corner typical --out /tmp/bench/startup_t -j 1`, schematic.

## Cause
det_out follows vdd with a gain near 0.41, and rep_out does not follow it in the same way and at the same speed, so a supply step appears at the preamplifier input as a detector output for a few hundred nanoseconds, enough to cross pair 0 with no signal.

## Fix
The replica's output filter now returns 0.41 of its capacitance to vdd and C1 is returned to vdd (`supply-step-d1-lag.md`). The supply_step row reads 0 at every corner in the clean-clone sign-off run at 2499b32, extracted core, and the chain output stays between +4.2 and -35.9 mV against tap pair 0 at 22.0 mV (`runs/design/replica_step_typical.txt`).

The low side is still open with a signal present. On a range H code-3 level the same step reads codes 2 and 1 for 13 reads at typical and slow_cold and 14 at fast_hot (`step_departures` of the startup bench in the same run), and the code is still 1 when the record ends 2 us after the step. rep_out takes its 0.41 of the step at once through the capacitor, while det_out takes it over about a microsecond and then follows the replica filter's 6 us tail. No row holds this case. Matching the replica filter's fast response to det_out's, for example through a resistor in series with the capacitor to vdd, is the next step.
