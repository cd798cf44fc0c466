# QUOSAM

QUOSAM is a signal-amplitude monitor IP for the receive path of an optical-link chip on SKY130. It taps an intermediate stage of the limiting amplifier and reports a 3-bit strength code and a loss-of-signal flag. Its lowest threshold is 40 mV peak, held to a 1 dB mismatch sigma with no trim. The range pin moves all seven thresholds 6 dB up, from 40 to 159 mV peak (range H) to 80 to 318 mV peak (range L). The thresholds are for a sine; PRBS7 of the same peak trips lower, see the datasheet.

The tap is AC-coupled into a pair of cascaded CMOS inverters biased at the edge of turn-on. The first inverter's NMOS rectifies, so its average output moves with the square of a small amplitude and nearly linearly above about 100 mV. The second inverter amplifies that average through a resistor ratio. An identical pair with no signal is the reference. A degenerated, resistor-loaded preamplifier amplifies the difference, and seven four-input comparators with StrongARM latches hold it against tap pairs of a res_high_po ladder. Logic bubble-corrects the thermometer code, counts it and filters the loss-of-signal flag.

```
        first inverter                         second inverter
tap ─┤├─ g ─► M1 NMOS at its edge, Rs ∥ Cs  ─ d1 ─► M5 NMOS at its edge over Rs2  ─ d2 ─ SF ─ R-Cd ─ det_out ─►┌────────┐─ pre_p ─►┌─────────────┐
   Cc  │ Rg   M2 PMOS switch, RL1, level diode  C1   M4 PMOS switch, RL2                                          │preamp  │          │7 comparators│─► logic ─► code[2:0]
       vb                                                                                                      │Rdeg, RL│─ pre_n ─►│four inputs, │     (bubble,  ─► los
vss ─┤├─ gr ─► the same pair, no signal ─────────────────────────────────────── SF ─ R-Cd, slow ─ rep_out ─►└────────┘          │StrongARM    │◄─ clk  LOS)
                                                                                                        refp, refn[6:0] ─►└─────────────┘
bias: level branch (copies of RL1, the diode, M5 and Rs2) ─ vb;  tail branch, one Vgs over RB ─ ntail;  ladder, ten pairs about the preamplifier common mode ◄─ range_l
```

## Results

The detector, bias and preamplifier are drawn in Magic Tcl and simulated from their extracted layouts (capacitance only, fingers and segments merged, `doc/layout.md`), and the ladder and comparators as schematics with estimated wire loads. Every figure below comes from `signoff run signoff/quosam.toml` as `make check` ran it from `.ci/run` on a clean clone in a new folder, with `../shared` beside it and an empty HOME, at commit 05ab22c, which ended SIGNOFF PASS with the lock compared (its table is kept in `runs/signoff/table.md`). Every row has the value of the clean-clone run at 2499b32 except noise and noise_stretch, whose bench now holds its slope levels until the chain has settled (`doc/failures/crossing-noise.md`). signoff's table marks a row "on the schematic" wherever its bench holds an undrawn cell. The model rows come from the real-number model, whose parameters the model bench takes from block runs of the same core at the same corner (`doc/quosam_model.md`). The flow rows come from the routed logic. The four threshold rows are judged with a sine, from the chain's curve at 1 GHz and the comparators' decisions at 200 MHz. A dash is a corner at which the specification does not hold the row.

| Row | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| code1_h_error, range H code 1 from 40.0 mV | 2.5 dB | 0.08 dB | 1.56 dB | 0.99 dB | extracted core |
| code1_l_error, range L code 1 from 79.8 mV | 2.5 dB | 0.09 dB | 1.41 dB | 1.01 dB | extracted core |
| thresholds_h_error, worst of seven, range H | 1 dB | 0.12 dB | - | - | extracted core |
| thresholds_l_error, worst of seven, range L | 1 dB | 0.15 dB | - | - | extracted core |
| code1_h_sigma, 30 samples, one draw at 27 and 85 C | 1 dB | 0.72 dB at 27 C, 0.72 dB at 85 C | - | - | extracted core |
| noise, 1 kHz to 5 MHz at the input | 0.4 mV rms | 0.28 mV | 0.20 mV | 0.37 mV | extracted core, estimate from .noise |
| settle, code 0 to 4 and back at 200 MHz | 1 us | 0.695 us | 0.895 us | 0.695 us | extracted core, read every 100 ns |
| cin at 1 GHz | 250 fF | 236 fF | 241 fF | 232 fF | extracted core |
| idd, clocked at 10 MHz, worst of no input and 400 mV | 100 uA | 94.1 uA | - | - | extracted core |
| codes_typical, code at each nominal window middle | 0 | 0 | - | - | extracted core |
| function, order and missing codes with a sine, LOS | 0 | 0 | 0 | 0 | extracted core |
| model_agreement, model against transistors on both code-1 thresholds | 0.5 dB | 0.26 dB | 0.26 dB | 0.22 dB | model against the extracted core |
| logic_bench, failures of the self-checking logic bench | 0 | 0 | - | - | RTL in Icarus |
| logic_reset, unknown outputs after reset in Icarus | 0 | 0 | - | - | RTL in Icarus |
| flow_violations, routed logic | 0 | 0 | - | - | routed logic |
| flow_setup, slow and fast, 5 % derate | 0 ns or more | 39.86 ns | - | - | routed logic |
| flow_hold, slow and fast, 5 % derate | 0 ns or more | 0.23 ns | - | - | routed logic |
| flow_derate | 5 % or more | 5 % | - | - | routed logic |
| thresholds_decisions (own row), wrong comparator decisions at the limits | 0 | 0 | 0 | 0 | extracted core |
| code7_l (own row), range L code 7 with a 200 MHz sine | 380 mV | 320.6 mV | 292.6 mV | 344.6 mV | extracted core |
| function_prbs7 (own row), order and missing codes with PRBS7 | 0 | 0 | 0 | 0 | extracted core |
| startup_hold (own row), code 0 and los asserted at the end of a 25 us hold after a ramp, no input | 0 | 0 | 0 | 0 | extracted core, RTL through d_cosim |
| supply_step (own row), code 0 and los asserted for 2 us after a +50 mV step, no input | 0 | 0 | 0 | 0 | extracted core, RTL through d_cosim |
| startup_signal (own row), flags and code 3 after a ramp with a code-3 level | 0 | 0 | 0 | 0 | extracted core, RTL through d_cosim |
| model_code1_h (own row), model's range H code 1 | 30.0 to 53.3 mV | 40.3 mV | 33.4 mV | 44.9 mV | model, block runs of the extracted core |
| model_code1_l (own row), model's range L code 1 | 59.9 to 106.4 mV | 83.0 mV | 69.7 mV | 92.2 mV | model, block runs of the extracted core |
| model_sweeps (own row), falling, skipped or unreached codes | 0 | 0 | 0 | 0 | model, block runs of the extracted core |
| flatness (stretch), spread from 200 MHz to 1.25 GHz | 0.5 dB | 0.05 dB | - | - | extracted core |
| noise_stretch (stretch) | 0.25 mV rms | 0.28 mV | 0.20 mV | 0.37 mV | extracted core |

| Row | Status |
|---|---|
| every locked and own row | met on the extracted core in this run |
| noise at the three crossings (`make crossings`, outside CI) | met, 0.23, 0.34 and 0.21 mV at ss_cold_rc_low, ff_hot_low_supply and tt_cold_high_supply; the noise bench fails unless its slope agrees within 2 % with the same levels held twice as long (`runs/crossings/summary.md`, `doc/failures/crossing-noise.md`) |
| code1_h_sigma | met, 0.72 dB at 27 and 85 C extracted, against the 0.8 dB target. Attempt 6 brought it to 0.61 and 0.62 dB on the schematic (`runs/attempts/code1_h_sigma.md`). The extracted netlist draws other samples from the same seeds, and the detector's share is 0.66 and 0.68 dB (`doc/quosam_det.md`) |
| noise | met after attempt 6, with 0.37 mV at fast_hot. The plan's 0.35 mV target is not reached: at fast_hot the detector side gives 289 uV, the preamplifier 172 uV and comparator 1 116 uV at the input (`runs/attempts/noise.md` holds the attempts on the schematic) |
| supply step on a code-3 level (record, no row) | the code reads 2 and 1 for 12 reads at typical and slow_cold and 14 at fast_hot after a +50 mV step, and is still 1 when the record ends 2 us later (`doc/failures/supply-step.md`) |
| transistor sweeps (`make sweeps`, outside CI) | recorded on the extracted core at typical, no falling, skipped or unreached code and no bubble, and the same code as the model at 172 of 184 points (`runs/sweeps/sweeps.txt`, `doc/datasheet.md`) |

The drawn blocks' own configurations ended SIGNOFF PASS in the same run, with DRC, LVS, extraction and their own rows on Magic's netlists: the detector's input capacitance 235, 239 and 232 fF, the bias's start-up 6.2, 7.4 and 6.0 us and the preamplifier's gain 2.20, 2.42 and 2.15 (typical, slow_cold, fast_hot). Four planted faults were caught in the run: the flag asserting at the seventh sample (logic_bench, 172 failures), the ladder's centre resistors at their neighbours' length, which moves the model's range H code-1 threshold from 40.3 to 20.2 mV at typical (model_code1_h), the replica's Cc on the tap (cin of quosam_det, 616 to 647 fF) and a missing via2 in the preamplifier (LVS of quosam_preamp).

At typical the whole circuit reads every nominal code window of both ranges, asserts the loss-of-signal flag after eight samples at zero input and releases it at code 2, and follows a range change. After a supply ramp the bias holds the filters of vb and of the replica bypassed until its start signal falls, 13.3 us after the start of the ramp at typical, 21.3 us at slow_cold and 9.4 us at fast_hot (startup bench). The start-up benches hold for 25 us and fail unless the signal falls at least 1 us before the hold ends (`doc/failures/start-signal-finger-width.md`). The detector, bias and preamplifier are described in `doc/quosam_det.md`, their layouts in `doc/layout.md`, the comparators in `doc/quosam_cmp.md`, the logic with its bench and flow in `doc/quosam_logic.md` and the model in `doc/quosam_model.md`. The datasheet is `doc/datasheet.md`.

## Supply current

Each block's current at typical with no input, clocked at 10 MHz, from `signoff sim benches/records.toml block_currents --corner typical` (`runs/design/block_currents_typical.txt`, extracted core). The clock and logic are the rest of the supply row's 93.1 uA at no input. The supply row takes the worse of no input and 400 mV, where the detector draws about 1 uA more.

| Block | Current |
|---|---|
| bias | 10.6 uA |
| detector and replica | 27.5 uA |
| preamplifier | 18.9 uA |
| ladder | 9.4 uA |
| comparator 1 | 13.7 uA |
| comparators 2 to 7 | 10.4 uA |
| clock and logic | 2.6 uA |
| supply row, no input and 400 mV | 93.1 and 94.1 uA |

## Set-up and the two commands

The project needs the machine's EDA tools (ngspice, xschem, Magic, Netgen, Yosys with read_slang, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME`), the sky130A kit under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every row. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`.

| Command | What it does |
|---|---|
| `make whole` | builds the netlists and the logic from source and runs the four whole-circuit benches (whole, prbs7, startup, startup_signal) at typical, printing the codes read, the thresholds found and the error counts |
| `make check` | the test command: builds, runs the pytest suite, runs `signoff run` whole on every configuration in `signoff/`, and prints `signoff/pending` |

`make` creates `build/venv` with the Python packages that the benches and tests import. `.ci/run` installs what else is missing from Debian's packages, runs `make clean` and then `make check`, and passes with an empty HOME. While designing, `make bench BENCH=thresholds CORNER=typical` runs one bench at one corner. `make sweeps` records the transistor sweeps of both ranges with the sine and PRBS7 in `runs/sweeps/`, and `make datasheet-plots` remakes the datasheet's curves (`doc/datasheet.md`). `make dr2` records the detector and bias over temperature in `runs/dr2/`, and `make design` the operating points, staircases, step and comparator 1's common-mode records in `runs/design/` that the block notes use. `scripts/ladder_fit.py` refits the ladder's string to a thresholds log at typical.

## CPU time per bench

Time of one run of each bench, read from the file times of the clean-clone sign-off run at commit 05ab22c. Up to eight runs shared eight cores and each ngspice run uses one thread. The thresholds bench runs its curve and its two ranges' decisions three at a time, and the flatness curves and the model's two laws run two at a time, so their CPU time is larger than the time given. The offsets bench runs once for each of its 60 samples. The limit is each bench's `minutes` in `signoff/quosam.toml`.

| Bench | Limit | typical | slow_cold | fast_hot | Runs in a sign-off run | Time in a sign-off run |
|---|---|---|---|---|---|---|
| thresholds | 20 min | 4.0 min | 2.2 min | 2.2 min | 3 | 8.5 min |
| offsets | 10 min | 32 s a sample, 58 s at most | - | - | 60 | 31.6 min |
| noise | 10 min | 1.9 min | 1.9 min | 1.9 min | 3 | 5.6 min |
| settle | 20 min | 3.8 min | 4.0 min | 4.0 min | 3 | 11.8 min |
| cin | - | under 1 s | under 1 s | under 1 s | 3 | under 0.1 min |
| supply | 20 min | 2.9 min | - | - | 1 | 2.9 min |
| whole | 25 min | 9.7 min | 9.5 min | 9.1 min | 3 | 28.3 min |
| prbs7 | 10 min | 4.2 min | 3.7 min | 3.4 min | 3 | 11.2 min |
| startup | 25 min | 5.6 min | 5.6 min | 5.6 min | 3 | 16.8 min |
| startup_signal | 25 min | 9.1 min | 8.6 min | 8.7 min | 3 | 26.4 min |
| flatness | 10 min | 2.3 min | - | - | 1 | 2.3 min |
| model | 15 min | 4.2 min | 4.3 min | 3.9 min | 3 | 12.5 min |
| logic, reset | 5 min | under 5 s | - | - | 2 | under 0.1 min |
| flow | 10 min | 1.7 min | - | - | 1 | 1.7 min |

The spec check took 1485 s on eight cores for 160 minutes of runs, and the two planted faults it reruns 198 s more, mostly the ladder fault's model bench at each corner. The whole of `.ci/run`, build included, took 29 minutes and 178 minutes of CPU. That is over the 150 minutes that a machine with two cores allows within CI's time. The noise bench takes 4.3 minutes more than at 2499b32, because it runs its slope staircase twice, at its own holds and twice as long. Every bench took under a third of its limit except prbs7 (4.2 of 10 minutes), whole (9.7 of 25) and startup_signal (9.1 of 25). The last two took 7.9 and 6.6 minutes in the run at 2499b32, with the same circuit and benches. The clean-clone run at d8328c4, with the schematics and the same benches, took 331 minutes of CPU on a slower machine, so run times differ about twofold from one machine to the next (`doc/failures/bench-time-out.md`).

The whole bench was split earlier (DR-22): `whole` keeps the sine staircase and every code through d_cosim, `prbs7` the PRBS7 staircase, `startup` the ramp with no input, the supply step and the step on a code-3 level, and `startup_signal` the ramp with a code-3 level present. The ramps run with the RTL through d_cosim, because their 25 us hold with the cell netlist would take three times as long; the settle and supply benches run the cell netlist. The two start-up benches take 43 of the 160 minutes, and their hold follows from the bias start signal's delay (21.3 us at slow_cold); a shorter delay would shorten both.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: quosam_det, quosam_bias, quosam_preamp, quosam_ladder, quosam_cmp (comparators 2 to 7), quosam_cmp_code1 (comparator 1), with symbols |
| spice/ | levels above: quosam_front (analog chain), quosam (chain and logic), the d_cosim wrapper of the logic |
| rtl/ | the logic in SystemVerilog, and the real-number model that runs it |
| tb/ | the logic's self-checking bench, its Icarus reset test and the model's sweep bench |
| flow/ | the stock OpenROAD flow's configuration and constraints for quosam_logic on sky130hd |
| layout/ | Magic Tcl scripts that draw the detector, bias and preamplifier |
| benches/ | the sign-off benches and the records configuration. Every circuit is an ngspice deck here, with its parameter defaults, and a command bench runs decks with changed parameters and with the stimulus and measure lines that it writes beside them. `probes.inc` names the inner nodes and devices that benches read |
| quosam/ | measurement code: ngspice readers, threshold finder, noise referral, offset shares, the model's fits, the extracted-netlist reducer, the deck runner and stimulus data |
| tests/ | pytest suite, with the inputs it writes in tests/cases/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, block notes (detector, bias and preamplifier; comparator; logic; model; layout), and one note per design failure in doc/failures/ |
| runs/ | records of runs: DR-2 over temperature, design records, crossings, the last sign-off run, attempts on rows not met |
