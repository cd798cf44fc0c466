# signoff run signoff/quosam.toml, as make check ran it from .ci/run on a clean clone in a new folder with ../shared beside it and an empty HOME, at commit 05ab22c; the verdict was SIGNOFF PASS with the detector, bias and preamplifier simulated from their extracted layouts (reduced netlists) and the ladder and comparators as schematics with estimated wire loads; signoff marks a row 'on the schematic' where a bench holds any schematic cell; the three block configurations ended SIGNOFF PASS, and signoff/pending was empty

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Range H code-1 threshold, distance from 40.0 mV peak, extracted core | at most 2.5 | 1.5647 | dB | slow_cold | 0.079162 | 1.5647 | met on the schematic |
| Range L code-1 threshold, distance from 79.8 mV peak, extracted core | at most 2.5 | 1.4056 | dB | slow_cold | 0.089482 | 1.4056 | met on the schematic |
| Range H, worst of the seven thresholds, distance from 40.0 mV peak and every 2 dB above | at most 1 | 0.12496 | dB | typical | 0.12496 | 0.12496 | met on the schematic |
| Range L, worst of the seven thresholds, distance from 79.8 mV peak and every 2 dB above | at most 1 | 0.15215 | dB | typical | 0.15215 | 0.15215 | met on the schematic |
| Sigma of the range H code-1 threshold, offsets of detector, replica, ladder, preamplifier and comparator referred through the measured conversion gain | at most 1 | 0.7218 | dB | typical temp=85, sigma of 30 samples | 0.71605 | 0.7218 | met on the schematic |
| Input-referred noise at the range H code-1 threshold, 1 kHz to 5 MHz, estimated from .noise of the chain and the comparator input pair | at most 0.4 | 0.37102 | mV rms | fast_hot | 0.20312 | 0.37102 | met on the schematic |
| Input-referred noise, stretch goal | at most 0.25 | 0.37102 | mV rms | fast_hot | 0.20312 | 0.37102 | missed on the schematic (stretch) |
| Code settling after a 200 MHz step from code 0 to code 4 and back, whole circuit with its logic | at most 1 | 0.895 | us | slow_cold | 0.695 | 0.895 | met on the schematic |
| Input capacitance at the tap at 1 GHz, extracted | at most 250 | 240.59 | fF | slow_cold | 232.3 | 240.59 | met |
| Supply current clocked at 10 MHz, worst of no input and a 400 mV peak input | at most 100 | 94.105 | uA | typical | 94.105 | 94.105 | met on the schematic |
| Each threshold's spread from 200 MHz to 1.25 GHz | at most 0.5 | 0.051657 | dB | typical | 0.051657 | 0.051657 | met on the schematic (stretch) |
| Wrong codes with a sine at the middle of every code of both ranges and at 400 mV peak | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| Non-monotonic or missing codes up to 400 mV peak with a sine and with PRBS7, and wrong loss-of-signal flags, over both ranges | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| Worst distance between model and transistors on both code-1 thresholds | at most 0.5 | 0.26135 | dB | slow_cold | 0.21906 | 0.26135 | met on the schematic |
| Failures of the self-checking bench around the model | at most 0 | 0 |  | typical | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| Routing, antenna and placement violations of the routed logic | at most 0 | 0 |  | typical | 0 | 0 | met |
| Worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 39.86 | ns | typical | 39.86 | 39.86 | met |
| Worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.2255 | ns | typical | 0.2255 | 0.2255 | met |
| Derate applied to both slack figures | at least 5 | 5 | % | typical | 5 | 5 | met |
| Comparator decisions that contradict the nominal thresholds, at 1 dB either side of each threshold at typical and 2.5 dB either side of code 1 at every corner | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| Range L code-7 threshold with a 200 MHz sine, kept 0.44 dB under 400 mV so that code 7 cannot go missing at a corner | at most 380 | 344.62 | mV | fast_hot | 292.61 | 344.62 | met on the schematic |
| Non-monotonic or missing codes up to 400 mV peak with 1.25 Gb/s PRBS7 over both ranges, from the chain's crossings of the ten tap pairs | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| Reads with a code other than 0 or the flag released in the last microsecond of a 25 us hold after a supply ramp from zero with no input, past the release of the bias start signal, whole circuit with the RTL through d_cosim | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| Reads with a code other than 0 or the flag released in the 2 us after a +50 mV supply step with a 1 ns edge and no input | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| Wrong loss-of-signal flags after a supply ramp from zero with a range H code-3 level present, or a code other than 3 at the end of a 25 us hold, past the release of the bias start signal, whole circuit with the RTL through d_cosim | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| Model's range H code-1 threshold with a sine, within 2.5 dB of 40.0 mV peak | at least 30, at most 53.3 | 33.397 | mV | slow_cold | 33.397 | 44.872 | met on the schematic |
| Model's range L code-1 threshold with a sine, within 2.5 dB of 79.8 mV peak | at least 59.9, at most 106.4 | 69.734 | mV | slow_cold | 69.734 | 92.189 | met on the schematic |
| Falling, skipped or unreached codes in the model's sweeps of both ranges, sine and PRBS7, 0.5 dB steps from 30 to 400 mV | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
