# Whole-circuit benches too slow on Magic's netlists

## What failed
With quosam_det, quosam_bias and quosam_preamp drawn, the whole-circuit configuration simulated Magic's extracted netlists as they are. They hold 331 transistors against 37 in the schematics, because Magic writes every finger as a transistor and every resistor segment as a res_high_po. A transient of the chain ran about 11 times slower, and the thresholds and whole benches could not finish inside their minutes.

## Cause
Finger count, not parasitics: the capacitance-only extraction adds a few hundred couplings, which cost little, while each finger brings its own BSIM4 instance.

## Fix
`quosam/reduce.py` merges parallel fingers and series segments of the extracted netlist and keeps every coupling of 1 fF or more (tested in `tests/test_reduce.py`). `make reduced` writes `build/reduced/CELL.spice`, which the whole-circuit configuration, the records and the crossings simulate. The block configurations still simulate Magic's netlist as it is. The comparison of the two netlists is in the layout note, section "Simulating the drawn blocks".
