# signoff run signoff/quosam.toml, as make check ran it from .ci/run on a clean clone in a new folder with ../shared beside it and an empty HOME, at commit d8328c4; the verdict was SIGNOFF PASS with every analog block simulated as a schematic with estimated wire loads, because the detector, bias and preamplifier wait for their layouts to be drawn again; the block configurations ended SIGNOFF OPEN on their layouts (signoff/pending); the runs at d757032, 53f62ec, 2b59d69, 35adb48 and f76623b gave the same values.csv except the supply row before f76623b (94.05 uA), whose bench settings changed

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Range H code-1 threshold, distance from 40.0 mV peak, extracted core | at most 2.5 | 1.6609 | dB | slow_cold | 0.014366 | 1.6609 | met on the schematic |
| Range L code-1 threshold, distance from 79.8 mV peak, extracted core | at most 2.5 | 1.5115 | dB | slow_cold | 0.024346 | 1.5115 | met on the schematic |
| Range H, worst of the seven thresholds, distance from 40.0 mV peak and every 2 dB above | at most 1 | 0.025626 | dB | typical | 0.025626 | 0.025626 | met on the schematic |
| Range L, worst of the seven thresholds, distance from 79.8 mV peak and every 2 dB above | at most 1 | 0.024346 | dB | typical | 0.024346 | 0.024346 | met on the schematic |
| Sigma of the range H code-1 threshold, offsets of detector, replica, ladder, preamplifier and comparator referred through the measured conversion gain | at most 1 | 0.61955 | dB | typical temp=85, sigma of 30 samples | 0.60554 | 0.61955 | met on the schematic |
| Input-referred noise at the range H code-1 threshold, 1 kHz to 5 MHz, estimated from .noise of the chain and the comparator input pair | at most 0.4 | 0.38282 | mV rms | fast_hot | 0.23742 | 0.38282 | met on the schematic |
| Input-referred noise, stretch goal | at most 0.25 | 0.38282 | mV rms | fast_hot | 0.23742 | 0.38282 | missed on the schematic (stretch) |
| Code settling after a 200 MHz step from code 0 to code 4 and back, whole circuit with its logic | at most 1 | 0.795 | us | slow_cold | 0.595 | 0.795 | met on the schematic |
| Input capacitance at the tap at 1 GHz, extracted | at most 250 | 213.11 | fF | slow_cold | 205.39 | 213.11 | met on the schematic |
| Supply current clocked at 10 MHz, worst of no input and a 400 mV peak input | at most 100 | 93.911 | uA | typical | 93.911 | 93.911 | met on the schematic |
| Each threshold's spread from 200 MHz to 1.25 GHz | at most 0.5 | 0.046731 | dB | typical | 0.046731 | 0.046731 | met on the schematic (stretch) |
| Wrong codes with a sine at the middle of every code of both ranges and at 400 mV peak | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| Non-monotonic or missing codes up to 400 mV peak with a sine and with PRBS7, and wrong loss-of-signal flags, over both ranges | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| Worst distance between model and transistors on both code-1 thresholds | at most 0.5 | 0.28038 | dB | slow_cold | 0.21727 | 0.28038 | met on the schematic |
| Failures of the self-checking bench around the model | at most 0 | 0 |  | typical | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| Routing, antenna and placement violations of the routed logic | at most 0 | 0 |  | typical | 0 | 0 | met |
| Worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 39.86 | ns | typical | 39.86 | 39.86 | met |
| Worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.2255 | ns | typical | 0.2255 | 0.2255 | met |
| Derate applied to both slack figures | at least 5 | 5 | % | typical | 5 | 5 | met |
| Comparator decisions that contradict the nominal thresholds, at 1 dB either side of each threshold at typical and 2.5 dB either side of code 1 at every corner | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| Range L code-7 threshold with a 200 MHz sine, kept 0.44 dB under 400 mV so that code 7 cannot go missing at a corner | at most 380 | 339.38 | mV | fast_hot | 286.15 | 339.38 | met on the schematic |
| Non-monotonic or missing codes up to 400 mV peak with 1.25 Gb/s PRBS7 over both ranges, from the chain's crossings of the ten tap pairs | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| Reads with a code other than 0 or the flag released in the last microsecond of a 22 us hold after a supply ramp from zero with no input, past the release of the bias start signal, whole circuit with the RTL through d_cosim | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| Reads with a code other than 0 or the flag released in the 2 us after a +50 mV supply step with a 1 ns edge and no input | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| Wrong loss-of-signal flags after a supply ramp from zero with a range H code-3 level present, or a code other than 3 at the end of a 22 us hold, past the release of the bias start signal, whole circuit with the RTL through d_cosim | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| Model's range H code-1 threshold with a sine, within 2.5 dB of 40.0 mV peak | at least 30, at most 53.3 | 33.07 | mV | slow_cold | 33.07 | 44.361 | met on the schematic |
| Model's range L code-1 threshold with a sine, within 2.5 dB of 79.8 mV peak | at least 59.9, at most 106.4 | 68.906 | mV | slow_cold | 68.906 | 90.922 | met on the schematic |
| Falling, skipped or unreached codes in the model's sweeps of both ranges, sine and PRBS7, 0.5 dB steps from 30 to 400 mV | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
