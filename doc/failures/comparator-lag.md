# Comparators 2 to 7 behind the chain

## What failed
With comparators 2 to 7 at a third of their earlier current and 1.25M stage-1 loads, the settle row at slow_cold read 0.895 us against its 0.85 us target (`signoff sim signoff/quosam.toml settle --corner slow_cold`, schematic). The code reached 4 at 0.90 us.

## Cause
The stage-1 loads had been scaled up with the lower current to keep their 0.5 V drop. The stage-1 pole then fell near 1 MHz, and the ramp deck read a lag of 0.63 mV, about 130 ns, in comparators 2 to 7. Code 4 needs the chain to reach only about 80 % of its final level, so the comparator's delay is a large part of the step.

## Fix
The loads are 625k and drop 0.2 V for a stage gain near 2. The lag fell to 0.16 mV at typical and settle at slow_cold to 0.795 us. The latch's offset is now divided by about 7 instead of 12, which no row of comparators 2 to 7 holds.
