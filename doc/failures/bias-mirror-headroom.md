# Rectifier bias mirror out of saturation at slow_cold

## What failed
At slow_cold d1 idled 44 mV above the level it was designed for, and the rectifiers carried 0.60 uA against 0.70 uA in the level branch (design operating points, not kept).

## Cause
The copy of the level current reached the rectifier's bias diode through a regular-Vt PMOS mirror. Its diode needed about 1.15 V at slow_cold, which left the NMOS copy under it with almost no drain-source voltage, so the copy ran short.

## Fix
The mirror is low-Vt (pfet_01v8_lvt), which leaves the NMOS copy about 0.4 V at slow_cold. d1 then idles where the level branch puts it at all three corners.
