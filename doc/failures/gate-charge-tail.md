# Slow tail from rectified gate charge

## What failed
At 40 mV the chain output rose 8 % between 1.1 us and 3 us after the signal started. The detector's gate average moved up 0.36 mV over that time, while the replica's gate stayed.

## Cause
The rectifier's gate capacitance changes with the RF swing, so the gate charges up a little, like a varactor detector. That charge leaks away only through Rg, with the time constant Cc Rg, which was 0.48 us with Rg = 300k and Cc = 1.6 pF.

## Fix
Rg was made 100k (now 70k with the 2 pF Cc), so Cc Rg is 0.15 us or less and the high-pass is at 1.1 MHz. That is still well under the lowest PRBS7 line at 9.8 MHz. The gate shift is part of the detection law and stays, but it now settles with the rest of the chain.
