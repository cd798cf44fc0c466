# signoff run signoff/quosam.toml, as make check ran it from .ci/run on a clean clone with an empty HOME, at commit d4e79c6; the verdict was SIGNOFF OPEN

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Range H code-1 threshold, distance from 40.0 mV peak, extracted core | at most 2.5 | 1.5281 | dB | slow_cold | 0.0062986 | 1.5281 | met on the schematic |
| Range L code-1 threshold, distance from 79.8 mV peak, extracted core | at most 2.5 | 1.382 | dB | slow_cold | 0.011791 | 1.382 | met on the schematic |
| Range H, worst of the seven thresholds, distance from 40.0 mV peak and every 2 dB above | at most 1 | 0.020438 | dB | typical | 0.020438 | 0.020438 | met on the schematic |
| Range L, worst of the seven thresholds, distance from 79.8 mV peak and every 2 dB above | at most 1 | 0.02641 | dB | typical | 0.02641 | 0.02641 | met on the schematic |
| Sigma of the range H code-1 threshold, offsets of detector, replica, ladder, preamplifier and comparator referred through the measured conversion gain | at most 1 | 1.0398 | dB | typical temp=85, sigma of 30 samples | 1.0267 | 1.0398 | missed on the schematic |
| Input-referred noise at the range H code-1 threshold, 1 kHz to 5 MHz, estimated from .noise of the chain and the comparator input pair | at most 0.4 | 0.91412 | mV rms | fast_hot | 0.51977 | 0.91412 | missed on the schematic |
| Input-referred noise, stretch goal | at most 0.25 | 0.91412 | mV rms | fast_hot | 0.51977 | 0.91412 | missed on the schematic (stretch) |
| Code settling after a 200 MHz step from code 0 to code 4 and back, whole circuit with its logic | at most 1 | 0.695 | us | slow_cold | 0.595 | 0.695 | met on the schematic |
| Input capacitance at the tap at 1 GHz, extracted | at most 250 | 240.77 | fF | slow_cold | 232.21 | 240.77 | met on the schematic |
| Supply current clocked at 10 MHz, worst of no input and a 400 mV peak input | at most 100 | 82.864 | uA | typical | 82.864 | 82.864 | met on the schematic |
| Each threshold's spread from 200 MHz to 1.25 GHz | at most 0.5 | 0.047922 | dB | typical | 0.047922 | 0.047922 | met on the schematic (stretch) |
| Wrong codes with a sine at the middle of every code of both ranges and at 400 mV peak | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| Non-monotonic or missing codes up to 400 mV peak with a sine and with PRBS7, and wrong loss-of-signal flags, over both ranges | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| Worst distance between model and transistors on both code-1 thresholds | at most 0.5 |  | dB |  |  |  | not measured |
| Failures of the self-checking bench around the model | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing, antenna and placement violations of the routed logic | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Derate applied to both slack figures | at least 5 |  | % |  |  |  | not measured |
| Comparator decisions that contradict the nominal thresholds, at 1 dB either side of each threshold at typical and 2.5 dB either side of code 1 at every corner | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| Range L code-7 threshold with a 200 MHz sine, kept 0.44 dB under 400 mV so that code 7 cannot go missing at a corner | at most 380 | 341.52 | mV | fast_hot | 290.38 | 341.52 | met on the schematic |
