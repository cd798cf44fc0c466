# Larger Cs raised the input capacitance

## What failed
With Cs at 45 by 45 um instead of 22 by 22 um, cin at 1 GHz on the schematic rose from 214.5 to 221.6 fF at slow_cold, over the 215 fF that the schematic may take before extraction adds about 29 fF.

## Cause
The rectifier's Cgs is seen from the tap as Cgs times one minus the share of the gate swing that its source follows. Grounding s1 harder raises that factor from about 0.92 to 0.98, which is the same factor that raises the conversion.

## Fix
M1 is 112 um wide instead of 120 um (the replica and the bias copy in step), and Cc is 27.4 by 27.4 um. cin is 213.1, 208.9 and 205.4 fF at slow_cold, typical and fast_hot with the final sizes (`signoff sim signoff/quosam.toml cin --corner CORNER`, schematic). The narrower rectifier costs about 3 % of its own offset, against 8 % more signal.
