# Build stopped on layouts older than their schematics

## What failed
Once the bias and detector gained the start port, `make all` stopped in its reduced-netlist step: `signoff extract` refused the drawn bias because the port start has no label on a drawn shape of the top cell.

## Cause
The reduced extracted netlists were built by default, though no configuration simulates them while the drawn blocks are resized as schematics.

## Fix
The reduced netlists were left out of `all`, with their target kept, and the block configurations listed their LVS and extraction in `signoff/pending` until the three layouts were drawn again from the current schematics. They are back in `all` now.
