# Crossings

Each block's shortest bench and the short rows, run once at the three crossings of the specification's ranges that the locked corners leave out. `make crossings` made every file here except `node_step.txt` and `thresholds_hold_1us.txt`, whose first lines give their commands. The configuration is `benches/crossings.toml`. The table is from its last run, with the detector, bias and preamplifier drawn and extracted (reduced netlists), the ladder with its sink copied from a preamplifier half, and the ladder and comparators as schematics. `node_step.txt` and `thresholds_hold_1us.txt` come from the first run, on the schematic, with Cc at 32 um and the d1 MIM at 11 um.

| Crossing | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_rc_low | ss | 1.62 V | -40 C | low |
| ff_hot_low_supply | ff | 1.62 V | 85 C | high |
| tt_cold_high_supply | tt | 1.98 V | -40 C | typical |

| Bench | ss_cold_rc_low | ff_hot_low_supply | tt_cold_high_supply |
|---|---|---|---|
| levels: vb, d1, det_out at zero input | 0.723, 0.893, 0.677 V | 0.628, 0.918, 0.666 V | 0.809, 1.109, 0.829 V |
| preamp_gain | 2.46 | 2.13 | 2.25 |
| ladder: pair 0 and pair 9 | 19.3 and 599 mV | 17.9 and 556 mV | 21.9 and 679 mV |
| comparator: offset, supply current | 0.00 mV, 4.3 uA | 0.00 mV, 3.6 uA | 0.00 mV, 5.7 uA |
| cin | 236.1 fF | 237.0 fF | 244.5 fF |
| noise | 0.48 mV | 0.76 mV | 0.41 mV |
| settle | 0.795 us | 0.995 us | 0.795 us |
| thresholds: code 1, range H and range L | 1.06 and 0.89 dB | 0.51 and 0.45 dB | 0.20 and 0.13 dB |

Every block works at every crossing, and the thresholds bench reads no wrong decision at any of them. Noise misses its limit as it does at the locked corners.

The run before the ladder change read two wrong decisions at ff_hot_low_supply: comparator 1 said 0 at 53 mV in range H and at 106 mV in range L, 0.49 us after each level step, where the chain takes longer to move (the node step gives 429 ns to 63 % and 1.03 us to 95 % at the preamplifier output, `node_step.txt`). With the hold at 1 us the same bench found none (`thresholds_hold_1us.txt`, on the schematic). The bench now reads each decision 1.025 us after its step, past the specification's settling time, and the case is closed. The settle row at this crossing is 0.995 us, inside its 1 us by one read.
