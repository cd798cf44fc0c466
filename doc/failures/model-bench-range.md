# Model bench stops under the ladder fault

## What failed
With the planted ladder fault (centre resistors at their neighbours' length), the model bench exited with an error instead of a figure: pair 0 fell to about 5 mV, under the chain's output at the staircase's lowest level of 20 mV, so the transistor threshold could not be interpolated. A run that stops is no catch, so the fault's row was not judged (scratch run at typical).

## Cause
The staircase started at 20 mV, which brackets every code-1 threshold of the design at the corners but not one moved 6 dB down.

## Fix
The staircase now starts at 10 mV, and the law is still fitted from 20 mV up, where the detector's average is well above its settling error. With the fault the model's range H code-1 threshold reads 21.0 mV and model_code1_h fails as it should; without it the figures are unchanged within 0.05 mV.
