# quosam_cmp

## Design

quosam_cmp decides whether the signal pair (inp, inn) carries a larger differential than its reference pair (refp, refn), and holds the answer in an SR latch. It has three stages. The first two run continuously and only the third is clocked.

- Stage 1 is a four-input transconductor. Four equal NMOS devices share one source node (`src`) above a resistor tail. The devices on inp and refn drain into `amp_n`, those on inn and refp into `amp_p`, and each node has a resistor load to vdd. `amp_p` rises when (inp - inn) > (refp - refn).
- Stage 2 is a resistor-loaded differential pair on `amp_p` and `amp_n` with a resistor tail. It drives `gain_p` and `gain_n`.
- Stage 3 is a StrongARM latch on `gain_p` and `gain_n`, followed by the output inverters and the NOR SR latch. While clk is low, four PMOS switches precharge its outputs and integration nodes to vdd. On the rising edge the weak tail turns on and the latch resolves. The SR latch holds q rail to rail through the next precharge.

Because all four stage-1 devices share one source, a balanced input puts the same two gate voltages on each side at any level. The balance point is therefore where the two differentials are equal, however far each pair is steered, provided both pairs sit at the same common mode.

We made the input stages continuous so that the comparator pumps no charge through its inputs. The earlier cell was a four-input StrongARM whose input channels formed and vanished every clock. Each input gate then exchanged tens of fC per cycle with nodes of very different source impedance: the preamplifier output shared by seven comparators, and ladder taps of 50k to 480k with a different resistance on refp and refn of the same pair. In a 10 us front run of that cell at typical, the signal differential read 7 % above its average during the decision and the upper tap pairs up to 4 % below theirs, and the mean of the ladder taps needed about 2 us to settle after start-up. In this cell the input devices carry a constant current, so their gate charge does not follow the clock. The latch reaches the inputs only through the gate-drain overlaps of stages 2 and 1, In the fast_hot front run the net input differential of comparator 1, read 1 ns before an edge, stayed within 0.1 mV of its average.

A common-mode difference between the two pairs still matters. Each pair's transconductance depends on its own overdrive, so a common-mode difference scales the signal gain against the reference gain. The earlier cell ran its inputs in weak inversion, where this ratio moved about 3 % per mV. The stage-1 devices here are L = 20 with an overdrive near 0.3 V, and the ratio moves 0.28 % per mV at typical, 0.46 % at slow_cold and 0.18 % at fast_hot. At large levels the lower device of each pair turns off and the flip approaches twice the common-mode difference. That limit holds for any NMOS pairs sharing a source, so the ladder centre must track the preamplifier common mode (see Front results).

Note that stage 1 has a pole near 2.2 MHz, set by the loads, their own parasitic capacitance and the stage-2 gates. q therefore follows the input about 80 to 130 ns late. This does not move a static threshold, but a ramp reads it as an offset (see Bench).

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | inout | supply, 1.62 to 1.98 V |
| vss | inout | ground |
| clk | in | precharge while low, decision on the rising edge |
| inp, inn | in | signal pair from the preamplifier output |
| refp, refn | in | reference pair from one ladder tap pair |
| q | out | 1 when (inp - inn) > (refp - refn), valid about 2.3 ns after the rising edge at slow_cold and held until the next decision |

The netlist port order is `vdd vss clk inp inn refp refn q`.

## Devices

| Devices | Model | W/L (um) | Reason |
|---|---|---|---|
| M_INP, M_REFN, M_INN, M_REFP | nfet_01v8 | 2.4/20 | 48 um2 for the offset, L = 20 for an overdrive near 0.2 V at 0.66 uA |
| R_TAIL | res_high_po | 0.35/140 | 138k, 2.6 uA at typical from the 0.36 V source node |
| R_LOAD_P, R_LOAD_N | res_high_po | 0.69/1200 | 554k, 0.75 V drop for a stage gain of 2.2, 830 um2 for the offset |
| M_GAIN_P, M_GAIN_N | nfet_01v8 | 8/2 | 16 um2, wide for weak-inversion gain, offset halved by stage 1 |
| R_GAIN_TAIL | res_high_po | 0.35/700 | 683k, 0.67 uA at typical |
| R_GAIN_P, R_GAIN_N | res_high_po | 0.35/800 | 780k, 0.26 V drop for a stage gain of 6 |
| M_TAIL | nfet_01v8 | 0.42/1.5 | weak tail, slow integration keeps the latch share small |
| M_SET_IN, M_RESET_IN | nfet_01v8 | 2/1 | offset divided by the gain of 13 ahead |
| M_LATCH_NS, M_LATCH_NR | nfet_01v8 | 1/0.5 | behind a gain of 13 |
| M_LATCH_PS, M_LATCH_PR | pfet_01v8 | 1/0.5 | act late in regeneration |
| M_PRE_S, M_PRE_R, M_PRE_SS, M_PRE_SR | pfet_01v8 | 0.42/0.15 | minimum, precharge settles within about 2 ns |
| M_SET_P/N, M_RESET_P/N | pfet_01v8, nfet_01v8 | 0.42/0.15 | minimum, equal load on both latch outputs |
| M_Q_*, M_QB_* (NOR2 pair) | pfet_01v8, nfet_01v8 | 0.84/0.15, 0.42/0.15 | drives one flip-flop input |
| C_* | capacitor | 1 to 2 fF | estimated wire load on each internal node and q |

The stage gains come from a DC run of the cell with clk low and the inputs at vdd - 0.5 V.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| stage 1 gain | 2.16 | 2.20 | 1.98 |
| stage 2 gain | 6.1 | 7.2 | 5.5 |
| stage 1 pole (MHz) | 2.2 | 1.8 | 2.7 |
| `src` (V) | 0.36 | 0.24 | 0.48 |
| `amp_p`, `amp_n` (V) | 1.06 | 1.12 | 1.04 |

The offset shares come from 30-sample runs at typical in which only one group of devices had mismatch (the others were given a very large `mult`, which only scales the mismatch term of the kit model). The input devices gave 1.77 mV, the stage-1 loads 0.46 mV, the stage-2 pair 0.65 mV, and everything else together (stage-2 loads, latch, switches and output gates) 0.38 mV.

## Bench

`benches/cmp_ramp.sp` runs the comparator alone. The clock comes from a 0.2 ns pulse through a transistor inverter of inv_2 size. inp and inn each come through 100 kohm of res_high_po with 0.5 pF of MIM to vss, and refp and refn each through 150 kohm with 1 pF. q drives an inverter with about 2 fF of input. The common mode is the parameter `vcm` (default vdd - 0.4), and `level` sets the differential of both pairs before the ramp is added to the signal pair.

Ten clocks at 10 MHz let the source RCs settle. Then (inp - inn) ramps from -15 mV to +15 mV above `level` over 64 clocks and back down over another 64. Each flip is read as the mean of the net differential (inp - inn) - (refp - refn) at the comparator pins, 1 ns before the edge that flips q and before the edge ahead of it. `cmp_offset_mv` is the mean of the rising and the falling reading, which cancels the delay from the pins to the latch. `cmp_lag_mv` is half their difference, the delay times the ramp rate of 4.7 mV/us plus any hysteresis. The ramp moves 0.47 mV per clock, so each reading resolves about plus and minus 0.24 mV. `cmp_offset_source_mv` is the same offset read at the sources. The supply current is the average over the 64 rising clocks, from a source that feeds only the comparator. The decision time comes from a second run with a 2 us clock and the input stepped to 4 mV either side of the measured offset 1 us before each edge, taken from clk at vdd/2 to q at vdd/2, the worse of the rising and falling output. At a nonzero `level` the decision run is skipped.

The deck exits with an error and prints no offset if q is high before the ramp, low at its top or high at the end, does not flip on both ramps, flips before its ramp or outside its clock phase, or if any measurement fails.

The deck sets reltol to 1e-4. With the default of 1e-3, a static run of an earlier sizing decided the wrong sign at 0.3 mV of input.

## Results

All cell figures are from the schematic netlist with its wire-load estimates (`make build/netlist/quosam_cmp.spice`). They were run as `signoff sim CONFIG cmp_ramp ... -j 2`, where CONFIG includes the project limits and lists the five cells and this bench.

Nominal devices, `--corner typical`, `--corner slow_cold`, `--corner fast_hot`:

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| cmp_offset_mv | 0.00 | 0.00 | 0.00 |
| cmp_lag_mv | 0.62 | 0.57 | 0.18 |
| cmp_decision_ns, 4 mV overdrive | 1.81 | 2.30 | 1.70 |
| cmp_idd_ua | 4.38 | 3.17 | 5.85 |

Mismatch, `--corner typical --samples 30`, and the same at 85 C with `--at temp=85`:

| Figure | typical | typical at 85 C |
|---|---|---|
| cmp_offset_mv sigma | 2.00 mV | 2.04 mV |
| cmp_offset_mv mean, least, greatest | 0.22, -5.39, 3.52 mV | 0.20, -5.62, 3.28 mV |
| cmp_lag_mv | 0.38 to 0.62 | 0.37 to 0.61 |
| cmp_decision_ns | 1.80 to 1.87 | 2.10 to 2.20 |
| cmp_idd_ua | 4.37 to 4.40 | 4.35 to 4.40 |

Common mode at the ends of its range, `--at vcm=...`. The preamplifier sits near vdd - 0.5 V, which is the lower value at each corner.

| Corner | vcm (V) | cmp_offset_mv | cmp_lag_mv | cmp_decision_ns | cmp_idd_ua |
|---|---|---|---|---|---|
| slow_cold | 1.10 | 0.00 | 0.57 | 2.32 | 2.82 |
| slow_cold | 1.27 | 0.00 | 0.56 | 2.30 | 3.33 |
| typical | 1.30 | 0.00 | 0.62 | 1.81 | 4.07 |
| typical | 1.45 | 0.00 | 0.60 | 1.84 | 4.54 |
| fast_hot | 1.48 | 0.00 | 0.20 | 1.61 | 5.52 |
| fast_hot | 1.63 | 0.23 | 0.40 | 1.81 | 5.98 |

Balance at a large level, typical, `--at level=...`, with the bench's source impedances and with the reference pair given the signal pair's 100 kohm and 0.5 pF (`--at ref_length=100 --at ref_side=16`):

| level (V) | Reference source | cmp_offset_mv | cmp_offset_source_mv |
|---|---|---|---|
| 0.6 | 150 kohm, 1 pF | -0.03 | 0.00 |
| -0.6 | 150 kohm, 1 pF | 0.03 | 0.00 |
| 0.8 | 150 kohm, 1 pF | -0.28 | -0.23 |
| -0.8 | 150 kohm, 1 pF | 0.28 | 0.23 |
| 0.6 | 100 kohm, 0.5 pF | 0.00 | 0.00 |
| -0.6 | 100 kohm, 0.5 pF | 0.00 | 0.00 |

The flip stays at its zero-level point within the resolution of the ramp, with either source impedance, because the inputs no longer draw charge each clock.

## Front results

A scratch deck, not a project bench, hangs the seven comparators on the real bias, preamplifier and ladder (range H). The detector is replaced by two DC sources on the preamplifier inputs, the clock comes through an inv_4, and the wire loads of quosam_front are added (40 fF on each preamplifier output, 10 fF on each tap, 30 fF on clk). For each comparator the deck first moves the preamplifier input by a secant on the operating point until the preamplifier differential equals the tap pair. It then bisects nine times over plus and minus 10 mV (30 mV for the last two comparators at slow_cold), each step an operating point followed by 0.6 us of transient. The flip point is the preamplifier differential averaged over the clock before the last decision, and it resolves 0.04 mV. The error is that point minus the tap level averaged over the same clock. We also list the common-mode difference, preamplifier minus tap pair.

These runs used the preamplifier, ladder and bias schematics in the tree at the time, so the figures move when those cells change.

| Comparator | Tap (mV), typical | Error typical (mV) | Error slow_cold (mV) | Error fast_hot (mV) |
|---|---|---|---|---|
| 1 | 37.27 | +0.17 | -0.86 | +0.50 |
| 2 | 58.69 | +0.25 | -1.37 | +0.76 |
| 3 | 91.89 | +0.37 | -2.25 | +1.13 |
| 4 | 143.01 | +0.52 | -3.76 | +1.65 |
| 5 | 220.83 | +0.67 | -6.55 | +2.41 |
| 6 | 337.22 | +0.67 | -10.45 | +3.48 |
| 7 | 501.59 | -0.41 | -14.45 | +5.09 |
| Common-mode difference, comparator 1 to 7 | | -1.5 to +0.1 | +4.6 to +7.2 | -7.1 to -5.8 |

At typical every comparator flips within 0.7 mV of its tap. At slow_cold and fast_hot the ladder centre sits 4.6 mV below and 7.1 mV above the preamplifier common mode, and the errors follow that difference. The preamplifier common mode also rises by 1.3 mV (fast_hot) to 2.6 mV (slow_cold) between the first and the last tap level.

The same runs with the tap-1 common-mode difference taken out by a DC source in series with both signal inputs of every comparator (bench only) show what the cell itself contributes. What remains at the upper taps is the rise of the preamplifier common mode with level.

| Comparator | Error typical (mV) | Error slow_cold (mV) | Error fast_hot (mV) |
|---|---|---|---|
| 1 | +0.02 | +0.02 | +0.06 |
| 2 | -0.02 | -0.02 | +0.02 |
| 3 | -0.02 | -0.10 | -0.02 |
| 4 | -0.14 | -0.26 | -0.10 |
| 5 | -0.37 | -0.78 | -0.26 |
| 6 | -1.06 | -1.92 | -0.62 |
| 7 | -3.18 | -5.75 | -1.55 |

Within 1.5 mV at every tap and corner therefore needs the ladder centre to follow the preamplifier common mode to about 1 mV at each corner and over the range of levels.

## Load on the preamplifier

Each input is the gate of a saturated 48 um2 device, about 270 fF. Seven comparators put about 1.9 pF on each preamplifier output, a static load that does not depend on the clock, so this cell sets most of the preamplifier pole (75k against about 2 pF). The inputs were doubled from 24 um2 to bring the code-1 sigma under 1 dB (`runs/attempts/code1_h_sigma.md`). The offset fell from 2.06 to 1.29 mV sigma, and the settle row moved from 0.60 to 0.80 us at typical and from 0.70 to 0.90 us at slow_cold. At the crossing ff, 1.62 V, 85 C with resistors high the preamplifier output needs about 1 us to reach 95 % of a step (`runs/crossings/summary.md`).

## Noise

Stages 1 and 2 are static, so ngspice's .noise applies to them directly. With clk low and the inputs at vdd - 0.5 V, the noise at `gain_p` - `gain_n` referred to the input differential is:

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| density at 10 kHz (nV per root Hz) | 275 | 248 | 293 |
| density at 1 MHz (nV per root Hz) | 200 | 181 | 214 |
| input-referred, 1 kHz to 5 MHz (uV rms) | 436 | 395 | 467 |
| output noise over the DC gain, 1 kHz to 1 GHz (uV rms) | 354 | 288 | 427 |

The table above was made before the noise bench checked that res_high_po makes thermal noise in .noise, which it does in this kit (the bench's resistor check passes at every corner). The noise bench now runs this cell with clk low at the preamplifier's common mode and counts its four input devices, the signal pair and the reference pair, as the specification's row names them. With the 24 um2 inputs they gave 445 uV rms at the input over 1 kHz to 5 MHz at typical, about 220 uV each, and the whole continuous path 489 uV. With the 48 um2 inputs the four devices give 348 uV (`runs/attempts/noise.md`, attempt 3). This is a large part of the noise row's miss (`runs/attempts/noise.md`).

## Supply current

In the bench at vcm = vdd - 0.4 V the cell draws 4.38 uA at typical, and 4.07 uA at the preamplifier common mode of vdd - 0.5 V. Stage 1 takes 2.6 uA, stage 2 0.67 uA and the latch with its SR latch the rest, about 0.8 uA. Seven comparators draw about 29 uA at typical. The stage-1 current buys the overdrive that sets the common-mode rejection, and halving it would cost about 30 % of that rejection. Both resistor tails make the current follow the input common mode, hence 2.8 uA at slow_cold and 5.5 uA at fast_hot.

## Not run

- Mismatch at slow_cold and fast_hot, and at a large level.
- Layout and extraction. The cell is a schematic with estimated wire loads, and the large stage-1 loads (2 x 830 um2) and the input devices need a common-centroid placement that is not drawn.

The front results above were made with an earlier preamplifier, ladder and bias. With the present chain the thresholds bench finds no wrong decision at any corner, and the offsets bench gives this cell's offset a sigma of 1.29 mV over its 30 samples at typical and 27 C with the 48 um2 inputs (`runs/attempts/code1_h_sigma.md`, attempt 3).
