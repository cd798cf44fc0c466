# Code 3 for code 4 after the supply ramp

## What failed
With comparators 2 to 7 in weak inversion (W = 2.4, L = 10), the whole bench's supply-ramp segment ended at code 3 instead of 4 at typical and slow_cold (`signoff sim signoff/quosam.toml whole --corner typical`, schematic). Every staircase level read its expected code.

## Cause
The ladder's taps settle slowly after the supply ramp. In a copy of the segment's deck with the chain and tap pair 3 probed (scratch run at typical), tap pair 3 read 63.8 mV against its settled 72.8 mV between 6.5 and 7.5 us, and its common mode sat 31 mV above the preamplifier's. A weak-inversion four-input stage moves its balance by about 1.5 mV per mV of common-mode difference at that level, so comparator 4 needed about 115 mV of chain output and saw 89.6 mV. The earlier strong-inversion inputs read code 4 in the same deck.

## Fix
Comparators 2 to 7 have W = 1.2, L = 20 inputs (24 um2) in strong inversion at the same current. Comparator 1 keeps its weak-inversion inputs for the noise row. At its own taps the code-4 level of this segment is more than four times pair 0, so it still reads 1. This mends typical (the whole bench reads 0 function errors there). At slow_cold the segment still ends at code 3, because the inputs at a third of the current run near weak inversion there and the reference pair sat 53 mV above the preamplifier's common mode at the end of the segment. That case stays open in the comparator note. The ladder's start-up common mode is not changed here.
