# signoff run signoff/quosam.toml, as make check ran it from .ci/run on a clean clone with an empty HOME, at commit 0819c19; the verdict was SIGNOFF OPEN (code1_h_sigma and noise, both on the pending list); a second clean-clone run at fd7e4e3 gave the same values.csv

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Range H code-1 threshold, distance from 40.0 mV peak, extracted core | at most 2.5 | 1.3596 | dB | fast_hot | 0.28876 | 1.3596 | met on the schematic |
| Range L code-1 threshold, distance from 79.8 mV peak, extracted core | at most 2.5 | 1.3094 | dB | fast_hot | 0.29235 | 1.3094 | met on the schematic |
| Range H, worst of the seven thresholds, distance from 40.0 mV peak and every 2 dB above | at most 1 | 0.3102 | dB | typical | 0.3102 | 0.3102 | met on the schematic |
| Range L, worst of the seven thresholds, distance from 79.8 mV peak and every 2 dB above | at most 1 | 0.35136 | dB | typical | 0.35136 | 0.35136 | met on the schematic |
| Sigma of the range H code-1 threshold, offsets of detector, replica, ladder, preamplifier and comparator referred through the measured conversion gain | at most 1 | 1.2272 | dB | typical temp=85, sigma of 30 samples | 1.2176 | 1.2272 | missed on the schematic |
| Input-referred noise at the range H code-1 threshold, 1 kHz to 5 MHz, estimated from .noise of the chain and the comparator input pair | at most 0.4 | 0.78302 | mV rms | fast_hot | 0.42335 | 0.78302 | missed on the schematic |
| Input-referred noise, stretch goal | at most 0.25 | 0.78302 | mV rms | fast_hot | 0.42335 | 0.78302 | missed on the schematic (stretch) |
| Code settling after a 200 MHz step from code 0 to code 4 and back, whole circuit with its logic | at most 1 | 0.995 | us | slow_cold | 0.695 | 0.995 | met on the schematic |
| Input capacitance at the tap at 1 GHz, extracted | at most 250 | 242.63 | fF | slow_cold | 232.8 | 242.63 | met |
| Supply current clocked at 10 MHz, worst of no input and a 400 mV peak input | at most 100 | 92.54 | uA | typical | 92.54 | 92.54 | met on the schematic |
| Each threshold's spread from 200 MHz to 1.25 GHz | at most 0.5 | 0.056892 | dB | typical | 0.056892 | 0.056892 | met on the schematic (stretch) |
| Wrong codes with a sine at the middle of every code of both ranges and at 400 mV peak | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| Non-monotonic or missing codes up to 400 mV peak with a sine and with PRBS7, and wrong loss-of-signal flags, over both ranges | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| Worst distance between model and transistors on both code-1 thresholds | at most 0.5 | 0.23413 | dB | slow_cold | 0.19156 | 0.23413 | met on the schematic |
| Failures of the self-checking bench around the model | at most 0 | 0 |  | typical | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| Routing, antenna and placement violations of the routed logic | at most 0 | 0 |  | typical | 0 | 0 | met |
| Worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 39.86 | ns | typical | 39.86 | 39.86 | met |
| Worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.2255 | ns | typical | 0.2255 | 0.2255 | met |
| Derate applied to both slack figures | at least 5 | 5 | % | typical | 5 | 5 | met |
| Comparator decisions that contradict the nominal thresholds, at 1 dB either side of each threshold at typical and 2.5 dB either side of code 1 at every corner | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| Range L code-7 threshold with a 200 MHz sine, kept 0.44 dB under 400 mV so that code 7 cannot go missing at a corner | at most 380 | 354.56 | mV | fast_hot | 296.74 | 354.56 | met on the schematic |
| Model's range H code-1 threshold with a sine, within 2.5 dB of 40.0 mV peak | at least 30, at most 53.3 | 34.237 | mV | slow_cold | 34.237 | 46.806 | met on the schematic |
| Model's range L code-1 threshold with a sine, within 2.5 dB of 79.8 mV peak | at least 59.9, at most 106.4 | 94.921 | mV | fast_hot | 71.607 | 94.921 | met on the schematic |
| Falling, skipped or unreached codes in the model's sweeps of both ranges, sine and PRBS7, 0.5 dB steps from 30 to 400 mV | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
