# Slow replica filter leaves the bias noise uncancelled

## What failed
With the replica's output filter at 1M and 6 pF, the noise bench at typical gave 190 uV input-referred from the bias, against 80 uV before. The replica side itself fell from about 240 to 70 uV.

## Cause
vb and ntail reach the detector and the replica alike, so their noise used to cancel in det_out - rep_out. Behind a 27 kHz filter the replica no longer follows it, and the noise of the PMOS mirror that feeds the vb diode appears in full. Halving the vb branch current to save 2 uA had raised that noise by another 3 dB.

## Fix
The vb branch stays at the level current, and the vb filter is 10 pF instead of 2 pF, which puts its pole near 130 kHz. The bias group came to 119 uV at typical and 161 uV at fast_hot with the final sizes (`signoff sim signoff/quosam.toml noise`, schematic). That pole was still above the replica filter's corner. vb is now taken from the diode node vbd through Rf (2M of res_high_po) against the 10 pF, a pole near 8 kHz, under the replica's 27 kHz, so the replica cancels what is left. An NMOS switch gated by the bias's start signal shorts Rf while the bias starts, so the lower pole does not slow the start-up. The bias group then came to 32 uV at typical and 42 uV at fast_hot (clean-clone sign-off run at d757032, schematic). Degenerating the mirror's PMOS sources with 100k was tried first and gave 120 uV at fast_hot; with Rf it added nothing and was left out.
