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

The detector, bias and preamplifier were resized on the schematic for the two rows on the main figure, the code-1 sigma and the noise, after their layouts had been drawn, and the comparator became two cells. Until those layouts are drawn again, every analog block is simulated as a schematic with estimated wire loads, including the rows that the specification judges on the extracted core (both code-1 thresholds and the input capacitance). The earlier extracted core's figures are kept in `runs/attempts/` and in the datasheet. Every figure below comes from `signoff run signoff/quosam.toml` as `make check` ran it from `.ci/run` on a clean clone in a new folder, with `../shared` beside it and an empty HOME, at commit d8328c4, which ended SIGNOFF PASS with the lock compared (its table is kept in `runs/signoff/table.md`). Earlier clean-clone runs of this round with the same circuits (d757032, 53f62ec, 2b59d69, 35adb48 and f76623b) gave the same values to the last digit, except the supply row, whose bench now runs with ngspice's default reltol and a 100 ps step (94.05 uA before, `doc/failures/bench-time-out.md`). The model rows come from the real-number model, whose parameters the model bench takes from block runs of the same schematic at the same corner (`doc/quosam_model.md`). The flow rows come from the routed logic. The four threshold rows are judged with a sine, from the chain's curve at 1 GHz and the comparators' decisions at 200 MHz. A dash is a corner at which the specification does not hold the row.

| Row | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| code1_h_error, range H code 1 from 40.0 mV | 2.5 dB | 0.01 dB | 1.66 dB | 0.89 dB | schematic, judged extracted by the specification |
| code1_l_error, range L code 1 from 79.8 mV | 2.5 dB | 0.02 dB | 1.51 dB | 0.90 dB | schematic, judged extracted by the specification |
| thresholds_h_error, worst of seven, range H | 1 dB | 0.03 dB | - | - | schematic |
| thresholds_l_error, worst of seven, range L | 1 dB | 0.02 dB | - | - | schematic |
| code1_h_sigma, 30 samples, one draw at 27 and 85 C | 1 dB | 0.61 dB at 27 C, 0.62 dB at 85 C | - | - | schematic |
| noise, 1 kHz to 5 MHz at the input | 0.4 mV rms | 0.30 mV | 0.24 mV | 0.38 mV | schematic, estimate from .noise |
| settle, code 0 to 4 and back at 200 MHz | 1 us | 0.595 us | 0.795 us | 0.595 us | schematic, read every 100 ns |
| cin at 1 GHz | 250 fF | 209 fF | 213 fF | 205 fF | schematic with wire estimates, judged extracted by the specification |
| idd, clocked at 10 MHz, worst of no input and 400 mV | 100 uA | 93.9 uA | - | - | schematic |
| codes_typical, code at each nominal window middle | 0 | 0 | - | - | schematic |
| function, order and missing codes with a sine, LOS | 0 | 0 | 0 | 0 | schematic |
| model_agreement, model against transistors on both code-1 thresholds | 0.5 dB | 0.27 dB | 0.28 dB | 0.22 dB | model against the schematic |
| logic_bench, failures of the self-checking logic bench | 0 | 0 | - | - | RTL in Icarus |
| logic_reset, unknown outputs after reset in Icarus | 0 | 0 | - | - | RTL in Icarus |
| flow_violations, routed logic | 0 | 0 | - | - | routed logic |
| flow_setup, slow and fast, 5 % derate | 0 ns or more | 39.86 ns | - | - | routed logic |
| flow_hold, slow and fast, 5 % derate | 0 ns or more | 0.23 ns | - | - | routed logic |
| flow_derate | 5 % or more | 5 % | - | - | routed logic |
| thresholds_decisions (own row), wrong comparator decisions at the limits | 0 | 0 | 0 | 0 | schematic |
| code7_l (own row), range L code 7 with a 200 MHz sine | 380 mV | 315.2 mV | 286.1 mV | 339.4 mV | schematic |
| function_prbs7 (own row), order and missing codes with PRBS7 | 0 | 0 | 0 | 0 | schematic |
| startup_hold (own row), code 0 and los asserted at the end of a 22 us hold after a ramp, no input | 0 | 0 | 0 | 0 | schematic, RTL through d_cosim |
| supply_step (own row), code 0 and los asserted for 2 us after a +50 mV step, no input | 0 | 0 | 0 | 0 | schematic, RTL through d_cosim |
| startup_signal (own row), flags and code 3 after a ramp with a code-3 level | 0 | 0 | 0 | 0 | schematic, RTL through d_cosim |
| model_code1_h (own row), model's range H code 1 | 30.0 to 53.3 mV | 39.9 mV | 33.1 mV | 44.4 mV | model, block runs of the schematic |
| model_code1_l (own row), model's range L code 1 | 59.9 to 106.4 mV | 82.0 mV | 68.9 mV | 90.9 mV | model, block runs of the schematic |
| model_sweeps (own row), falling, skipped or unreached codes | 0 | 0 | 0 | 0 | model, block runs of the schematic |
| flatness (stretch), spread from 200 MHz to 1.25 GHz | 0.5 dB | 0.05 dB | - | - | schematic |
| noise_stretch (stretch) | 0.25 mV rms | 0.30 mV | 0.24 mV | 0.38 mV | schematic |

| Row | Status |
|---|---|
| every locked and own row | met on the schematic in this run. The rows that the specification judges extracted are met on the schematic only, and stand again when the layouts are drawn (about 29 fF of cin and 0.2 dB of sigma came with extraction last time) |
| code1_h_sigma | met after attempt 6, with 0.62 dB at 85 C against the 0.8 dB target (`runs/attempts/code1_h_sigma.md`) |
| noise | met after attempt 6, with 0.38 mV at fast_hot. The 0.35 mV target is not reached: at fast_hot the detector side gives 307 uV, the preamplifier 170 uV and comparator 1 112 uV at the input, and the rest of the way needs about 27 uA more (`runs/attempts/noise.md`) |
| supply step on a code-3 level (record, no row) | the code reads 2 and 1 for 13 reads at typical and slow_cold and 14 at fast_hot after a +50 mV step, and is still 1 when the record ends 2 us later (`doc/failures/supply-step.md`) |
| transistor sweeps (`make sweeps`, outside CI) | recorded on the earlier extracted core, `runs/sweeps/sweeps.txt`; not rerun on this schematic |

The drawn blocks keep their own configurations, which ended SIGNOFF OPEN in the same run: their layouts are older than their schematics, so LVS, extraction and their own rows (cin of quosam_det, bias_start of quosam_bias) wait for the redraw, each with its reason in `signoff/pending`. DRC passes on all three, and quosam_preamp still extracts and meets preamp_gain. Two planted faults were caught in the run: the flag asserting at the seventh sample (logic_bench, 172 failures) and the ladder's centre resistors at their neighbours' length, which moves the model's range H code-1 threshold from 39.9 to 21.7 mV at typical (model_code1_h). The other two act on the layouts and are listed in `signoff/pending` until the redraw: the replica's Cc on the tap (cin, quosam_det) and a missing via2 in the preamplifier (LVS, quosam_preamp).

At typical the whole circuit reads every nominal code window of both ranges, asserts the loss-of-signal flag after eight samples at zero input and releases it at code 2, and follows a range change. After a supply ramp the bias holds the filters of vb and of the replica bypassed until its start signal falls, 12 us after the start of the ramp at typical and 19 us at slow_cold, and the start-up benches hold for 22 us. The detector, bias and preamplifier are described in `doc/quosam_det.md`, the comparators in `doc/quosam_cmp.md`, the logic with its bench and flow in `doc/quosam_logic.md` and the model in `doc/quosam_model.md`. The datasheet, with the main curves of the earlier extracted core, is `doc/datasheet.md`.

## Supply current

Each block's current at typical with no input, clocked at 10 MHz, from `signoff sim benches/records.toml block_currents --corner typical` (`runs/design/block_currents_typical.txt`, schematic). The clock and logic are the rest of the supply row's 93.1 uA at no input. The supply row takes the worse of no input and 400 mV, where the detector draws about 1 uA more.

| Block | Current |
|---|---|
| bias | 10.6 uA |
| detector and replica | 27.4 uA |
| preamplifier | 18.8 uA |
| ladder | 9.4 uA |
| comparator 1 | 13.8 uA |
| comparators 2 to 7 | 10.5 uA |
| clock and logic | 2.7 uA |
| supply row, no input and 400 mV | 93.1 and 93.9 uA |

## Set-up and the two commands

The project needs the machine's EDA tools (ngspice, xschem, Magic, Netgen, Yosys with read_slang, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME`), the sky130A kit under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every row. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`.

| Command | What it does |
|---|---|
| `make whole` | builds the netlists and the logic from source and runs the four whole-circuit benches (whole, prbs7, startup, startup_signal) at typical, printing the codes read, the thresholds found and the error counts |
| `make check` | the test command: builds, runs the pytest suite, runs `signoff run` whole on every configuration in `signoff/`, and prints `signoff/pending` |

`make` creates `build/venv` with the Python packages that the benches and tests import. `.ci/run` installs what else is missing from Debian's packages, runs `make clean` and then `make check`, and passes with an empty HOME. While designing, `make bench BENCH=thresholds CORNER=typical` runs one bench at one corner. `make sweeps` records the transistor sweeps of both ranges with the sine and PRBS7 in `runs/sweeps/`, and `make datasheet-plots` remakes the datasheet's curves (`doc/datasheet.md`). `make dr2` records the detector and bias over temperature in `runs/dr2/`, and `make design` the operating points, staircases, step and comparator 1's common-mode records in `runs/design/` that the block notes use. `scripts/ladder_fit.py` refits the ladder's string to a thresholds log at typical.

## CPU time per bench

Time of one run of each bench, read from the file times of the clean-clone sign-off run at commit d8328c4. Up to eight runs shared eight cores and each ngspice run uses one thread. The thresholds bench runs its curve and its two ranges' decisions three at a time, and the flatness curves and the model's two laws run two at a time, so their CPU time is larger than the time given. The offsets bench runs once for each of its 60 samples. The limit is each bench's `minutes` in `signoff/quosam.toml`.

| Bench | Limit | typical | slow_cold | fast_hot | Runs in a sign-off run | Time in a sign-off run |
|---|---|---|---|---|---|---|
| thresholds | 20 min | 9.9 min | 5.0 min | 4.8 min | 3 | 19.7 min |
| offsets | 10 min | 67 s a sample, 91 s at most | - | - | 60 | 67.0 min |
| noise | 10 min | 0.7 min | 0.7 min | 0.7 min | 3 | 2.1 min |
| settle | 20 min | 7.7 min | 7.3 min | 7.5 min | 3 | 22.5 min |
| cin | - | under 1 s | under 1 s | under 1 s | 3 | under 0.1 min |
| supply | 20 min | 6.9 min | - | - | 1 | 6.9 min |
| whole | 25 min | 20.1 min | 19.5 min | 19.9 min | 3 | 59.5 min |
| prbs7 | 10 min | 6.6 min | 6.3 min | 5.4 min | 3 | 18.4 min |
| startup | 25 min | 11.7 min | 12.3 min | 11.9 min | 3 | 35.9 min |
| startup_signal | 25 min | 16.3 min | 16.3 min | 15.9 min | 3 | 48.5 min |
| flatness | 10 min | 4.8 min | - | - | 1 | 4.8 min |
| model | 15 min | 6.8 min | 6.1 min | 5.9 min | 3 | 18.8 min |
| logic, reset | 5 min | under 5 s | - | - | 2 | under 0.1 min |
| flow | 10 min | 3.0 min | - | - | 1 | 3.0 min |

The spec check took 2814 s on eight cores for 307 minutes of runs, and the two planted faults it reruns 291 s more, mostly the ladder fault's model bench at each corner. The whole of `.ci/run`, build included, took 53 minutes and 331 minutes of CPU. That is over the 150 minutes that a machine with two cores allows within CI's time. Nine benches took over a third of their limit (thresholds, settle, supply, whole, prbs7, startup, startup_signal, flatness and model), and whole took 20.1 of its 25 minutes, which leaves it at risk of its time-out on a slower run. The run at f76623b, an hour earlier with the same benches except the model bench's comparator run, took 39 minutes, 247 minutes of CPU and 227 minutes of runs, with whole at 15.9 and startup_signal at 12.5 minutes, so run times on this machine now vary by about a third from one run to the next.

Each core of this machine now runs slower than in the earlier runs. At 2b59d69 the benches before this change took 125 minutes of runs and 135 minutes of CPU for the whole of `.ci/run`, and at 35adb48, with the same circuits and benches, 322 minutes of runs: the supply bench took 19.9 of its 20 minutes, startup 19.2 of 25 and whole 18.0 of 25. A CI run of the tree at 06b04cd, with the same benches, failed after 58 minutes. The noise bench alone at typical on the idle machine takes 32 s against 18 s among eight runs at 2b59d69. The cause is not traced. Eight runs at once slow each other down about twice more: the startup_signal ramp took 40 s a simulated microsecond among them at 35adb48 and 18 s alone. The benches were therefore shortened without a change to any limit, circuit or figure other than the supply row (`doc/failures/bench-time-out.md`): the supply bench went from 15.1 to 4.0 minutes alone at typical, the startup bench's ramp with no input runs at a 1 ns step, and the offsets and model benches leave out the comparator's decision-time run.

The whole bench was split earlier (DR-22): `whole` keeps the sine staircase and every code through d_cosim, `prbs7` the PRBS7 staircase, `startup` the ramp with no input, the supply step and the step on a code-3 level, and `startup_signal` the ramp with a code-3 level present. The ramps run with the RTL through d_cosim, because their 22 us hold with the cell netlist would take three times as long; the settle and supply benches run the cell netlist. The two 22 us ramps take 84 of the 307 minutes, and their hold follows from the bias start signal's delay (19 us at slow_cold); a shorter delay would shorten both.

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
