# Code-1 sigma row, attempts

The row is the sigma of the range H code-1 threshold over 30 fixed-seed samples at 27 and 85 C, at most 1 dB, from the offsets bench. Every figure here is from the schematic at typical and 27 C.

| Attempt | Design | Command | Sigma | Detector and replica | Preamplifier | Ladder | Comparator |
|---|---|---|---|---|---|---|---|
| 1 | lower-impedance detector, RL2 and Rs2 at W = 0.69 um (235 and 225 um2) | `signoff sim signoff/quosam.toml offsets --corner typical --samples 30 --at temp=27` | 1.30 dB | 1.05 dB | 0.30 dB | 0.23 dB | 0.48 dB |
| 2 | RL2 and Rs2 at W = 1.41 um (990 and 950 um2), follower sink resistors widened | same | 1.03 dB | 0.79 dB | 0.30 dB | 0.23 dB | 0.48 dB |

The shares are each block's own sigma, printed by the same bench. The detector's share is set mostly by the rectifier, whose idle-current mismatch is compared with a rectified fraction of a few percent. The comparator's is its 2.06 mV offset sigma against 20 mV of chain output at code 1. 85 C was not run in these attempts; the whole sign-off run of attempt 2's design (`runs/signoff/table.md`) gave 1.03 dB at 27 C and 1.04 dB at 85 C.
