# Crossings

Each block's shortest bench and the short rows, run once at the three crossings of the specification's ranges that the locked corners leave out. `make crossings` made every file here except `node_step.txt` and `thresholds_hold_1us.txt`, whose first lines give their commands. The configuration is `benches/crossings.toml`. The table is from its last run, with the detector, bias and preamplifier drawn and extracted (reduced netlists) and the ladder and comparators as schematics. `node_step.txt` and `thresholds_hold_1us.txt` come from the first run, on the schematic, with Cc at 32 um and the d1 MIM at 11 um.

| Crossing | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_rc_low | ss | 1.62 V | -40 C | low |
| ff_hot_low_supply | ff | 1.62 V | 85 C | high |
| tt_cold_high_supply | tt | 1.98 V | -40 C | typical |

| Bench | ss_cold_rc_low | ff_hot_low_supply | tt_cold_high_supply |
|---|---|---|---|
| levels: vb, d1, det_out at zero input | 0.723, 0.893, 0.677 V | 0.628, 0.918, 0.666 V | 0.809, 1.109, 0.829 V |
| preamp_gain | 2.46 | 2.13 | 2.25 |
| ladder: pair 0 and pair 9 | 19.8 and 616 mV | 18.0 and 559 mV | 22.0 and 685 mV |
| comparator: offset, supply current | 0.00 mV, 4.3 uA | 0.00 mV, 3.6 uA | 0.00 mV, 5.7 uA |
| cin | 236.1 fF | 237.0 fF | 244.5 fF |
| noise | 0.48 mV | 0.76 mV | 0.41 mV |
| settle | 0.70 us | 0.995 us | 0.80 us |
| thresholds: code 1, range H and range L | 0.94 and 0.75 dB | 2.5 and 2.5 dB, 2 wrong decisions | 0.16 and 0.08 dB |

Every block works at every crossing. Noise misses its limit as it does at the locked corners. One case fails.

At ff_hot_low_supply the thresholds bench reads two wrong decisions in both runs, comparator 1 saying 0 at 53 mV in range H and at 106 mV in range L, and so reports both code-1 errors at its 2.5 dB bound. The chain's curve at that crossing puts the thresholds at +0.20 and +0.14 dB. The bench reads each decision 0.49 us after its level step, and there the chain takes longer to move: the node step gives 429 ns to 63 % and 1.03 us to 95 % at the preamplifier output, most of it the preamplifier's load (75k) against the seven comparators' 48 um2 inputs (`node_step.txt`). With the hold at 1 us, the spec's own settling time, the same bench finds no wrong decision and code-1 errors of 0.20 and 0.14 dB (`thresholds_hold_1us.txt`). The settle row at this crossing is 0.995 us, inside its 1 us by one read.

The case stands in `signoff/pending` as crossing_ff_hot_low_supply. Closing it needs a faster preamplifier pole, which costs supply current or the comparator area that holds the sigma row.
