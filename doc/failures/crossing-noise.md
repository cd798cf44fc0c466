# Noise slope read before the chain settled

## What failed
`make crossings` on the extracted core gave 0.430 mV of input-referred noise at ff_hot_low_supply (ff, 1.62 V, 85 C, resistors and capacitors high), against the specification's 0.4 mV, and the row was listed as missed. The miss was the noise bench's, not the circuit's.

## Cause
The bench refers the chain's output noise to the input through the slope between 38 and 42 mV of a 1 GHz sine. It held the first level 1.3 us from zero input and the second 0.8 us. In a scratch run of the slope deck at that crossing, with the levels held 10 and 8 us (not kept), the chain's output overshot by about 1 mV after the step from zero and came back within about 2.5 us, and after the 4 mV step within about 2 us; a slow rise of about 0.02 mV/us followed, which moves the slope by under 1 % from 3 to 10 us. Both levels were read before the chain settled. The slope came out 0.703 mV/mV against 0.893 with the holds doubled, 21 % low, and the noise that much high. Nothing checked that the levels had settled.

## Fix
The levels are held 3 and 2 us, and the bench fails unless its slope agrees within 2 % with the same two levels held twice as long (`quosam.noise.settled_slope`, tested). With the check in and the old holds, the bench failed at the crossing. With the new holds the two slopes agree within 0.7 % at the three sign-off corners and the three crossings (`signoff sim signoff/quosam.toml noise --corner CORNER` and `signoff sim benches/crossings.toml noise`, extracted core):

| Corner | Slope, 3 and 2 us | Slope, 6 and 4 us | Noise |
|---|---|---|---|
| typical | 1.036 mV/mV | 1.041 mV/mV | 0.281 mV |
| slow_cold | 1.403 mV/mV | 1.399 mV/mV | 0.203 mV |
| fast_hot | 0.848 mV/mV | 0.853 mV/mV | 0.371 mV |
| ss_cold_rc_low | 1.376 mV/mV | 1.376 mV/mV | 0.231 mV |
| ff_hot_low_supply | 0.889 mV/mV | 0.889 mV/mV | 0.340 mV |
| tt_cold_high_supply | 1.255 mV/mV | 1.262 mV/mV | 0.210 mV |

The crossing meets the row with 0.340 mV. The circuit is unchanged.
