# Comparators fire early on the chain

## What failed
In the first thresholds run at typical, 24 decisions at 1 dB from the nominal thresholds were wrong, all of them a 1 below the threshold. With the preamplifier driven by a DC input (scratch deck, typical), comparator 2 (pair 1 at 59 mV) already said 1 at a chain output of 41 mV. Alone, with ideal sources on its inputs, the same comparator decided correctly.

## Cause
- The input devices run in weak inversion and share one tail. The balance point then goes as sinh(ds / 2 n UT) / sinh(dr / 2 n UT) = exp((cr - cs) / n UT), where cs and cr are the common modes of the signal and reference pairs. One millivolt of common-mode difference moves the gain ratio by about 3 %.
- Each precharge and evaluation pumps gate charge through the inputs. The shared preamplifier output (15k in series with 132k, seven comparators) and the ladder taps (50k to 480k, one comparator each) settle to different levels. Just before a decision the signal pair sat 17 mV above the reference pair, which alone accounts for a gain ratio of 1.6.
- The static difference between the ladder centre and the preamplifier common mode was 3 mV.

## Fix
- The comparator's input stages are continuous: a four-input transconductor in strong inversion over a resistor tail, then a resistor-loaded gain stage, then the StrongARM. The inputs no longer pump charge with the clock, and a common-mode difference moves the gain ratio by 0.28 % per mV at typical instead of 3 %. The block note on the comparator has the figures.
- At large levels the flip still tends to twice the common-mode difference, so the ladder centre must follow the preamplifier common mode at every corner. The ladder top resistor and sink resistor now have the width of the preamplifier's load and tail resistors, and the top resistor was trimmed at typical. The centre then sat 0.02, 0.38 and -0.42 mV from the common mode at typical, slow_cold and fast_hot (operating points of bias, preamplifier and ladder).
