# Timestep too small at a level change

## What failed
The first thresholds staircase stopped at 4.8 us with "Timestep too small", naming the clock source.

## Cause
The amplitude steps fell on multiples of 50 ns, where the clock has its edges, so two breakpoints a femtosecond apart met.

## Fix
Every level change starts 25 ns after a clock edge, and levels last a whole number of clock periods.
