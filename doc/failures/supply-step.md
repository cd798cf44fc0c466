# Code 1 with no input after a supply step

## What failed
The startup bench steps the supply by +50 mV with a 1 ns edge, 7 us after a ramp from zero, with no input. On the schematic at typical the code read 1 at the fourth and fifth reads after the step (0.37 and 0.47 us), where code 0 is due, so the supply_step row fails with 2. The flag stayed asserted because code 1 holds it. The same step on a range H code-3 level (72.7 mV) read code 4 for four reads.

Run: `signoff sim signoff/quosam.toml startup --corner typical --out /tmp/bench/startup_t -j 1`, schematic.

## Cause
det_out follows vdd with a gain near 0.41, and rep_out does not follow it in the same way and at the same speed, so a supply step appears at the preamplifier input as a detector output for a few hundred nanoseconds, enough to cross pair 0 with no signal.

## Fix
Not fixed in the benches. The replica's output filter must follow vdd as det_out does, and the supply_step row stays failing until it does.
