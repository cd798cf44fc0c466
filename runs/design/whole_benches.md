# Whole-circuit benches and offsets, schematic

Every figure here comes from the schematic of all five cells, one bench at one corner in a run folder of its own, with the command

    signoff sim signoff/quosam.toml BENCH --corner CORNER --out /tmp/bench/BENCH_CORNER -j 1

and, for the offsets, `signoff sim signoff/quosam.toml offsets --corner typical --samples 30 --at temp=27,85 --out /tmp/bench/o -j 2`. Times are the user CPU time of the command, with one ngspice thread a run.

## Figures

| Bench | Figure | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| whole | code_errors | 0 | - | - |
| whole | function_errors | 0 | 0 | 0 |
| whole | code7_l_mv | 322.9 | 292.0 | 350.3 |
| prbs7 | function_errors | 0 | 0 | 0 |
| startup | hold_errors | 0 | 0 | 0 |
| startup | step_errors | 2 | 3 | 1 |
| startup | step_departures (record) | 4 | 5 | 3 |
| startup_signal | errors | 0 | 0 | 0 |
| settle | settle_us | 0.695 | 0.795 | 0.595 |

The supply_step row fails at every corner. With no input, the +50 mV step reads code 1 for one to three reads, 0.37 us after the step and later, and the flag stays asserted because code 1 holds it. On a range H code-3 level the same step reads code 4 for three to five reads. The cause is in `doc/failures/supply-step.md`.

The start-up hold passes at every corner, but with little margin at slow_cold. There the code passes through 7 twice while the bias starts, reaches 0 at 5.8 us and the flag asserts at 6.52 us, one read before the hold's last microsecond begins.

The settle bench reads the code 20 ns after every falling clock edge, so its figure is the time to the first read of a run of right codes that lasts to the end of the hold. It resolves 100 ns. A settle of 0.795 us means the code was still wrong 0.695 us after the step.

## Offsets

The range H code-1 sigma is 0.982 dB at 27 C and 0.981 dB at 85 C on the locked 30 samples. The worst sample is sample 30 at both temperatures, 30.68 mV (-2.30 dB) at 27 C and 33.14 mV at 85 C, with its four shares adding to -2.21 dB at 27 C. Thirteen samples at 27 C and nineteen at 85 C had their threshold outside 36 to 44 mV and took a second bracket, and every second bracket held its threshold. A sample with one bracket took 28 s on average and one with two 41 s, 49 s at most, and the 60 samples took 34.5 minutes of CPU.

## Times

| Bench | minutes | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| whole | 25 | 5.6 min | 5.6 min | 5.8 min |
| prbs7 | 10 | 2.3 min | 2.2 min | 2.3 min |
| startup | 15 | 3.1 min | 3.2 min | 3.3 min |
| startup_signal | 25 | 5.6 min | 4.6 min | 5.3 min |
| settle | 20 | 2.6 min | 2.2 min | 2.2 min |
| offsets, one sample | 10 | 0.8 min at most | - | - |
