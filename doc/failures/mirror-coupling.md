# Second inverter coupled through a current mirror

## What failed
The first arrangement of the two inverters put a diode-connected PMOS in the first inverter's load and let the second inverter's PMOS mirror it, as the plan's first coupling allows. Twelve fixed-seed operating points at typical (design deck of detector and replica with their own bias, not kept, with Rs = 100k, mirror degeneration 40k, mirror devices pfet_01v8_lvt 20/6) gave 2.86 mV sigma at the second stage's output against 10.7 mV of signal at 40 mV, which alone is about 1.1 dB of threshold sigma.

## Cause
The mirror carries the whole idle current, and the signal at code 1 is only 4 to 10 % of it. A mirror error of a fraction of a percent is then a large part of the signal. Degenerating the mirror helps, but its resistor also carries the rectifier's large-signal current, so at 400 mV it pulls d1 down far enough to turn off the second inverter's NMOS.

## Fix
The inverters are coupled in voltage. The first inverter's load is RL1 in series with an NMOS diode that only shifts the level, and d1 drives the gates of the second inverter directly, so a device offset is compared with the 10 to 13 mV that d1 moves at 40 mV. The bias copies the load, the diode and the second inverter's NMOS with its Rs2 in one branch, so d1 idles where that NMOS carries its design current at every corner.
