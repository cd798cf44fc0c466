# Start-up with a signal read code 2 at the end of its hold

## What failed
The startup_signal bench ramps the supply with a range H code-3 level present and expects code 3 at the end of a 7 us hold. At slow_cold it read code 2 there (`signoff sim signoff/quosam.toml startup_signal --corner slow_cold`, schematic, with the cell netlist of the logic).

## Cause
The bias's start signal keeps the filters of vb and of the replica bypassed until both start-ups have let go and a delay has passed, 19 us after the ramp at slow_cold. At 7 us the chain had not settled, and the ladder's common mode was still moving.

## Fix
Both start-up benches hold past the start signal's fall at every corner, 25 us since the drawn bias releases at 21.3 us at slow_cold, and fail unless the signal falls at least 1 us before the hold ends (`start-signal-finger-width.md`). Over that hold the cell netlist would take about three times as long as the RTL, so the two ramps run the logic through d_cosim, and the settle and supply benches keep the cell netlist. With it the row reads 0 at every corner.
