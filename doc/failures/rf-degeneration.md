# Source resistor without bypass

The plan limits the rectifier's large-signal current with a source resistor Rs of a few kilohms. We tried Rs = 10k with the source node left free (W = 40 um, L = 0.5 um, 1 uA).

## What failed
- At 40 mV the rectified current fell from 21.7 % of the idle current (no Rs) to 3.1 % at 1 GHz, and was 8.7 % at 100 MHz.
- Cgs and the source junction carry the RF into the source node, so the degeneration changes with frequency. The law was far from flat over 200 MHz to 1.25 GHz.

## Cause
Rs degenerates the RF swing itself, so the second-order term falls as (1 + gm Rs)^3 while the offset term falls only as (1 + gm Rs). Above a few hundred MHz the parasitic capacitance at the source makes that loss frequency dependent.

## Fix
Rs carries the average current only. A MIM capacitor Cs (about 1 pF) holds the source at RF, so the rectification is not degenerated and is flat over the band (0.1 % apart at 200 MHz and 1 GHz). The average current through Rs still feeds back on the bias, which turns the law from square to nearly linear above about 200 mV. Offset and signal now scale alike, so Rs costs no mismatch.
