# Upper comparators decide late after a level step

## What failed
In the clean-clone sign-off run with the drawn blocks (`runs/signoff/table.md`), the whole bench at slow_cold gave 5 function errors: going down range L, the codes at 163.9, 128.2, 100.4 and 78.8 mV read one code high, and changed only 1.0 to 1.1 us after each step. At typical the thresholds bench read 3 wrong decisions, comparators 5, 6 and 7 of range L at 1 dB above their thresholds. The chain's curve put all fourteen thresholds within 0.41 dB.

## Cause
The comparators were not slow. A trace of the failing slow_cold deck (scratch run, not kept) at 15.5 us, 1 us after the step to 128.2 mV, had the chain at 201.6 mV against pair 231.5 mV, and comparator 4 still said 1. The preamplifier's common mode was 935.8 mV and the ladder centre 921.3 mV. With pairs this large the lower input of each comparator pair is off, the comparator compares pre_p with refp alone, and the flip moves by twice the common-mode difference (block note on the comparator): 231.5 - 2 x 14.5 = 202.5 mV, where it flipped.

The difference had a static and a dynamic part.
- Static. The ladder sink was two ntail units on its own, at 0.6 V from drain to vss, while each preamplifier tail runs at the source of an input device. At slow_cold that source is 0.206 V and the tail keeps 0.114 V across its transistor, so the tails carry 1.1 % less than the ladder's copy ratio. At rest the centre sat +0.5, +8.4 and -2.3 mV off the common mode at typical, slow_cold and fast_hot (operating points of the drawn blocks, scratch deck).
- Dynamic. In the decisions deck at typical the ladder centre rose 3.8 mV once the staircase reached 225 mV and 7.8 mV at 356 mV, also with the clock stopped, so not from kickback. The fourteen comparator input devices move the taps as their shared sources follow the chain, and the string's common mode relaxes through its 166.8k top against about 11 pF on the taps, about 1.8 us. In the same run ntail rose 1 mV, which moves the preamplifier's common mode by about -4 mV in 0.15 us but the ladder's only in microseconds.

## Fix
- The ladder sink is now a copy of one preamplifier half: an input device (LVT, W 200, L 2) with its gate on the replica output, over the same tail transistor and resistor. The sink then sits at the tails' voltage at every corner.
- Its current is the preamplifier half's, four times the old sink, so the string is four equal strings of the same width in parallel. Tap levels stay, and the centre's resistance to vdd falls to 42k.
- The top resistor was trimmed at typical so that the centre sits 1.5 mV under the common mode, which centres the preamplifier's own drift of 2 mV over the signal range.

The centre now sits +1.5, +1.0 and +1.5 mV off the common mode at rest and -0.7, -5.3 and -0.2 mV at a 650 mV chain (DC operating points, scratch deck). The supply current rises from 85.5 to 92.5 uA at typical (`signoff sim signoff/quosam.toml supply --corner typical`). With the new ladder, `signoff sim signoff/quosam.toml whole --corner slow_cold` gives 0 function errors, and the thresholds bench with its old timing (decision 0.625 us after a step at 1 GHz) left one wrong decision: comparator 7 of range L at 356.5 mV, which flipped at the next clock edge, 0.725 us after the step. The decisions are now read 1.025 us after each step, past the specification's settling time, with a 200 MHz sine so that the bench keeps its minutes.

In the clean-clone sign-off run with the new ladder (`runs/signoff/table.md`) every decision and function row is met at every corner. Settle at slow_cold moved from 0.895 to 0.995 us, inside its 1 us by one read, and code1_h_sigma from 1.19 and 1.20 to 1.22 and 1.23 dB.
