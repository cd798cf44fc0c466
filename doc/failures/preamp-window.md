# Preamplifier window at slow_cold

## What failed
- With the input pair at W/L 25 and 40k under each four-unit tail, the tails left saturation at slow_cold (sources at 0.20 V) and the gain at 40 mV rose to 3.35 there against 2.7 at typical (design runs of bias, detector and preamplifier, not kept).
- With a gain near 2.8, the detector-side input device left saturation before pair 9. The output stopped near 0.85 V at typical, and pair 9 sat at 94 to 97 % of it.

## Cause
The detector output idles at 0.67 V at slow_cold, one follower drop below d2, and rises with the signal. The input device that takes the current has its gate rising while its drain falls, so the output swing plus the input swing must stay under vdd less the input common mode plus a threshold, about 1.4 V at slow_cold.

## Fix
- The input devices are W/L 100 and the followers W/L 40, which lowers both drops by about 40 mV, and the ntail unit and the tails carry half the degeneration (80k for the unit, 20k under each tail).
- The gain is 2.3 (Rdeg 116k against RL 150k), so pair 9 needs 0.66 V at typical and the input stays saturated past it at every corner.
