# Input capacitance of the drawn detector

## What failed
The first drawing of quosam_det, with Cc 32 um square as in the schematic, gave 247.8, 252.2 and 244.0 fF of input capacitance at typical, slow_cold and fast_hot, extracted, against the 250 fF row. The schematic gave 220.8 fF at slow_cold with no wire estimate on the tap (signoff run of quosam_det.toml, not kept).

## Cause
The layout added about 31 fF at slow_cold. About 20 fF was Cc's bottom plate to the substrate, on g, plus 3.3 fF from the tap to vss. M1's gate heads and poly ends gave about 5 fF, the gate comb's crossings about 3 fF and all other wiring about 4 fF. Each fF on g reaches the tap as about 0.74 fF through Cc. The schematic's 20 fF estimate on the tap had left the plate out.

## Fix
Cc and the replica's Cc are 28 um square in both views. The series capacitance of Cc with the gate falls, and so does the plate's parasitic with the plate's area. The extracted cin is 232 to 241 fF over the three corners (signoff run of quosam_det.toml after the change). The gate keeps 0.88 of the tap's amplitude instead of 0.92, so every threshold moves up by about 0.26 dB, and noise and sigma in dB do not change.
