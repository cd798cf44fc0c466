# Replica filter bypass opened before the bias had settled

## What failed
In the first version the start signal fell about 0.5 us after both start-ups had released, 3 us into a 1 us supply ramp at typical. vb and ntail were then still 70 and 110 mV below their final values and crept up over the next 10 us. The detector followed them and the replica, behind its 6 us filter, did not, so the chain output reached 164 mV with no input.

## Cause
Each start-up device lets go at a threshold below the node's final value, and the rest is charged by the bias currents into 10 pF on vb and about 20 pF of tail gates on ntail.

## Fix
After both start-ups have released, run is charged by a 30 nA copy of the tail-branch current into 0.5 pF, so the bypass opens 13.3 us into the ramp at typical on the extracted core. rep_out is then 0.7 mV from its final value and the chain output stays under 0.7 mV after the release (`runs/design/replica_start_typical.txt`).
