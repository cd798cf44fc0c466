# quosam_model

## Design

`rtl/quosam_model.sv` is a real-number model of QUOSAM from the tap amplitude (mV peak) to the code and the loss-of-signal flag. It takes a sine or a PRBS7 envelope, and it runs the logic's own RTL on the thermometer code that its comparators give.

The chain is static:

- detector output D(A) = D0 + k A^2 / (1 + A / A_k), square law below the knee A_k and nearly linear above it, where Rs carries the rectified current. D0 is the replica's zero. The sine and PRBS7 each have their own k and A_k.
- chain output C = L tanh(G D / L), with G the preamplifier's small-signal gain and L its steering limit.
- comparator j decides C + n > P_j + V_os on each rising clock edge, where P_j is ladder pair j in range H and pair j+3 in range L, V_os the comparator offset and n a Gaussian draw with the input-referred noise's rms.

The model has no settling. A level must be held for a clock or two before its code is read.

## Parameters

The model bench (`benches/model.py`, bench `model`) takes every parameter from block runs at the same corner, in the same run:

| Parameter | Run |
|---|---|
| D0, k and A_k, sine | chain staircase at 1 GHz, zero and 2 dB steps from 10 to 400 mV, detector output averaged, fitted from 20 mV up |
| k and A_k, PRBS7 | the same staircase at 1.25 Gb/s |
| G, L | DC sweep of the preamplifier with the detector idle and seven comparators on its outputs (`benches/preamp_transfer.sp`) |
| P_0 to P_9 | operating point of the bias, the replica level and both ladders |
| V_os | comparator ramp at the preamplifier's output common mode |
| noise | .noise of the chain and of the comparator's input pairs, 1 kHz to 5 MHz, added in quadrature |

The law is fitted on relative error. For a given knee the gain is linear, so only the knee is searched. The tanh limit is fitted on the whole DC sweep once G is taken from the points up to 20 mV.

## Bench

The model then runs in Icarus (`tb/quosam_model_sweep.sv`). It finds each code-1 threshold by bisection on the noise-free chain output, and sweeps both ranges with the sine and with PRBS7 in 0.5 dB steps from 30 to 400 mV, four clocks a step, with its noise. A sweep error is a code that falls, a code skipped on the way up, or code 7 not reached. The bench prints model_agreement as the worst distance between the model's and the transistors' code-1 thresholds of both ranges with a sine, the transistor thresholds being where the same staircase's chain output crosses pairs 0 and 3.

## Results

From the clean-clone sign-off run at commit 2499b32 (its table is `runs/signoff/table.md`), with the drawn blocks extracted (reduced netlists) and the ladder and comparators as schematics:

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| code 1, range H, model and transistors | 40.31 and 40.30 mV | 33.40 and 33.33 mV | 44.87 and 44.83 mV |
| code 1, range L, model and transistors | 83.02 and 80.61 mV | 69.73 and 67.67 mV | 92.19 and 89.89 mV |
| code 1, range H, PRBS7, model and transistors | 28.66 and 29.07 mV | 23.43 and 24.00 mV | 32.03 and 32.33 mV |
| model_agreement | 0.26 dB | 0.26 dB | 0.22 dB |
| sweep errors | 0 | 0 | 0 |

Range L sits 0.22 to 0.26 dB high in the model at every corner, because the law fitted over 20 to 400 mV leans to the top of the range, where range L's first pair is crossed.

The planted fault `tests/faults/ladder_centre_length.patch` gives the ladder's centre resistors their neighbours' length. In the same sign-off run it moved the model's range H code-1 threshold to 20.2, 16.9 and 21.8 mV (typical, slow_cold, fast_hot), which the own row model_code1_h catches. In a scratch run on the earlier core model_agreement stayed at 0.23 dB, because the transistors moved with it.
