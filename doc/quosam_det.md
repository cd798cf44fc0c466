# Detector, bias and preamplifier

## Detector

The detector and the replica are each two cascaded CMOS inverters. In the first inverter the NMOS rectifier M1 sits at the edge of turn-on, with its gate AC-coupled to the tap through Cc and held at vb through Rg. Its PMOS M2 shares the gate, is strongly on and feeds the load: RL1 in series with the NMOS diode M3, which only shifts the level. The second inverter takes d1 on both gates. Its NMOS M5 idles at the edge of turn-on over Rs2, and its PMOS M4 is a switch in series with RL2. The second stage is current-starved: a larger amplitude pulls d1 down, M5 carries less, and d2 rises toward vdd. A source follower with its body on its source moves d2 down to the preamplifier's input range and drives the R-Cd filter.

The replica is the same circuit with Cc tied to vss, drawn beside the detector so that the two can later share a common-centroid row. Its first inverter is a scaled copy, with devices twice as wide and RL1 and Rs each made of two units in parallel, so it runs at twice the current at the same levels and its mismatch counts half. Its second inverter is a copy at 0.4 of the detector's current, because the detector's own was raised for noise and the replica's noise is filtered anyway. The replica carries no signal, so its output filter is slow: R7r is 1M, with 3.5 pF to vss and 2.9 pF to vdd, a pole near 27 kHz. det_out follows a supply step by 0.415 of it, so rep_out must too; the capacitor to vdd is 0.41 of all the capacitance on rep_out, the preamplifier's and the ladder's gates included, and rep_out steps with vdd at once. While the bias starts, an NMOS switch gated by the bias's start signal shorts R7r, so that the replica follows its follower without the 6 us delay.

| Device | Detector | Replica | Reason |
|---|---|---|---|
| Cc | 27.4 x 27.4 um MIM | the same, to vss | input capacitance |
| M1 | nfet_01v8 112/0.5 | 224/0.5 | 56 um2 within the input capacitance |
| Cs (C2) | 45 x 45 um MIM, 4 pF | the same | grounds s1 against Cgs at 1 GHz |
| M2, RL1 | pfet_01v8_lvt 4/0.35, 200k | 8/0.35, two 200k in parallel | scaled copy |
| M3, C1 | nfet_01v8_lvt 160/4, 0.1 pF to vdd | 320/4, the same | C1 returned to vdd, as d1 follows vdd |
| M4, RL2 | pfet_01v8_lvt 50/0.35, 65k (W 3.525) | 20/0.35, 162k (W 1.41) | same drops, 2.5 times the current for noise |
| M5, Rs2 | nfet_01v8_lvt 400/4, 62k (W 3.525) | 160/4, 155k (W 1.41) | |
| M6 | nfet_01v8_lvt 100/6 | the same | 600 um2 for matching, W/L 17 holds det_out at 0.66 V at slow_cold |
| M7, R6 | nfet_01v8 36/12, 27k | the same | three ntail units |
| R-Cd | 60k, 0.29 pF | 1M, 3.5 pF to vss, 2.9 pF to vdd, bypass 1/0.5 | |

The currents at typical are 2.09 uA in the detector's first inverter, 10.08 uA in its second and 3.56 uA in its follower, and 4.17, 4.03 and 3.56 uA in the replica's. Detector and replica draw 27.48 uA and the bias 10.58 uA, 38.1 uA together (`signoff sim benches/records.toml block_currents --corner typical`, `runs/design/block_currents_typical.txt`, extracted core). The whole circuit draws 93.1 uA with no input and 94.1 uA at 400 mV, clocked at 10 MHz, against the specification's 100 uA (clean-clone sign-off run at 2499b32, extracted core). At 400 mV the detector's second stage is starved, so the excess current at full scale is smaller than before.

We coupled the inverters in voltage, the second of the two ways that the review allows (the first inverter's idle drop tracks the second inverter's gate-source voltage through the bias). The mirror coupling was tried first and failed on mismatch (see `failures/mirror-coupling.md`). The level branch of the bias holds copies of M2, RL1, M3, M5 and Rs2 in one string from vdd to vss, so its current is (vdd - V_M2 - Vgs_M3 - Vgs_M5) / (RL1 + Rs2). A copy of that current feeds the rectifier's bias diode. The rectifier then idles at the branch current, and d1 sits where M5 carries the same current. That current rises with supply and temperature, like the first cut's idle current, and it is what cancels most of the rise of the rectified fraction at cold (DR-13).

Each chain of levels from vdd to vss holds two gate-source drops of low-Vt devices and the resistors:

| Path at zero input | typical | slow_cold |
|---|---|---|
| vdd to p1, across M2 | 4.7 mV | 5.7 mV |
| p1 to p2, across RL1 | 0.42 V | 0.29 V |
| p2 to d1, across the level diode M3 | 0.37 V | 0.43 V |
| d1, gate of M4 and M5 | 1.014 V | 0.896 V |
| s4, M5 source over Rs2 | 0.62 V | 0.45 V |
| d2 | 1.14 V | 1.14 V |
| detector output, after the follower | 0.73 V | 0.66 V |
| preamplifier sources | 0.32 V | 0.19 V |
| vb | 0.73 V | 0.73 V |

The typical column is from `runs/design/levels_typical.txt` and the slow_cold column from `runs/design/levels_slow_cold.txt`, both schematic runs of the levels bench in `benches/records.toml`. At slow_cold M4 still has 0.72 V of gate drive, which with W/L 143 in the detector and 57 in the replica keeps it a switch against RL2 (`failures/second-inverter-switch.md`). The follower is narrow on purpose: with W/L 40 at L = 4 um det_out idled 24 mV higher at slow_cold, and the preamplifier's input window then compressed the chain to a slope of 0.71 at 318 mV.

The first inverter's output must hold its whole range (DR-12). At slow_cold, d1 moves by -12.7 mV at 40 mV and by -443 mV at 400 mV, and the rectifier keeps 0.10 V from drain to source at 400 mV (same runs). The larger Cs raised the first stage's output by about 9 % at 40 mV and 4 % at 400 mV, which takes most of the 5 % that DR-26 allows, so RL1 stays at 200k. A 210k RL1 was tried: the fall at 400 mV grew to 461 mV, the rectifier kept only 78 mV and s4 fell to 52 mV. The second inverter's output d2 can rise by its idle I4 RL2 before M5 runs dry, 0.47 V at slow_cold, and 400 mV uses 85 % of that. This bounds the detector's swing at the top by a bias current times a resistor.

## Chain over corners

The chain (bias, detector and preamplifier) was run as one 1 GHz staircase from 32 to 400 mV at slow_cold and at fast_hot (`runs/design/staircase_slow_cold.txt` and `runs/design/staircase_fast_hot.txt`, schematic). The crossings of the typical tap pairs are:

| Figure | slow_cold | fast_hot |
|---|---|---|
| pair 0 crossed at | below the first step (31.7 mV, -2.0 dB, from the thresholds bench) | 42.3 mV (+0.5 dB) |
| pair 3 crossed at | 64.2 mV (-1.9 dB) | 84.8 mV (+0.5 dB) |
| pair 9 crossed at | 283.2 mV | 330.3 mV |
| chain slope from 285 to 359 mV | 0.97 dB/dB | 1.31 dB/dB |

Both ranges keep code 7 below 380 mV, and the slope at 318 mV is above 0.75 at both corners. Every crossing sits about 0.4 dB lower than before the larger Cs, because the chain gives 7 % more at 40 mV and the ladder has not been refitted. The thresholds bench puts all seven range H thresholds 0.32 to 0.39 dB low at typical and range H code 1 2.02 dB low at slow_cold (`signoff sim signoff/quosam.toml thresholds --corner typical` and `--corner slow_cold`, schematic). The refit at typical brings slow_cold back to about 1.6 dB. The tail branch's temperature law has not been reshaped for the new detector yet, so the taps move only a few tenths of a dB between corners (`runs/dr2/table.md`).

## Settling

One 200 MHz step from zero and back at slow_cold, with the whole front clocked and the comparators loading the preamplifier (`runs/design/node_step_slow_cold.txt`, node_step bench, schematic):

| Node | 63 % up | 95 % up | 63 % down | 95 % down |
|---|---|---|---|---|
| d1 (first inverter) | 14 ns | 29 ns | 44 ns | 84 ns |
| d2 (second inverter) | 89 ns | 119 ns | 124 ns | 164 ns |
| detector output (after R-Cd) | 139 ns | 164 ns | 174 ns | 219 ns |
| preamplifier output | 234 ns | 339 ns | 279 ns | 364 ns |

The chain reaches 95 % in 0.36 us at slow_cold (DR-11, DR-14), and the settle bench gives 0.595 us there (`signoff sim signoff/quosam.toml settle --corner slow_cold`, schematic). The slow creep of d1 that the first version showed for about 0.35 us is gone since Cs was made four times larger and C1 was returned to vdd. The preamplifier's pole is its 75k load against the seven comparators' gates.

## Bias

The level branch carries about 2 uA at typical and sets both the rectifiers' idle current and d1. A copy of its current, through an LVT PMOS mirror, feeds the rectifier copy M7 with its Rs copy, which gives the node vbd. vb follows vbd through Rf (2M of res_high_po) against a 10 pF MIM, a pole near 8 kHz. The filter was 2 pF on vbd while the replica cancelled the noise of vb. Behind the slow replica filter that noise reaches the output in full, mostly from the PMOS mirror and Rs copy, because the rectifier takes vb at its gate (`failures/replica-filter-bias-noise.md`). A 10 pF MIM on vbd (pole near 130 kHz) brought the bias group at fast_hot from 168 to 157 uV input-referred, and Rf, which puts the pole under the replica filter's 27 kHz so that the replica cancels what is left, to 42 uV (`signoff sim signoff/quosam.toml noise --corner fast_hot`, schematic). An NMOS switch gated by start shorts Rf while the bias starts, so vb is not 20 us late. Running the branch at half the current to save 2 uA raised the noise by 3 dB and was undone. The tail branch is a follower that puts one diode drop of a two-diode stack across RB (470k), mirrored into the ntail unit. Its current falls with temperature (1.22, 1.13 and 1.04 uA at -40, 27 and 85 C, `runs/dr2/table.md`), while the level current rises.

The ntail line carries about 20 pF of tail gates, and vb the two coupling capacitors through Rg. Each has a start-up device that charges it from vdd until a low-Vt sensing device passes its threshold and turns it off. After a 1 us supply ramp from zero, ntail reached 0.70 V (it settles at 0.73 V) 4.8 us after the start of the ramp at typical and 3.7 us at slow_cold in the first version (design runs of the front, not kept). With the 10 pF filter vb takes about 6 us to reach 0.70 V at typical. The start-up benches hold the circuit for 25 us after a ramp, past the start signal's fall (21.3 us at slow_cold on the extracted core).

Both start-ups let go below their nodes' final values, and the rest is charged by the bias currents. The bias therefore exports a start signal that stays high until both start-ups have released and then for a fixed delay, while a 30 nA copy of the tail-branch current charges 0.5 pF on the node run. An inverter of long devices turns run into start, so its slow edge draws little. In operation start is low and draws nothing.

## Replica filter, supply step and start-up

Two records benches check the slow replica filter at typical with no input, the whole chain with its ladder as load. Both are runs of the extracted core.

| Case | Figure | Result |
|---|---|---|
| +50 mV supply step, 1 ns edge | det_out - rep_out, highest and lowest | +5.6 mV, -16.5 mV |
| | chain output, highest and lowest, against tap pair 0 | 4.2 mV and -35.9 mV against 22.0 mV |
| 1 us supply ramp from zero | start falls (bypass opens) | 13.3 us |
| | rep_out at that moment, from its final value | -0.7 mV |
| | chain output after it, highest, against tap pair 0 | 0.7 mV against 21.7 mV |

The step comes from `signoff sim benches/records.toml replica_step --corner typical` (`runs/design/replica_step_typical.txt`) and the ramp from `signoff sim benches/records.toml replica_start --corner typical` (`runs/design/replica_start_typical.txt`). Before the change the same step moved det_out - rep_out by 22.8 mV. The code stays at 0 in both cases, since the chain output stays under tap pair 0. The step response of det_out is not flat: it overshoots within the first 100 ns and dips while vb settles behind its filter, before it ends 0.415 of the step up. Only the early peak can raise the code, and C1 on vdd keeps it under the tap (`failures/supply-step-d1-lag.md`). A first version of the start delay opened the bypass 0.5 us after the start-ups let go and read 164 mV after it (`failures/bypass-release.md`). The low excursion matters with a signal present. On a range H code-3 level the same step reads lower codes for 13 or 14 reads of 100 ns and has not recovered when the record ends (`step_departures` of the startup bench in the clean-clone sign-off run at d757032, schematic), because det_out takes its 0.415 of the step over about a microsecond while rep_out takes it at once through the capacitor to vdd. No row holds it. The step departures are recorded at every corner by the sign-off run.

## Preamplifier

The preamplifier is an NMOS pair with its bodies on their sources, two tails of eight ntail units each and Rdeg between the sources, loaded by 75k to vdd and filtered by 10k and 1.8 pF on each output. Its gain is 2 RL / (Rdeg + 2/gm), near 2.2, and its steering limit 2 It RL about 1.4 V at typical. The gain is the most the input window allows at slow_cold: the detector output idles at 0.66 V there, with the preamplifier's sources at 0.19 V (`runs/design/levels_slow_cold.txt`), and rises with the signal, so the input device that takes the current has its gate rising while its drain falls (`failures/preamp-window.md`). A mismatch between the tails appears at the input as dI Rdeg/2, so the tails are W/L 96/12 over 760 um2 resistors.

## Mismatch

The offsets bench gives a code-1 sigma of 0.637 dB at 27 C and 0.655 dB at 85 C, with shares of 0.53 and 0.54 dB for the detector and replica, 0.31 and 0.30 dB for the preamplifier, 0.22 and 0.20 dB for the ladder and 0.28 and 0.31 dB for comparator 1 (`signoff sim signoff/quosam.toml offsets --corner typical --samples 30 --at temp=27,85`, schematic). Before this round the schematic gave 0.99 dB at 27 C with 0.79 dB from the detector and replica (`runs/attempts/code1_h_sigma.md`, attempt 3). The ladder's share comes from the tail branch's PMOS mirror, which sets the ladder current against the preamplifier's degeneration; a larger mirror removed it but raised the detector's and preamplifier's shares by as much, because the same ntail line feeds the followers' sinks and the preamplifier's tails.

The detector_offsets records bench splits the detector's own offset. It draws each of the 30 samples, then simulates the mismatch of one group of devices at a time with the rest of the circuit nominal, and reports the spread of det_out - rep_out at zero input for each group (`scripts/offset_split.py`):

| Group | sigma before | sigma now | share now |
|---|---|---|---|
| rectifier pair (M1, M1r) | 1.05 mV | 0.83 mV | 60 % |
| rest of the first stage (M2, M3, Rs, RL1, Rg) | 0.63 mV | 0.61 mV | 32 % |
| second stage (M4, M5, RL2, Rs2) | 0.75 mV | 0.51 mV | 22 % |
| follower and R-Cd (M6, M7, R6, R7) | 0.65 mV | 0.40 mV | 14 % |
| all of it | 1.62 mV | 1.08 mV | |
| detector output at 40 mV | 9.1 mV | 9.8 mV | |

Before is `runs/design/detector_offsets_baseline.txt` and now is `runs/design/detector_offsets_typical.txt`, both schematic runs at typical. The shares are of the whole variance and add to 127 %, because in this draw the groups happen to be negatively correlated. The bias adds nothing that can be seen, because both sides take the same vb and ntail, and the groups add up to the whole offset within 0.02 mV sigma. The extracted core of the first version gave a similar split (rectifier pair about 41 %, rest of the first stage 11 %, second stage 32 %, follower and R-Cd 16 %, 1.40 mV at det_out). The offset against the output at code 1 fell from 0.18 to 0.11. The rectifier pair now decides, as DR-18 asks, and the rest of the first stage comes second: the detector's Rs, RL1 and level diode each move d1 by about 0.25 mV.

Note that the draw is not the same as before. Every added instance shifts the random values of every device after it in the netlist, so the same seeds give other samples of the preamplifier, ladder and comparator as well.

## Noise

The noise bench gives 0.474 mV at typical, 0.352 mV at slow_cold and 0.617 mV at fast_hot, against 0.611, 0.42 and 0.811 mV before (`signoff sim signoff/quosam.toml noise --corner CORNER`, schematic). The groups, input-referred in uV rms:

| Group | typical | fast_hot |
|---|---|---|
| comparator 1's inputs | 324 | 421 |
| second stage, detector / replica | 151 / 28 | 192 / 39 |
| preamplifier | 155 | 203 |
| bias | 119 | 161 |
| Rs, detector / replica | 113 / 20 | 150 / 28 |
| Rg, detector / replica | 108 / 24 | 138 / 32 |
| follower and R-Cd, detector / replica | 104 / 50 | 138 / 70 |
| M1, detector / replica | 102 / 19 | 124 / 26 |
| RL1, detector / replica | 86 / 15 | 113 / 21 |
| slope at 40 mV | 1.08 mV/mV | 0.88 mV/mV |

The replica side fell from 236 to 70 uV at typical. What is left of it is mostly the kT/C noise of its 6 pF filter. The bias group rose from 80 to 119 uV, because the replica no longer cancels vb. The chain without comparator 1 gives 0.49 mV at fast_hot, against the 0.33 mV that the budget gives it, and its largest parts are now the detector's second stage, the preamplifier, the bias and the detector's Rs.

## Drawn and extracted

The figures above are design runs of the schematic. With the detector, bias and preamplifier drawn and extracted (`layout.md`), the clean-clone sign-off run at 2499b32 gives a code-1 sigma of 0.72 dB at 27 and at 85 C. Across its 30 samples the offsets bench's shares are 0.66 and 0.68 dB for the detector and replica, 0.32 and 0.32 dB for the preamplifier, 0.17 and 0.16 dB for the ladder and 0.17 and 0.17 dB for comparator 1 (27 and 85 C). The extracted netlist draws other samples from the same seeds, because its devices come in another order.

The noise is 0.28, 0.20 and 0.37 mV (typical, slow_cold, fast_hot), estimates from .noise referred through the chain's slope between 38 and 42 mV, each level held until the chain has settled (`signoff sim signoff/quosam.toml noise --corner CORNER`). The groups, input-referred in uV rms:

| Group | typical | fast_hot |
|---|---|---|
| detector side, all groups | 219 | 289 |
| replica side, all groups | 71 | 98 |
| preamplifier | 127 | 172 |
| comparator 1's inputs | 93 | 116 |
| bias | 32 | 43 |
| second stage, detector / replica | 112 / 29 | 148 / 39 |
| Rs, detector / replica | 98 / 22 | 130 / 29 |
| Rg, detector / replica | 83 / 24 | 108 / 33 |
| follower and R-Cd, detector / replica | 82 / 50 | 113 / 69 |
| M1, detector / replica | 78 / 20 | 98 / 27 |
| RL1, detector / replica | 74 / 16 | 97 / 22 |
| slope at 40 mV | 1.04 mV/mV | 0.85 mV/mV |
