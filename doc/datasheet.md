# QUOSAM datasheet

QUOSAM monitors the signal amplitude at a tap of an optical receiver's limiting amplifier on SKY130. It reports a 3-bit strength code and a loss-of-signal flag. Its seven thresholds sit at 40 mV peak and every 2 dB above it in range H, and 6 dB higher in range L, all untrimmed. They are given for a sine. PRBS7 of the same peak carries twice the sine's power, and the detector, square-law at code 1, trips about 2.8 dB lower with it (Operating conditions).

The tap is AC-coupled into two cascaded CMOS inverters biased at the edge of turn-on. Their average output moves with the square of a small amplitude and nearly linearly above about 100 mV. An identical pair with no signal is the reference, a degenerated preamplifier amplifies the difference, and seven four-input comparators with StrongARM latches hold it against tap pairs of a res_high_po ladder. The logic bubble-corrects the thermometer code and filters the loss-of-signal flag.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| tap | in | amplifier tap, AC-coupled inside, driven through 50 ohm |
| clk | in | 10 MHz; comparators decide on the rising edge, the logic samples on the falling edge |
| range_l | in | 0 for range H, 1 for range L (thresholds 6 dB higher) |
| rst_n | in | asynchronous reset, active low: code 0 and los 1 |
| code2, code1, code0 | out | strength code, the count of thresholds exceeded |
| los | out | asserts after eight samples at code 0, deasserts at code 2 or above |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Input | sine from 200 MHz to 1.25 GHz, or 1.25 Gb/s PRBS7, up to 400 mV peak; the thresholds hold for the sine |
| Code 1 with 1.25 Gb/s PRBS7 | range H 28.7, 23.4 and 32.0 mV peak, range L 61.2, 51.2 and 67.9 mV peak (typical, slow_cold, fast_hot), against 40.3, 33.4 and 44.9 and 83.0, 69.7 and 92.2 mV with a 1 GHz sine: the model, with its laws from block runs of the extracted core, model bench of the clean-clone sign-off run at 2499b32 |
| Corners held | typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high), fast_hot (ff, 1.98 V, 85 C, resistors and capacitors low) |

The code needs up to about 22 us after the supply ramp (21.3 us at slow_cold, 13.3 us at typical, 9.4 us at fast_hot, extracted core): the bias charges the tail gates and the coupling capacitors, and its start signal keeps the filters of vb and of the replica bypassed until both have settled.

## Results

Source: E is the extracted core (detector, bias and preamplifier drawn and extracted, ladder and comparators as schematics with estimated wire loads), M the real-number model with parameters from block runs of the same core at the same corner, L the routed logic. The threshold rows are judged with a sine, from the chain's curve at 1 GHz and the comparators' decisions at 200 MHz. Every figure is from the clean-clone sign-off run at commit 05ab22c (its table is `runs/signoff/table.md`) unless it names another run.

| Figure | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Range H code-1 threshold | 40.0 mV within 2.5 dB | 0.08 dB | 1.56 dB | 0.99 dB | E |
| Range L code-1 threshold | 79.8 mV within 2.5 dB | 0.09 dB | 1.41 dB | 1.01 dB | E |
| Worst of seven thresholds, range H and L | 1 dB | 0.12 and 0.15 dB | - | - | E |
| Wrong comparator decisions at 1 dB either side (typical) and 2.5 dB either side of code 1 | 0 | 0 | 0 | 0 | E |
| Sigma of the range H code-1 threshold, 30 samples at 27 and 85 C | 1 dB | 0.72 and 0.72 dB | - | - | E |
| Input-referred noise, 1 kHz to 5 MHz, estimate from .noise | 0.4 mV rms | 0.28 mV | 0.20 mV | 0.37 mV | E |
| Code settling, code 0 to 4 and back at 200 MHz | 1 us | 0.695 us | 0.895 us | 0.695 us | E |
| Input capacitance at 1 GHz | 250 fF | 236 fF | 241 fF | 232 fF | E |
| Supply current, 10 MHz clock, worst of no input and 400 mV | 100 uA | 94.1 uA | - | - | E |
| Wrong codes at each nominal window middle | 0 | 0 | - | - | E |
| Order, missing codes and flag errors, sine and PRBS7 | 0 | 0 | 0 | 0 | E |
| Range L code-7 threshold, 200 MHz sine | 380 mV | 320.6 mV | 292.6 mV | 344.6 mV | E |
| Code 0 and flag asserted after a supply ramp and after a +50 mV step, no input | 0 | 0 | 0 | 0 | E |
| Flags and code 3 after a supply ramp with a code-3 level | 0 | 0 | 0 | 0 | E |
| Threshold spread, 200 MHz to 1.25 GHz (stretch) | 0.5 dB | 0.05 dB | - | - | E |
| Input-referred noise (stretch) | 0.25 mV rms | 0.28 mV, not met | 0.20 mV | 0.37 mV, not met | E |
| Model against transistors, both code-1 thresholds | 0.5 dB | 0.26 dB | 0.26 dB | 0.22 dB | M and E |
| Model's code-1 thresholds, range H and L | 30.0 to 53.3 and 59.9 to 106.4 mV | 40.3 and 83.0 mV | 33.4 and 69.7 mV | 44.9 and 92.2 mV | M |
| Model sweeps: falling, skipped or unreached codes | 0 | 0 | 0 | 0 | M |
| Logic bench failures, unknown outputs after reset | 0 | 0 and 0 | - | - | RTL |
| Routed logic: violations, setup and hold slack at slow and fast with a 5 % derate | 0, 0 ns, 0 ns | 0, 39.86 ns, 0.23 ns | - | - | L |

At the three crossings that the sign-off corners leave out, every block bench stays within the specification. The noise is 0.23 mV at slow process, 1.62 V and -40 C, 0.34 mV at fast process, 1.62 V and 85 C, and 0.21 mV at typical process, 1.98 V and -40 C (`runs/crossings/summary.md`, extracted core).

Each drawn block also passes DRC, LVS and its own row in its own configuration: input capacitance of the detector alone 235, 239 and 232 fF, bias start-up 6.2, 7.4 and 6.0 us, preamplifier gain 2.20, 2.42 and 2.15 (typical, slow_cold, fast_hot, Magic's netlists).

## Curves

The chain output against a 1 GHz sine, with the ten ladder pairs (`runs/datasheet/model_typical.txt`, extracted core, typical). A comparator fires where the output crosses its pair.

![chain output and pairs](datasheet_chain.png)

The code against amplitude in 0.5 dB steps at typical. The line is the model, the points are the front and its comparators as transistors, with the drawn blocks extracted (`runs/sweeps/sweeps.txt`, `make sweeps` on the layouts of 2499b32, sine at 200 MHz and PRBS7 at 1.25 Gb/s, the code being the count of comparators at 1 in the decision read 1.025 us after each step; each sweep runs as two halves, each starting from zero input). The model's sine law is fitted at 1 GHz, which the spread row puts within 0.05 dB of 200 MHz.

![code against amplitude](datasheet_codes.png)

The transistor sweeps have no falling, skipped or unreached code and no bubble (`make sweeps` at typical, 28 minutes on eight cores). Model and transistors give the same code at 172 of the 184 points. At the other 12 the transistors already read the next code one 0.5 dB step before the model: five in range H with PRBS7, six in range L with PRBS7 and range L's code 1 with the sine, where the model sits up to 0.3 dB high (`quosam_model.md`).

The code-1 threshold errors over the corners, from the sign-off run.

![threshold error over corners](datasheet_errors.png)

The drawn blocks are in `layout_quosam_det.png`, `layout_quosam_bias.png` and `layout_quosam_preamp.png`, with notes in `layout.md`. `make datasheet-plots` remakes the three curves above from the records named with them.

## Supply current and input capacitance

The circuit draws 94.1 uA at typical with a 10 MHz clock, the worse of no input and 400 mV (93.1 uA without input). The seven comparators take about 24 uA, the preamplifier 19 uA and the ladder 9 uA, which runs at one preamplifier half's current so that its centre follows the preamplifier's common mode (`runs/design/block_currents_typical.txt`). The tap sees 236 fF at 1 GHz at typical. Most of it is the coupling capacitor in series with the rectifier's gate, and the layout adds the top plate's overlap of its bottom plate, which Magic reports beside the MIM device (`layout.md`).

## Later work: trim toward a 10 mV first threshold

A first threshold at 10 mV puts the detector 12 dB lower on its square law, so the chain output at code 1 falls by 24 dB, to about 1.4 mV. The untrimmed sigma is 0.72 dB at 40 mV, and at 10 mV the same offsets would move the threshold by several dB. An on-chip trim needs a current DAC on the replica's level (or on the ladder's pair 0) with a range of a few millivolts at the chain output and steps well under the noise, about 50 uV. A calibration at power-up, with the tap muted and comparator 1 toggling, would set it. The noise row would then bind: at 10 mV the square law's slope is four times smaller than at 40 mV, so the same chain noise refers to four times more input noise, and at 40 mV the noise already takes 0.38 of its 0.4 mV at fast_hot.
