# Model bench stopped on a noise function that had gone

## What failed
`signoff sim signoff/quosam.toml model --corner typical` stopped with an ImportError: `band_rms` was no longer in the noise bench.

## Cause
The noise bench was rewritten to split its figure by device group, and the model bench still imported its old functions.

## Fix
The model bench takes the chain's and comparator 1's noise from the noise bench's new functions, so both benches use the same code and groups. The model rows are met at every corner in the clean-clone sign-off run at d757032.
