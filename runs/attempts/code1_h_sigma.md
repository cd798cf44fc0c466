# Code-1 sigma row, attempts

The row is the sigma of the range H code-1 threshold over 30 fixed-seed samples at 27 and 85 C, at most 1 dB, from the offsets bench. Every figure here is from the schematic at typical and 27 C.

| Attempt | Design | Command | Sigma | Detector and replica | Preamplifier | Ladder | Comparator |
|---|---|---|---|---|---|---|---|
| 1 | lower-impedance detector, RL2 and Rs2 at W = 0.69 um (235 and 225 um2) | `signoff sim signoff/quosam.toml offsets --corner typical --samples 30 --at temp=27` | 1.30 dB | 1.05 dB | 0.30 dB | 0.23 dB | 0.48 dB |
| 2 | RL2 and Rs2 at W = 1.41 um (990 and 950 um2), follower sink resistors widened | same | 1.03 dB | 0.79 dB | 0.30 dB | 0.23 dB | 0.48 dB |
| 3 | comparator input devices at W = 2.4 um, L = 20 um (48 um2 from 24) | `signoff sim signoff/quosam.toml offsets --corner typical --samples 30 --at temp=27,85` | 0.987 dB (27 C), 0.984 dB (85 C) | 0.79 dB | 0.30 dB | 0.23 dB | 0.30 dB |

The shares are each block's own sigma, printed by the same bench. The detector's share is set mostly by the rectifier, whose idle-current mismatch is compared with a rectified fraction of a few percent. The comparator's is its 2.06 mV offset sigma against 20 mV of chain output at code 1. 85 C was not run in attempts 1 and 2; the whole sign-off run of attempt 2's design (`runs/signoff/table.md`) gave 1.03 dB at 27 C and 1.04 dB at 85 C.

Attempt 3 meets the row on the schematic, with little margin. Two trials beside it changed nothing in the total and were not kept. Pair 0's centre resistor at four times its area left the ladder's share at 0.23 dB, since that share comes from the tail branch's PMOS mirror and not from the string. That mirror at W = 32 um and L = 8 um brought the ladder's share to 0.07 dB, but the detector's and preamplifier's shares rose with it and the total stayed at 0.99 dB, because the same ntail line sets the followers' sinks and the preamplifier's tails. The detector and replica (0.79 dB) remain the largest share. The comparator's larger inputs load the preamplifier, and the settle row moved from 0.60 to 0.80 us at typical and from 0.70 to 0.90 us at slow_cold (`signoff sim signoff/quosam.toml settle --corner typical` and `--corner slow_cold`).

## With the blocks drawn
The same bench on the extracted detector, bias and preamplifier (the reduced netlists of the whole-circuit configuration, Cc at 28 um), `signoff sim signoff/quosam.toml offsets --corner typical --samples 30 --at temp=27,85`, gave 1.19 dB at 27 C and 1.20 dB at 85 C. The shares were 0.73 dB for the detector and replica, 0.33 dB for the preamplifier, 0.22 dB for the ladder and 0.29 dB for the comparator. Their root sum of squares is 0.88 dB, so the shares of these 30 samples are correlated. The drawn devices are split into finger groups, and each group draws its own mismatch, so the samples are not those of the schematic, and 30 samples estimate a sigma to about 13 %. The row is open after three attempts, with 0.99 dB on the schematic and 1.19 dB extracted. The detector's share is set by the rectifier's area, which the input-capacitance row bounds.
