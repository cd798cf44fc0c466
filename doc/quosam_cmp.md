# Comparators

Each comparator decides whether the signal pair (inp, inn) carries a larger differential than its reference pair (refp, refn), and holds the answer in an SR latch. There are two cells with the same circuit and ports. Comparator 1 (`xcmp0` in `quosam_front`, pair 0 in range H and pair 3 in range L) sets the main figure and is `quosam_cmp_code1`. Comparators 2 to 7 sit 2 to 18 dB higher on a steeper part of the chain, so their noise and mismatch count far less, and they are `quosam_cmp`, sized for low current and a light load on the preamplifier.

## Design

Both cells have three stages. The first two run continuously and only the third is clocked.

- Stage 1 is a four-input transconductor. Four equal NMOS devices share one source node (`src`) above a resistor tail. The devices on inp and refn drain into `amp_n`, those on inn and refp into `amp_p`, and each node has a resistor load to vdd. `amp_p` rises when (inp - inn) > (refp - refn).
- Stage 2 is a resistor-loaded differential pair on `amp_p` and `amp_n` with a resistor tail. It drives `gain_p` and `gain_n`.
- Stage 3 is a StrongARM latch on `gain_p` and `gain_n`, followed by the output inverters and the NOR SR latch. While clk is low, four PMOS switches precharge its outputs and integration nodes to vdd. On the rising edge the weak tail turns on and the latch resolves. The SR latch holds q rail to rail through the next precharge.

Because all four stage-1 devices share one source, a balanced input puts the same two gate voltages on each side at any level. The balance point is therefore where the two differentials are equal, however far each pair is steered, provided both pairs sit at the same common mode.

The input stages are continuous so that the comparator pumps no charge through its inputs. An earlier four-input StrongARM without static stages exchanged tens of fC per cycle through each input gate with the shared preamplifier output and with ladder taps of different source resistance, and in a front run at typical the signal differential read 7 % above its average during the decision. With static stages the input devices carry a constant current, and the latch reaches the inputs only through the gate-drain overlaps of stages 2 and 1.

### Comparator 1

The four input devices (W = 32, L = 4, 128 um2 each) run in weak inversion at about 3 uA each, because the noise row counts them and their thermal noise falls with gm. Their gate-source voltage sits within 0.07 V of threshold at every corner. The 35k tail gives stage 1 about 12 uA at typical, and the 80k loads drop about 0.5 V for a stage gain near 5. Stage 2 and the latch are those of the earlier cell, with the stage-2 tail lengthened for the higher stage-1 output level. The latch's offset is then divided by a gain of about 30.

The resistor tail makes the current follow the input common mode, which is the preamplifier's and rises from slow_cold to fast_hot. The noise row is hardest at fast_hot, where the stage also runs its highest current.

Operating points of the cell alone with clk low and all four inputs at the preamplifier's common mode of each corner (scratch deck with signoff's composed header):

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| input common mode (V) | 1.095 | 0.932 | 1.268 |
| stage-1 current (uA) | 12.3 | 6.9 | 19.0 |
| Vgs - Vth of an input device (mV) | +24 | -17 | +65 |
| gm/Id of an input device (1/V) | 21.4 | 26.9 | 17.7 |
| `src` (V) | 0.43 | 0.27 | 0.60 |
| `amp_p`, `amp_n` (V) | 1.29 | 1.31 | 1.28 |
| stage-2 current (uA) | 0.65 | 0.56 | 0.75 |

### Comparators 2 to 7

The input devices are W = 1.2, L = 20 (24 um2) and run in strong inversion. A first sizing in weak inversion (W = 2.4, L = 10) lost code 4 after the supply ramp of the whole bench, because the ladder's taps and common mode settle slowly after power-up and a weak-inversion stage moves its balance by about 1.5 mV per mV of common-mode difference at tap pair 3 (failure note "Code 3 for code 4 after the supply ramp"). The 610k tail gives stage 1 about 0.56 uA at typical. At slow_cold the inputs run near weak inversion (gm/Id of 17.7), which is where the common mode still matters (see Open items). The loads are 625k and drop about 0.2 V, which keeps the stage-1 pole near 5 MHz. With 1.25M loads the ramp deck read a lag of 0.63 mV against 0.16 mV (about 130 ns against 35 ns of delay), and the settle row at slow_cold was 0.895 us against 0.795 us with the 625k loads (both with the first sizing of the inputs). Stage 2 runs at 0.3 uA with W = 4, L = 2 devices and 1.0M loads, a gain near 3.5. The static current of stages 1 and 2 is about 1 uA at typical, against 3.3 uA in the earlier cell.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| stage-1 current (uA) | 0.56 | 0.30 | 0.87 |
| gm/Id of an input device (1/V) | 12.6 | 17.7 | 9.6 |
| stage-2 current (uA) | 0.34 | 0.27 | 0.42 |
| `src` (V) | 0.34 | 0.20 | 0.49 |
| `amp_p`, `amp_n` (V) | 1.62 | 1.52 | 1.73 |

These come from the same operating points as the table for comparator 1.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | inout | supply, 1.62 to 1.98 V |
| vss | inout | ground |
| clk | in | precharge while low, decision on the rising edge |
| inp, inn | in | signal pair from the preamplifier output |
| refp, refn | in | reference pair from one ladder tap pair |
| q | out | 1 when (inp - inn) > (refp - refn), valid about 2.4 ns after the rising edge at slow_cold and held until the next decision |

The netlist port order is `vdd vss clk inp inn refp refn q` in both cells.

## Devices

| Devices | quosam_cmp_code1 | quosam_cmp | Reason |
|---|---|---|---|
| M_INP, M_REFN, M_INN, M_REFP | nfet_01v8 32/4 | nfet_01v8 1.2/20 | comparator 1 for noise and offset, comparators 2 to 7 for no missing code and a small common-mode gain |
| R_TAIL | res_high_po 0.69/74, 35k | 0.35/620, 610k | stage-1 current |
| R_LOAD_P, R_LOAD_N | res_high_po 1/255, 80k | 0.35/640, 625k | stage-1 gain, and the load's share of comparator 1's offset |
| M_GAIN_P, M_GAIN_N | nfet_01v8 8/2 | nfet_01v8 4/2 | comparators 2 to 7 with a small gate on the stage-1 pole |
| R_GAIN_TAIL | res_high_po 0.35/1000, 975k | 0.35/2740, 2.7M | stage-2 current |
| R_GAIN_P, R_GAIN_N | res_high_po 0.35/800, 780k | 0.35/1030, 1.0M | stage-2 gain |
| M_TAIL | nfet_01v8 0.42/1.5 | same | weak tail, slow integration keeps the latch share small |
| M_SET_IN, M_RESET_IN | nfet_01v8 2/1 | same | offset divided by the gain ahead |
| M_LATCH_NS, M_LATCH_NR | nfet_01v8 1/0.5 | same | behind the gain ahead |
| M_LATCH_PS, M_LATCH_PR | pfet_01v8 1/0.5 | same | act late in regeneration |
| M_PRE_S, M_PRE_R, M_PRE_SS, M_PRE_SR | pfet_01v8 0.42/0.15 | same | minimum, precharge settles within about 2 ns |
| M_SET_P/N, M_RESET_P/N | pfet_01v8, nfet_01v8 0.42/0.15 | same | minimum, equal load on both latch outputs |
| M_Q_*, M_QB_* (NOR2 pair) | pfet_01v8 0.84/0.15, nfet_01v8 0.42/0.15 | same | drives one flip-flop input |
| C_* | 1 to 2 fF | same | estimated wire load on each internal node and q |

## Common mode

Each pair's transconductance depends on its own common mode, because the four devices share one tail. A difference between the signal pair's common mode (the preamplifier's) and the reference pair's (the ladder centre's) therefore scales the reference gain against the signal gain. Comparator 1 runs its inputs in weak inversion, where this is steepest, so we measured it at every corner with `benches/cmp_common_mode.sp`.

The deck holds the bias, detector, preamplifier and ladder of range H. A DC source in series with det_out sweeps the chain's differential, and the deck reads both common modes where the chain equals tap pair 0 and tap pair 3. Comparator 1 is then run alone with clk low, its reference pair at the ladder's common mode and level, and its signal pair shifted in common mode. The balance of the static stages, found by a DC sweep of the signal differential, divided by the tap level is the gain ratio (reference pair gain over signal pair gain). A ratio below 1 makes the comparator flip at a smaller chain output, so the threshold falls.

`signoff sim benches/records.toml cmp_common_mode --corner CORNER`, schematic (record in `runs/design/cmp_common_mode.txt`):

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| tap pair 0, tap pair 3 (mV) | 19.82, 72.76 | 19.33, 70.98 | 20.00, 73.42 |
| signal pair common mode at pair 0 (V) | 1.0949 | 0.9316 | 1.2684 |
| reference pair common mode (V) | 1.0935 | 0.9314 | 1.2670 |
| difference at pair 0, range H (mV) | +1.36 | +0.27 | +1.42 |
| difference at pair 3, range L (mV) | +1.14 | -0.96 | +1.27 |
| gain ratio at -1 mV, +1 mV | 1.0185, 0.9818 | 1.0240, 0.9765 | 1.0147, 0.9855 |
| gain ratio at -5 mV, +5 mV | 1.0962, 0.9123 | 1.1261, 0.8879 | 1.0758, 0.9297 |
| gain ratio at -10 mV, +10 mV | 1.2018, 0.8322 | 1.2680, 0.7881 | 1.1575, 0.8643 |
| gain ratio at the front's difference, range H | 0.9753 | 0.9936 | 0.9795 |
| gain ratio at the front's difference, range L | 0.9812 | 1.0195 | 0.9826 |

The ratio moves 1.8 % per mV at typical, 2.4 % at slow_cold and 1.5 % at fast_hot, against 0.28, 0.46 and 0.18 % with the earlier strong-inversion inputs. Both pairs sit at 0.93 V at slow_cold, above the 0.9 V floor (QUOSAM architecture, Budgets).

The chain's output grows as the input amplitude to the power 1.94 at the range H code-1 threshold and 1.81 at the range L one (slopes from the typical thresholds curve, `signoff sim signoff/quosam.toml thresholds --corner typical`). A gain ratio r then moves the threshold by 20 log10(r) / 1.94 dB in range H.

| Threshold shift from the common-mode difference (dB) | typical | slow_cold | fast_hot |
|---|---|---|---|
| range H code 1 | -0.11 | -0.03 | -0.09 |
| range L code 1 | -0.09 | +0.09 | -0.08 |

The code-1 rows allow 2.5 dB over corners, and their budget holds 0.5 dB for typical placement and 0.4 dB for process and supply. A shift of 0.11 dB or less fits in either. The thresholds bench puts range H code 1 at +0.22, -1.40 and +1.29 dB at typical, slow_cold and fast_hot (Front, below), and with these shifts the worst is -1.43 dB at slow_cold. The thresholds bench finds the thresholds where the chain crosses the taps, so these shifts are not in its figures. Its comparator decisions at 2.5 dB either side of code 1 would show a gross error.

The ladder centre is held to within about 1.5 mV of the preamplifier's common mode at rest and moves by a few millivolts only at chain outputs of several hundred millivolts, far above comparator 1's taps. At 5 mV of difference the range H threshold would move by 0.4 dB at typical.

The random part of the common-mode difference, from mismatch of the ladder's sink against the preamplifier's tails, reaches the sigma row through the same sensitivity. It is given below under mismatch.

## Results

All figures are from the schematic netlists with their wire-load estimates.

### Comparator 1 alone

`benches/cmp_ramp.sp` holds `quosam_cmp_code1` and is the offsets and model benches' comparator deck. It was run as `signoff sim CONFIG comparator --corner CORNER --at vcm=COMMON -j 1`, where CONFIG includes the project limits, lists the cells and names this deck as bench `comparator`, and COMMON is the preamplifier's common mode of the corner.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| vcm (V) | 1.095 | 0.932 | 1.268 |
| cmp_offset_mv | 0.00 | 0.00 | 0.00 |
| cmp_lag_mv | 0.35 | 0.28 | -0.05 |
| cmp_decision_ns, 4 mV overdrive | 1.72 | 2.24 | 1.49 |
| cmp_idd_ua, clocked at 10 MHz | 13.74 | 8.16 | 20.79 |

The ramp resolves about plus and minus 0.24 mV, so a lag near zero is within a reading.

### Comparators 2 to 7 alone

The same deck with `quosam_cmp` in place of the cell under test (scratch copy of the deck composed by the run above, run with ngspice, same corners and common modes):

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| cmp_lag_mv | 0.63 | 0.57 | 0.21 |
| cmp_decision_ns, 4 mV overdrive | 1.99 | 2.46 | 1.75 |
| cmp_idd_ua, clocked at 10 MHz | 1.73 | 1.27 | 2.36 |

About 0.85 uA of each comparator's current at typical is the latch's switching at 10 MHz.

### Noise

The noise bench runs comparator 1's cell with clk low at the preamplifier's common mode, and counts its four input devices through the measured slope, `signoff sim signoff/quosam.toml noise --corner CORNER`:

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| comparator1_inputs_uv_rms | 105 | 75 | 134 |
| comparator_uv_rms, at its own input | 96.6 | 92.9 | 98.6 |
| chain_output_uv_rms | 495 | 514 | 524 |
| input_mv_rms | 0.548 | 0.420 | 0.727 |

With the earlier cell the same command gave 381, 261 and 503 uV for its input devices and 0.611, 0.445 and 0.811 mV in all, at typical, slow_cold and fast_hot. Each device is now nearly all thermal noise (47 of its 48 uV at fast_hot). Reaching 0.12 mV at fast_hot would need about 16 uA in stage 1 at typical, 3.5 uA more than now.

The chain's own part rose, at its output from 439 to 495 uV at typical, from 448 to 514 uV at slow_cold and from 467 to 524 uV at fast_hot. The seven comparators' gates were most of the capacitance on the preamplifier outputs, so with the smaller inputs the chain's bandwidth widened and more of its noise falls below 5 MHz. With 1 pF added to each preamplifier output in the chain noise deck (a trial with the first sizing of comparators 2 to 7, not kept) fast_hot gave 0.623 mV in all and 446 uV at the chain output, against 0.744 mV and 537 uV without it. The preamplifier output's capacitance therefore trades the noise row against the settle row, and that choice belongs with the preamplifier.

### Mismatch

`signoff sim signoff/quosam.toml offsets --corner typical --samples 30 --at temp=27 -j 2`, and the same with `--at temp=85`:

| Figure | 27 C | 85 C |
|---|---|---|
| cmp_offset_mv sigma, least, greatest | 0.79, -2.11, 1.17 mV | 0.79, -2.11, 1.17 mV |
| comparator_share_db sigma | 0.18 dB | 0.19 dB |
| code1_h_sigma | 0.971 dB | 0.973 dB |

The earlier cell, with 48 um2 inputs, gave 1.29 mV and a code1_h_sigma of 0.99 dB (`runs/attempts/code1_h_sigma.md`, attempt 3). The comparator's share of 0.18 to 0.19 dB is inside its 0.2 dB of the sigma budget.

The offsets bench runs comparator 1 with both pairs at one common mode, so it leaves out the random part of the common-mode difference. The common-mode deck over the same 30 samples, `signoff sim benches/records.toml cmp_common_mode --corner typical --samples 30`, gives the difference at pair 0 a mean of about 1.4 mV and a sigma of 0.80 mV (least -0.32 mV, greatest 3.03 mV). The common modes of the preamplifier and the ladder move together by 37 mV sigma, so their difference stays small. At 1.8 % per mV the sigma costs 0.07 dB at the input, which added in quadrature takes 0.971 dB to 0.973 dB.

### Front

| Row | Command | Result |
|---|---|---|
| thresholds_decisions | `signoff sim signoff/quosam.toml thresholds --corner typical` | 0 wrong decisions, every threshold 0.20 to 0.22 dB above nominal |
| thresholds_decisions | same, `--corner slow_cold` and `--corner fast_hot`, first sizing of comparators 2 to 7 | 0 wrong decisions at both, code 1 at -1.40 dB (H) and -1.26 dB (L) at slow_cold, +1.29 dB (H) and +1.23 dB (L) at fast_hot |
| settle | `signoff sim signoff/quosam.toml settle --corner slow_cold` | 0.695 us, against 0.995 us with the earlier comparators |
| settle | same, `--corner typical` and `--corner fast_hot` | 0.595 us and 0.595 us, against 0.795 and 0.695 us with the earlier comparators |
| function | `signoff sim signoff/quosam.toml whole --corner typical` | 0 errors, codes_typical 0, code7_l 322.9 mV |
| function | same, `--corner slow_cold` | 1 error in the supply-ramp segment of that time, see below |
| function | same, `--corner fast_hot`, first sizing of comparators 2 to 7 | 0 errors, code7_l 350.3 mV |
| idd | `signoff sim signoff/quosam.toml supply --corner typical` | 89.5 uA at 400 mV and 85.0 uA with no input, against 92.5 and 87.9 uA with the earlier comparators |

These runs came before the ladder was refitted, before the preamplifier's output filter went to 1.8 pF and before the supply ramp moved out of the whole bench. In the clean-clone sign-off run at d757032 (`runs/signoff/table.md`, schematic) the settle row reads 0.595, 0.795 and 0.595 us at typical, slow_cold and fast_hot, the supply row 94.1 uA, and the function, start-up and decision rows 0 at every corner.

The thresholds bench finds each threshold from the chain's curve, which the comparators move only through their load on the preamplifier. The shift of 0.2 dB is uniform and is the chain's.

### Supply current

At typical comparator 1 draws 13.7 uA and each of comparators 2 to 7 1.7 uA, 24.1 uA in all against 26.9 uA for seven copies of the earlier cell (ramp deck at the preamplifier's common mode, clocked at 10 MHz).

## Load on the preamplifier

The earlier cell's 48 um2 inputs in strong inversion put about 270 fF each on the preamplifier outputs. Comparator 1's 128 um2 inputs are in weak inversion and hold much less channel charge, and comparators 2 to 7 have 24 um2 inputs. The lighter load took 0.1 us off the settle row at slow_cold (0.995 to 0.895 us with the first sizing of comparators 2 to 7) and widened the chain's noise bandwidth.

## Open items

- After a supply ramp the ladder's taps and common mode settle slowly. With the first sizing the supply-ramp segment of the whole bench, then 7 us long, ended at code 3 instead of 4 at slow_cold. The bias now holds its start signal for 19 us at slow_cold, and the start-up benches hold for 22 us, after which the code-3 level reads 3 at every corner (row startup_signal). Comparators 2 to 7 still run near weak inversion at slow_cold, so a ladder common mode far from the preamplifier's moves their balance more than it did with the earlier cell.
- Mismatch at slow_cold and fast_hot, and mismatch of comparators 2 to 7.
- The common-mode difference during a staircase, with the clock running.
- Layout and extraction. Both cells are schematics with estimated wire loads.
