# Supply bench at its time-out on a slower machine

## What failed
The landing CI run of 06b04cd ended with exit 2 after 3463 s. The part of its log that we have shows the block configurations' verdicts only, so the failed check is not named there. A clean-clone run of the same circuits and benches here (35adb48) passed, but its supply bench took 19.9 of its 20 minutes, and startup 19.2, whole 18.0 and startup_signal 16.8 of 25. Both runs took 58 minutes, against 21 minutes at 2b59d69.

## Cause
Each core ran slower than in earlier runs: the supply bench alone on the idle machine took 15.1 minutes at typical, against 6.7 minutes among eight runs at 2b59d69, and eight runs at once slow each other down by about two times more (the startup_signal ramp took 40 s a simulated microsecond among them, 18 s alone). The supply bench spent most of it in the 2 us run at 1 GHz with reltol 1e-4 and a 50 ps step through the cell logic. The ramp with no input in the startup bench ran its 24.5 us at the 250 ps step that only a carrier needs. The offsets and model benches ran the comparator's decision-time run, whose figure neither reads, at every sample and corner.

## Fix
- Supply bench: the current is no rectified average, so reltol 1e-3 with KLU and a 100 ps step over 1.5 us serve. The row reads 93.9 uA against 94.05 uA, and the bench takes 4.0 minutes alone against 15.1.
- Startup bench: the ramp with no input runs with a 1 ns step. It reads the same codes and flags as with 250 ps at every corner (clean-clone runs at 35adb48 and f76623b), and the bench takes 7.1 minutes alone at typical against about 15.
- Offsets and model benches: the comparator ramp leaves out the decision-time run, which neither reads, half of that deck's time. Both sigmas and the model's printout read the same to the last digit.
- The flatness curves and the model's two laws run two at a time, and the thresholds bench's three runs at once. They print the same figures at typical.

No limit and no circuit changed. The startup_signal bench, one 23 us ramp with a 200 MHz carrier, is not shortened, because its hold follows from the bias start signal's delay.

## A split that failed
The whole bench's codes were also split into two runs two at a time, range H up and range L down. The range L run then began with its code-7 level rising from zero input after reset, and at slow_cold one of its last two reads was code 6 (row function, clean-clone run at 9beb7e3). In the original order that level follows 400 mV. Under a full sign-off load the split gained little (16.6 against 18.0 minutes), and so did a PRBS7 staircase in two halves (6.5 against 6.0). Both were undone.
