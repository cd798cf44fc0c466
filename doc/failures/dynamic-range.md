# Detector range against the preamplifier's swing

## What failed
With a plain resistor load, the rectifier's output from 40 mV to 318 mV spans a factor of 43 (0.134 uA to 5.77 uA of rectified current at typical, Rs = 20k). With code 1 at 30 mV or more at the comparators, pair 9 would need about 1.3 V of differential swing, which the preamplifier cannot give at 1.62 V.

## Cause
In weak inversion the square-law term is A^2/(4 n^2 UT^2) of the idle current, and the average-current feedback through Rs gives a law near (A - V0)/Rs above the knee, with V0 a few n UT. Their ratio cannot fall much below 30 from 40 mV to 318 mV, whatever Rs is.

## Fix
- An earlier fix put a diode-connected PMOS across the load resistor, which compressed the top. Its knee was a PMOS threshold, so the output at 400 mV spread over 5.4 dB across corners and range L lost its top codes (design review DR-10). It is gone.
- Rs is 200k, which brings the ratio to about 30 and makes code 1 nearly independent of the idle current. The law above the knee is set by Rs against RL1 and RL2, so the chain output at 318 mV moves only +0.5 and -0.6 dB at slow_cold and fast_hot.
- The second inverter is current-starved: its output cannot pass I4 RL2, a bias current times a resistor, which bounds the detector's swing at the top.
- The preamplifier's gain is 2.3, the most its input window allows (see the preamplifier window note), and pair 9 lies 29 times above pair 0.
