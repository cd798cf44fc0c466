# Bias too slow to start

## What failed
After a 1 us supply ramp from zero, the whole bench's supply-ramp segment read code 0 with the flag asserted where code 4 was due. In a design run of the front at typical, ntail reached 0.72 V only 9.4 us after the start of the ramp and vb 0.69 V at 11 us, and the preamplifier outputs sat at vdd until then.

## Cause
The ntail line drives about 20 pF of gates (two eight-unit tails of W/L 96/12, the follower sinks and the ladder sink), and vb drives the 2 pF filter and both 2 pF coupling capacitors through Rg. Each is charged only by its branch current, near 1 and 2 uA.

## Fix
Each node has a start-up device: a weak PMOS pull-up holds the gate of an NMOS from vdd high until a low-Vt device senses the node past its threshold, and the NMOS then stays off. ntail then reached 0.70 V at 4.8 us (typical) and 3.7 us (slow_cold), and vb 0.69 V at 3.2 and 3.7 us. The whole bench's supply-ramp segment holds for 7 us and reads code 4 at every corner.
