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

## Attempts 4 to 6, from the measured split
A split of the extracted core showed that half of the detector's offset comes after the rectifier, so the statement above that the rectifier sets the detector's share is wrong. The detector's own split before and after this round is in `runs/design/detector_offsets_baseline.txt` and `runs/design/detector_offsets_typical.txt` (`signoff sim benches/records.toml detector_offsets --corner typical --samples 30`, then `scripts/offset_split.py`, schematic). Every figure below is from the schematic with the offsets bench that finds each sample's threshold inside a bracket of its own conversion runs, `signoff sim signoff/quosam.toml offsets --corner typical --samples 30 --at temp=27,85 -j 2`. Adding instances shifts the random draw of every later device, so each attempt's 30 samples are another draw of the same seeds.

| Attempt | Design | Sigma, 27 and 85 C | Detector and replica | Preamplifier | Ladder | Comparator |
|---|---|---|---|---|---|---|
| 4 | comparator 1 in its own cell, four 128 um2 inputs in weak inversion; comparators 2 to 7 at a third of the current | 0.971, 0.973 dB | 0.79 dB | 0.30 dB | 0.23 dB | 0.18 dB |
| 5 | detector: C2 at 45 um, second stage at 2.5 times the current and area on the detector side, followers at 600 um2, the replica's first stage a scaled copy at twice the width and current, old comparators | 0.637, 0.655 dB | 0.53 dB | 0.31 dB | 0.22 dB | 0.28 dB |
| 6 | attempts 4 and 5 together, with the vb filter and the ladder as built | 0.664, 0.672 dB | 0.55 dB | 0.24 dB | 0.22 dB | 0.18 dB |

Attempt 4 acted on the shares of attempt 3, where the comparator gave 0.30 dB against its 0.2 dB budget. Attempts 5 and 6 acted on the detector's own split before this round (`runs/design/detector_offsets_baseline.txt`): of its 1.62 mV at det_out the rectifier pair made 42 % of the variance, the rest of the first stage 15 %, the second stage 21 % and the follower and R-Cd 16 %.

Attempt 4 was run by the comparator's design at 27 and 85 C one at a time (`--at temp=27`, then `--at temp=85`). Attempt 5 with the second stage at twice the current on both sides gave 0.615 and 0.625 dB, but the detector, replica and bias then drew 40 uA against the 38 uA that the supply budget gives them, so the replica side went back to the old sizes.

The clean-clone sign-off run at d757032, attempt 6's design with the ladder refitted and comparators 2 to 7 in strong inversion, gave 0.61 dB at 27 C and 0.62 dB at 85 C (`runs/signoff/table.md`, schematic).

The detector's offset at det_out fell from 1.62 to 1.08 mV over 30 samples, and its signal at code 1 rose from 9.1 to 9.8 mV, so the chain offset over the chain output at code 1 went from 0.18 to 0.11, under the 0.12 that the plan asks for. The row is met on the schematic with 0.62 dB at 85 C, inside the 0.8 dB target. The rectifier pair now makes 60 % of the detector's variance, and the rest of the first stage 32 %.
