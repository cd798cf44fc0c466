# Start signal late on the drawn bias

## What failed
With the bias drawn and extracted, its start signal fell 24.8 us after a 1 us supply ramp at slow_cold, against 19.3 us on the schematic, and 15.3 against 12.1 us at typical (replica_start records bench). The start-up benches held for 22 us, so at slow_cold their last reads came before the filters of vb and of the replica were released. Their rows still read 0 in the clean-clone run at 87bab20, because nothing in the benches checked the fall.

## Cause
The layout drew the tail-branch mirror M11/M12 with 2 um fingers against the schematic's 4 um. LVS merges parallel fingers and passed, but the models see the finger width. pb moved, and M26, the 30 nA copy of another size that charges the delay capacitor, gave less current. Redrawn with the schematic's fingers, the release came at 21.3 us. The rest is mostly the 40 fF that extraction reports on run beside C3, about 1.3 us.

## Fix
M11/M12, M5/M6 and the level diode M2 of the bias, and M2/M2r of the detector, are drawn with the schematic's finger widths. The start signal now falls at 21.3 us at slow_cold and 13.3 us at typical (replica_start). The start-up benches hold for 25 us, fail unless the start signal falls at least 1 us before the hold ends, and print the fall time.
