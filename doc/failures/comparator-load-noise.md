# Chain noise up with the comparators' load removed

## What failed
After the comparators were resized, comparator 1's input devices fell from 503 to 134 uV at fast_hot, but the whole noise figure only from 0.811 to 0.744 mV (`signoff sim signoff/quosam.toml noise --corner fast_hot`, schematic). The chain's output noise rose from 467 to 537 uV.

## Cause
Seven comparators with 48 um2 inputs in strong inversion put about 1.9 pF on each preamplifier output, most of that node's capacitance. The new inputs are smaller or in weak inversion, so the preamplifier's output pole moved up and more of the chain's white noise falls inside the 5 MHz band.

## Fix
None in the comparators. In a trial with 1 pF added to each preamplifier output in the chain noise deck, fast_hot gave 0.623 mV in all. The preamplifier output's capacitance trades the noise row against the settle row, which was 0.795 us at slow_cold without it.
