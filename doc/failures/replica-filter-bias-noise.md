# Slow replica filter leaves the bias noise uncancelled

## What failed
With the replica's output filter at 1M and 6 pF, the noise bench at typical gave 190 uV input-referred from the bias, against 80 uV before. The replica side itself fell from about 240 to 70 uV.

## Cause
vb and ntail reach the detector and the replica alike, so their noise used to cancel in det_out - rep_out. Behind a 27 kHz filter the replica no longer follows it, and the noise of the PMOS mirror that feeds the vb diode appears in full. Halving the vb branch current to save 2 uA had raised that noise by another 3 dB.

## Fix
The vb branch stays at the level current, and the vb filter is 10 pF instead of 2 pF, which puts its pole near 130 kHz. The bias group came to 119 uV at typical and 161 uV at fast_hot with the final sizes (`signoff sim signoff/quosam.toml noise`, schematic). A lower pole would slow the bias start-up, which the start signal now has to wait for.
