| Temperature (C) | Idle current (uA) | Branch current (uA) | Code 1, taps held | Code 7 L, taps held | Code 1, branch | Code 7 L, branch |
|---|---|---|---|---|---|---|
| -40 | 1.921 | 1.223 | 36.11 mV (-0.89 dB) | 306.5 mV (-0.31 dB) | 36.91 mV (-0.70 dB) | 316.7 mV (-0.03 dB) |
| 27 | 2.085 | 1.127 | 40.13 mV (+0.03 dB) | 324.2 mV (+0.18 dB) | 40.13 mV (+0.03 dB) | 324.2 mV (+0.18 dB) |
| 85 | 2.191 | 1.044 | 43.98 mV (+0.82 dB) | 342.2 mV (+0.64 dB) | 43.25 mV (+0.68 dB) | 334.6 mV (+0.45 dB) |
