# Noise row, attempts

The row is the input-referred noise at the range H code-1 threshold, 1 kHz to 5 MHz, at most 0.4 mV rms, estimated by the noise bench from .noise of the chain and the comparator. Every figure here is from the schematic at typical.

| Attempt | Design | Command | Chain at its output | Comparator at its input | Slope at 40 mV | Input-referred |
|---|---|---|---|---|---|---|
| 1 | two-inverter detector at 1 uA a stage, RL2 650k, Rs2 620k | `signoff sim signoff/quosam.toml noise --corner typical` | 866 uV | 495 uV, whole continuous path | 1.051 | 0.949 mV |
| 2 | first stage at 2 uA and second at 2.8 uA a side (RL1 200k, Rs 100k, RL2 162k, Rs2 155k), followers at 3.5 uA, replica output filtered to 0.5 MHz | same | 507 uV | 445 uV, the four input devices | 0.966 | 0.699 mV |
| 3 | comparator input devices at W = 2.4 um, L = 20 um (48 um2 from 24), which also narrows the preamplifier's output bandwidth | same | 427 uV | 348 uV, the four input devices | 0.967 | 0.569 mV |

The whole sign-off run of attempt 2's design (`runs/signoff/table.md`) gave 0.70, 0.52 and 0.91 mV rms at typical, slow_cold and fast_hot.

In attempt 2 the comparator's figure counts only its signal and reference input pairs, as the specification's row names them. Its whole continuous path gives 489 uV.

## What limits it
- The chain's white noise is about 460 nV per root Hz at the preamplifier output up to a 1.3 MHz corner. The largest parts are the second inverter's NMOS and its two resistors, the rectifier's source resistor and the followers.
- The signal at code 1 is about 9 mV at the detector output and 20 mV at the comparators, because the law spans 31 times from 40 to 318 mV and the preamplifier's input window at slow_cold caps its swing.
- The comparator's input devices run at 0.66 uA each in strong inversion, 24 um2 each, so each gives about 220 uV over the band.

Lowering the noise further needs more current in the detector and the comparator inputs, or a larger code-1 signal, and the chain's bandwidth cannot fall much below 1 MHz without breaking the settle row.

## After three attempts
Attempt 3 is the last change that the other rows allow. Its larger comparator inputs cut their own noise and, as a load, the chain's bandwidth, but they cost 0.2 us of the settle row's 1 us. Meeting 0.4 mV needs the chain's noise at its output halved, which in white noise means about four times the detector's and followers' current (some 30 uA more against the 17 uA left under the supply row) or a code-1 signal twice as large, which the preamplifier's input window at slow_cold does not allow. The row stays open with 0.57 mV at typical as its best figure.

## Attempts 4 to 6, from the measured split
The noise bench now prints each group's input-referred share. The comparator's input devices made 42 % of the noise power and the replica side 60 to 80 % of the detector side's, so this round moved current into comparator 1 and filtered the replica. Every figure below is from the schematic, `signoff sim signoff/quosam.toml noise --corner CORNER`, in uV rms at the input, 1 kHz to 5 MHz.

| Attempt | Design | typical | fast_hot | Split at fast_hot |
|---|---|---|---|---|
| baseline | the circuit before this round | 611 | 811 | comparator 1 inputs 503, detector side 479, replica side 327, preamplifier 239, bias 109 |
| 4 | comparator 1 in its own cell at about 12 uA with weak-inversion inputs, comparators 2 to 7 at a third of the current; C2 at 45 um; second stage at twice the current; replica filter at 1M and 6 pF, partly returned to vdd and bypassed while the bias starts; vb filter at 10 pF; preamplifier at 1.25 times its current | 407 | 538 | detector side 438, preamplifier 221, bias 168, comparator 1 inputs 112, replica side 93 |
| 5 | second stage at 2.5 times on the detector side only, followers at 600 um2; preamplifier back at its own current and its output filter at 1.8 pF, which narrows the chain's noise band to what the settle row allows at slow_cold | - | 418 | detector side 313, preamplifier 173, bias 157, comparator 1 inputs 112, replica side 95 |
| 6 | vb filtered through 2M to 8 kHz, under the replica filter's corner, so the replica cancels what is left of vb's noise, and bypassed while the bias starts; comparators 2 to 7 in strong inversion; ladder refitted | 298 | 383 | detector side 307 (second stage 158, Rs 138, Rg 119, follower 113, M1 107, RL1 103), preamplifier 170, comparator 1 inputs 112, replica side 96, bias 42 |

Each attempt acted on the split of the row above it. Attempt 4 acted on the baseline's: comparator 1's inputs at 503 uV (38 % of the power) and the replica side at 327 uV. Attempt 5 acted on attempt 4's: the detector side at 438 uV and the preamplifier at 221 uV, with the bias risen to 168 uV. Attempt 6 acted on attempt 5's: the bias at 157 uV, of which the vb branch's PMOS mirror, Rs copy and diode made most (per-device .noise of the chain deck at fast_hot: mirror devices 26 and 26 uV, Rs copy 55 uV and diode 30 uV at the output once the mirror was degenerated, against 84 and 82 uV from the mirror before).

At slow_cold attempt 6 gives 237 uV. Attempt 6's figures are those of the clean-clone sign-off run at d757032 (`runs/signoff/table.md`). Attempt 4's figures come from a trial merge of the detector and comparator designs of that moment. In attempt 4 the slow replica stopped cancelling the noise of vb, which the detector's rectifier takes at its gate, and the bias group rose from 109 to 168 uV. In attempt 5 the preamplifier at 1.25 times its current gave only 169 against 185 uV for 4.7 uA, because its smaller loads also widened the chain's noise band, so the current went back.

The row is met on the schematic at every corner after attempt 6, with 0.383 mV at fast_hot against 0.4. The plan's 0.35 mV target for extraction margin is not reached. The split bounds it: at fast_hot the detector side gives 307 uV, the preamplifier 170 uV and comparator 1 112 uV. Halving the preamplifier's power needs twice its current (about 19 uA more), and halving the second stage's another 8 uA, which together would bring fast_hot near 0.35 mV at about 122 uA in all, beyond the supply row.
