# Preamplifier current spent on a wider noise band

## What failed
The preamplifier was run at 1.25 times its current with its resistors scaled down, so that its voltage drops and gain stayed the same. At fast_hot its own group fell only from 239 to 232 uV input-referred, and the total rose from 0.811 to 0.825 mV, for 4.7 uA more (`signoff sim signoff/quosam.toml noise --corner fast_hot`, schematic).

## Cause
The 75k loads against the comparators' gates set the chain's last pole. The smaller loads moved it up, and more of the detector's noise passed, about 6 % more from its second stage.

## Fix
The preamplifier keeps its current. Its output filter capacitors went from 0.13 to 1.8 pF, which sets the noise band from the settle row's side: 1.8 pF gave 0.418 mV at fast_hot and 0.795 us of settle at slow_cold, 2.3 pF 0.406 mV and 0.895 us, over the 0.85 us target. The smaller comparators 2 to 7 had freed that settle margin.
