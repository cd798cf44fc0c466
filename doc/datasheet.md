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
| Code 1 with 1.25 Gb/s PRBS7 | range H 28.8, 23.7 and 32.0 mV peak, range L 58.4, 48.7 and 64.9 mV peak (typical, slow_cold, fast_hot), against 39.9, 32.9 and 44.3 and 79.5, 66.7 and 88.7 mV with a 1 GHz sine: where the chain crosses pairs 0 and 3, schematic, model bench of the clean-clone sign-off run at 35adb48 |
| Corners held | typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high), fast_hot (ff, 1.98 V, 85 C, resistors and capacitors low) |

The code needs up to about 20 us after the supply ramp (19 us at slow_cold, 12 us at typical, schematic): the bias charges the tail gates and the coupling capacitors, and its start signal keeps the filters of vb and of the replica bypassed until both have settled.

## Results

The detector, bias and preamplifier have since been resized on the schematic for the code-1 sigma and noise rows, and their layouts wait to be drawn again. The README's results give this round's figures, from the schematic. The table below is of the earlier extracted core and is brought to the redrawn core with the layouts.

Source: E is the extracted core (detector, bias and preamplifier drawn and extracted, ladder and comparators as schematics with estimated wire loads), M the real-number model with parameters from block runs of the same core at the same corner, L the routed logic. The threshold rows are judged with a sine, from the chain's curve at 1 GHz and the comparators' decisions at 200 MHz. Every figure is from the clean-clone sign-off run at commit 0819c19 (its table is `runs/signoff/table.md` as committed at 439b9a9) unless it names another run.

| Figure | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Range H code-1 threshold | 40.0 mV within 2.5 dB | +0.29 dB | 1.33 dB | 1.36 dB | E |
| Range L code-1 threshold | 79.8 mV within 2.5 dB | +0.29 dB | 1.20 dB | 1.31 dB | E |
| Worst of seven thresholds, range H and L | 1 dB | 0.31 and 0.35 dB | - | - | E |
| Wrong comparator decisions at 1 dB either side (typical) and 2.5 dB either side of code 1 | 0 | 0 | 0 | 0 | E |
| Sigma of the range H code-1 threshold, 30 samples at 27 and 85 C | 1 dB | 1.22 and 1.23 dB, not met | - | - | E |
| Input-referred noise, 1 kHz to 5 MHz, estimate from .noise | 0.4 mV rms | 0.59 mV, not met | 0.42 mV, not met | 0.78 mV, not met | E |
| Code settling, code 0 to 4 and back at 200 MHz | 1 us | 0.795 us | 0.995 us | 0.695 us | E |
| Input capacitance at 1 GHz | 250 fF | 237 fF | 243 fF | 233 fF | E |
| Supply current, 10 MHz clock, worst of no input and 400 mV | 100 uA | 92.5 uA | - | - | E |
| Wrong codes at each nominal window middle | 0 | 0 | - | - | E |
| Order, missing codes and flag errors, sine and PRBS7 | 0 | 0 | 0 | 0 | E |
| Range L code-7 threshold, 200 MHz sine | 380 mV | 326.7 mV | 296.7 mV | 354.6 mV | E |
| Threshold spread, 200 MHz to 1.25 GHz (stretch) | 0.5 dB | 0.06 dB | - | - | E |
| Model against transistors, both code-1 thresholds | 0.5 dB | 0.21 dB | 0.23 dB | 0.19 dB | M and E |
| Model's code-1 thresholds, range H and L | 30.0 to 53.3 and 59.9 to 106.4 mV | 41.2 and 84.6 mV | 34.2 and 71.6 mV | 46.8 and 94.9 mV | M |
| Model sweeps: falling, skipped or unreached codes | 0 | 0 | 0 | 0 | M |
| Logic bench failures, unknown outputs after reset | 0 | 0 and 0 | - | - | RTL |
| Routed logic: violations, setup and hold slack at slow and fast with a 5 % derate | 0, 0 ns, 0 ns | 0, 39.86 ns, 0.23 ns | - | - | L |

The sigma and noise rows are not met after three recorded attempts each (`runs/attempts/`). The detector and replica alone give 0.73 dB of sigma, set by the rectifier's area, which the input-capacitance row bounds. The noise needs about four times the detector's and followers' current, beyond the supply row.

Each drawn block also passes DRC, LVS and its own row in its own configuration: input capacitance of the detector alone 236, 241 and 232 fF, bias start-up 5.0, 5.2 and 4.9 us, preamplifier gain 2.19, 2.34 and 2.15 (typical, slow_cold, fast_hot, Magic's netlists).

## Curves

The chain output against a 1 GHz sine, with the ten ladder pairs (`runs/datasheet/model_typical.txt`, extracted core, typical). A comparator fires where the output crosses its pair.

![chain output and pairs](datasheet_chain.png)

The code against amplitude in 0.5 dB steps at typical. The line is the model, the points are the front and its comparators as transistors (`runs/sweeps/sweeps.txt`, `make sweeps`, sine at 200 MHz and PRBS7 at 1.25 Gb/s, the code being the count of comparators at 1 in the decision read 1.025 us after each step; each sweep runs as two halves, each starting from zero input). The model's sine law is fitted at 1 GHz, which the spread row puts within 0.06 dB of 200 MHz.

![code against amplitude](datasheet_codes.png)

The transistor sweeps have no falling, skipped or unreached code and no bubble (`make sweeps` at typical, 27 minutes on eight cores). Model and transistors give the same code at 167 of the 184 points. At the other 17 the transistors already read the next code one 0.5 dB step before the model, at the upper thresholds of each sweep, where the model sits 0.2 dB high (`quosam_model.md`).

The code-1 threshold errors over the corners, from the sign-off run.

![threshold error over corners](datasheet_errors.png)

The drawn blocks are in `layout_quosam_det.png`, `layout_quosam_bias.png` and `layout_quosam_preamp.png`, with notes in `layout.md`. `make datasheet-plots` remakes the three curves above from the records named with them.

## Supply current and input capacitance

The circuit draws 92.5 uA at typical with a 10 MHz clock, the worse of no input and 400 mV (87.9 uA without input). The seven comparators take about 29 uA, the preamplifier 19 uA and the ladder 9 uA, which runs at one preamplifier half's current so that its centre follows the preamplifier's common mode. The tap sees 237 fF at 1 GHz at typical, with the coupling capacitor at 28 um square so that its bottom plate keeps the row at slow_cold (`failures/cin-plate.md`).

## Later work: trim toward a 10 mV first threshold

A first threshold at 10 mV puts the detector 12 dB lower on its square law, so the chain output at code 1 falls by 24 dB, to about 1.3 mV. The untrimmed sigma is already 1.2 dB at 40 mV, and at 10 mV the same offsets would move the threshold by several dB. An on-chip trim needs a current DAC on the replica's level (or on the ladder's pair 0) with a range of a few millivolts at the chain output and steps well under the noise, about 50 uV. A calibration at power-up, with the tap muted and comparator 1 toggling, would set it. The noise row would then bind: at 10 mV the square law's slope is four times smaller than at 40 mV, so the same chain noise refers to four times more input noise, and the noise is already over its row at 40 mV.
