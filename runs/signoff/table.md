# signoff run signoff/quosam.toml, as make check ran it from .ci/run on a clean clone with an empty HOME, at commit 73b63e4; the verdict was SIGNOFF FAIL (function at slow_cold, and a stale pending row)

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Range H code-1 threshold, distance from 40.0 mV peak, extracted core | at most 2.5 | 1.3782 | dB | fast_hot | 0.32488 | 1.3782 | met on the schematic |
| Range L code-1 threshold, distance from 79.8 mV peak, extracted core | at most 2.5 | 1.3295 | dB | fast_hot | 0.33113 | 1.3295 | met on the schematic |
| Range H, worst of the seven thresholds, distance from 40.0 mV peak and every 2 dB above | at most 1 | 0.35525 | dB | typical | 0.35525 | 0.35525 | met on the schematic |
| Range L, worst of the seven thresholds, distance from 79.8 mV peak and every 2 dB above | at most 1 | 1 | dB | typical | 1 | 1 | met on the schematic |
| Sigma of the range H code-1 threshold, offsets of detector, replica, ladder, preamplifier and comparator referred through the measured conversion gain | at most 1 | 1.2039 | dB | typical temp=85, sigma of 30 samples | 1.1927 | 1.2039 | missed on the schematic |
| Input-referred noise at the range H code-1 threshold, 1 kHz to 5 MHz, estimated from .noise of the chain and the comparator input pair | at most 0.4 | 0.78302 | mV rms | fast_hot | 0.42335 | 0.78302 | missed on the schematic |
| Input-referred noise, stretch goal | at most 0.25 | 0.78302 | mV rms | fast_hot | 0.42335 | 0.78302 | missed on the schematic (stretch) |
| Code settling after a 200 MHz step from code 0 to code 4 and back, whole circuit with its logic | at most 1 | 0.895 | us | slow_cold | 0.795 | 0.895 | met on the schematic |
| Input capacitance at the tap at 1 GHz, extracted | at most 250 | 242.63 | fF | slow_cold | 232.8 | 242.63 | met |
| Supply current clocked at 10 MHz, worst of no input and a 400 mV peak input | at most 100 | 85.533 | uA | typical | 85.533 | 85.533 | met on the schematic |
| Each threshold's spread from 200 MHz to 1.25 GHz | at most 0.5 | 0.05861 | dB | typical | 0.05861 | 0.05861 | met on the schematic (stretch) |
| Wrong codes with a sine at the middle of every code of both ranges and at 400 mV peak | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| Non-monotonic or missing codes up to 400 mV peak with a sine and with PRBS7, and wrong loss-of-signal flags, over both ranges | at most 0 | 5 |  | slow_cold | 0 | 5 | missed on the schematic |
| Worst distance between model and transistors on both code-1 thresholds | at most 0.5 |  | dB |  |  |  | not measured |
| Failures of the self-checking bench around the model | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing, antenna and placement violations of the routed logic | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Derate applied to both slack figures | at least 5 |  | % |  |  |  | not measured |
| Comparator decisions that contradict the nominal thresholds, at 1 dB either side of each threshold at typical and 2.5 dB either side of code 1 at every corner | at most 0 | 3 |  | typical | 0 | 3 | missed on the schematic |
| Range L code-7 threshold with a 200 MHz sine, kept 0.44 dB under 400 mV so that code 7 cannot go missing at a corner | at most 380 | 355.75 | mV | fast_hot | 301.86 | 355.75 | met on the schematic |
