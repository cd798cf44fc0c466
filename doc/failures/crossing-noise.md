# Noise over its row at the fast, low-supply, hot crossing

## What failed
`make crossings` on the extracted core gave 0.430 mV of input-referred noise at ff_hot_low_supply (ff, 1.62 V, 85 C, resistors and capacitors high), against the specification's 0.4 mV. The locked corners meet the row, with 0.38 mV at fast_hot. The schematic gives 0.434 mV at the same crossing, so the layout did not cause it.

## Cause
At the low supply the chain's slope at 40 mV falls to 0.70 mV/mV, against 0.82 at fast_hot (1.98 V), while the chain output noise is 275 uV against 299 uV and comparator 1 gives 125 uV against 99 uV (`runs/crossings/noise.txt`). The lower slope refers the output noise to more input noise.

## Fix
None yet. The case is listed in `signoff/pending` and no attempt has been recorded. An attempt would start from the split above, the slope at the low supply and comparator 1's input noise at that corner, which has not been measured device by device.
