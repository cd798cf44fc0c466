# Slow chain after a larger preamplifier filter capacitor

## What failed
After the preamplifier's output capacitors were raised from 0.51 pF to 3.6 pF (to give the shared signal pair the same capacitance per comparator as a ladder tap), a 36 mV step at 1 GHz reached only 80 % of its final output after 1.2 us at typical. The settle bench then could not settle within 1.2 us.

## Cause
The filter capacitor is charged through the load resistor RL (132k) as well as the series 15k, so the pole was at (132k + 15k) x 3.6 pF = 0.53 us, not at 54 ns.

## Fix
The comparators no longer pump charge through their inputs (see the common-mode note), so the filter capacitor went back to 0.2 pF. Their gates add about 0.9 pF to each preamplifier output, so RL was halved to 66k and the tail current doubled to 7.6 uA, keeping the 1.0 V swing. The 36 mV step at 1 GHz then reached 99.6 % of its final output at 1.2 us (chain alone, scratch run at typical).

The later preamplifier (RL 150k, 4.7 uA tails, gain 2.3) keeps the same rule: its output pole is RL times the comparator gates and the 0.13 pF filter capacitor, about 160 ns at typical.
