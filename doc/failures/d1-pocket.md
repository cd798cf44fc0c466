# Settling of the drawn detector at slow_cold

## What failed
With quosam_det drawn and extracted, the settle row at slow_cold gave 1.195 us against 1 us (Magic's netlists of all three drawn blocks) and 0.995 us with the reduced netlists, against 0.895 us on the schematic. The node step at slow_cold put d1 at 63 % after 79 ns instead of 19 ns and at 95 % after 649 ns instead of 369 ns (`signoff sim benches/records.toml node_step --corner slow_cold`, runs not kept).

## Cause
d1 is fed through RL1 (200k), and the layout added about 340 fF to it. The largest part, 152 fF, is the junction between M3's isolated p-well, whose body is d1, and the deep n-well at vdd. Couplings to d1r (27 fF), to d2 (17 fF, doubled by the second inverter's gain) and to s1 (14 fF) make most of the rest.

## Fix
The p-well junction already shunts RF from d1 to vdd, so the collecting MIM C3 on d1 (and C3r) went from 11 to 7 um square, and the total on d1 is near the schematic's again. Settle at slow_cold is 0.895 us with the reduced netlists.
