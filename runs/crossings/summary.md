# Crossings

Each block's shortest bench and the short rows, run once at the three crossings of the specification's ranges that the locked corners leave out. `make crossings` made every file here except `node_step.txt` and `thresholds_hold_1us.txt`, whose first lines give their commands. The configuration is `benches/crossings.toml`. The table is from its last run, at the layouts of 2499b32, with the detector, bias and preamplifier drawn and extracted (reduced netlists) and the ladder and comparators as schematics; the noise row is from a later run of the noise bench alone, with its slope levels held 3 and 2 us, on the same layouts. `node_step.txt` and `thresholds_hold_1us.txt` come from a first run on an earlier schematic, with Cc at 32 um and the d1 MIM at 11 um.

| Crossing | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_rc_low | ss | 1.62 V | -40 C | low |
| ff_hot_low_supply | ff | 1.62 V | 85 C | high |
| tt_cold_high_supply | tt | 1.98 V | -40 C | typical |

| Bench | ss_cold_rc_low | ff_hot_low_supply | tt_cold_high_supply |
|---|---|---|---|
| levels: vb, d1, det_out at zero input | 0.728, 0.894, 0.662 V | 0.633, 0.920, 0.644 V | 0.815, 1.110, 0.813 V |
| preamp_gain | 2.62 | 2.13 | 2.25 |
| ladder: pair 0 and pair 9 | 20.9 and 613 mV | 19.4 and 571 mV | 23.8 and 701 mV |
| comparator 1: offset, supply current | 0.00 mV, 17.7 uA | 0.00 mV, 14.8 uA | 0.00 mV, 24.1 uA |
| cin | 235.3 fF | 234.8 fF | 243.9 fF |
| noise | 0.23 mV | 0.34 mV | 0.21 mV |
| settle | 0.795 us | 0.895 us | 0.695 us |
| thresholds: code 1, range H and range L | 1.50 and 1.32 dB | 0.16 and 0.19 dB | 0.42 and 0.33 dB |

Every block works at every crossing, every row here meets the specification, and the thresholds bench reads no wrong decision at any of them. At ff_hot_low_supply the chain's slope at 40 mV is 0.889 mV/mV and the noise 0.340 mV; the bench's slope agrees within 0.1 % with the same levels held twice as long (`noise.txt`, `../../doc/failures/crossing-noise.md`).

The run before the ladder change read two wrong decisions at ff_hot_low_supply: comparator 1 said 0 at 53 mV in range H and at 106 mV in range L, 0.49 us after each level step, where the chain takes longer to move (the node step gives 429 ns to 63 % and 1.03 us to 95 % at the preamplifier output, `node_step.txt`). With the hold at 1 us the same bench found none (`thresholds_hold_1us.txt`, on the schematic). The bench now reads each decision 1.025 us after its step, past the specification's settling time, and the case is closed. The settle row at this crossing is now 0.895 us.
