# Rectified average depends on the time step

## What failed
The chain output at 30 mV and 1 GHz came out as follows for different maximum steps (chain alone, typical, average over 250 ns after 0.9 us):

| Step | Options | Output |
|---|---|---|
| 50 ps, 100 ps | default | 19.5 mV |
| 25 ps | default | 20.2 mV |
| 12.5 ps | default or gear | 27.6 to 30.1 mV |
| 25 ps, 50 ps | reltol 1e-4 | 19.45 mV |
| 6.25 ps | gear, reltol 1e-4 | 19.54 mV |

Device bypass (`.option bypass=1`) gave 84 mV and is never used.

## Cause
The rectified average is a small difference of large currents. With the default reltol the truncation error of the nonlinear charges leaves a DC error, and at some steps a large one.

## Fix
Every bench that averages a rectified signal runs with `reltol=1e-4` and a step of at most 1/20 of the carrier period (50 ps at 1 GHz). Those settings agree with the 6.25 ps gear run within 0.5 %.
