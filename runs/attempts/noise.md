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
