# Ladder centre off the preamplifier common mode

## What failed
After the ladder was refitted to the new chain, its centre sat 5.9 mV below the preamplifier's output common mode at typical (design operating points of bias, detector, preamplifier and ladder, not kept).

## Cause
The string was sized from the nominal ratio of two ntail units against four, but the ladder sink and the preamplifier tails run at different drain voltages, and the resistor ends add about 280 ohm each.

## Fix
The top resistor is trimmed at typical each time the chain or the preamplifier changes. With the eight-unit preamplifier tails, the lower-impedance detector and the ladder refitted to that chain, it is 166.8k, and the centre then sits +0.4, +7.7 and -2.2 mV from the common mode at typical, slow_cold and fast_hot (design operating points, not kept). The corners' spread follows the copy ratio between the ladder sink and the tails, which run at different drain voltages.

That spread later broke decisions at slow_cold, and the sink is now a copy of one preamplifier half at the tails' voltage (`ladder-centre-drift.md`). The top resistor is trimmed the same way.
