# QUOSAM

QUOSAM is a signal-amplitude monitor IP for the receive path of an optical-link chip on SKY130. It taps an intermediate stage of the limiting amplifier and reports a 3-bit strength code and a loss-of-signal flag. Its lowest threshold is 40 mV peak, held to a 1 dB mismatch sigma with no trim. The range pin moves all seven thresholds 6 dB up, from 40 to 159 mV peak (range H) to 80 to 318 mV peak (range L).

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

The detector, bias and preamplifier are drawn in Magic Tcl and extracted (capacitance only); the ladder, comparators and logic are schematics with estimated wire loads. Every figure below comes from `signoff run signoff/quosam.toml` as `make check` ran it from `.ci/run` on a clean clone at commit 0819c19, which ended SIGNOFF OPEN (its table is kept in `runs/signoff/table.md`). A second clean-clone run of `.ci/run` at commit fd7e4e3, after the sweeps, datasheet and review commits, ended SIGNOFF OPEN with the same values to the last digit. That run simulates the drawn blocks from their reduced extracted netlists (`doc/layout.md`), so every transistor figure is of the extracted core. The model rows come from the real-number model, whose parameters the model bench takes from block runs of the same extracted core at the same corner (`doc/quosam_model.md`). The flow rows come from the routed logic. A dash is a corner at which the specification does not hold the row. Every figure in the table is from that one run, commit 0819c19.

| Row | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| code1_h_error, range H code 1 from 40.0 mV | 2.5 dB | 0.29 dB | 1.33 dB | 1.36 dB | extracted core |
| code1_l_error, range L code 1 from 79.8 mV | 2.5 dB | 0.29 dB | 1.20 dB | 1.31 dB | extracted core |
| thresholds_h_error, worst of seven, range H | 1 dB | 0.31 dB | - | - | extracted core |
| thresholds_l_error, worst of seven, range L | 1 dB | 0.35 dB | - | - | extracted core |
| noise, 1 kHz to 5 MHz at the input | 0.4 mV rms | 0.59 mV | 0.42 mV | 0.78 mV | extracted core |
| settle, code 0 to 4 and back at 200 MHz | 1 us | 0.795 us | 0.995 us | 0.695 us | extracted core |
| cin at 1 GHz | 250 fF | 237 fF | 243 fF | 233 fF | extracted core |
| idd, clocked at 10 MHz, worst of no input and 400 mV | 100 uA | 92.5 uA | - | - | extracted core |
| codes_typical, code at each nominal window middle | 0 | 0 | - | - | extracted core |
| function, order, missing codes, sine and PRBS7, LOS | 0 | 0 | 0 | 0 | extracted core |
| model_agreement, model against transistors on both code-1 thresholds | 0.5 dB | 0.21 dB | 0.23 dB | 0.19 dB | model against the extracted core |
| logic_bench, failures of the self-checking logic bench | 0 | 0 | - | - | RTL in Icarus |
| logic_reset, unknown outputs after reset in Icarus | 0 | 0 | - | - | RTL in Icarus |
| flow_violations, routed logic | 0 | 0 | - | - | routed logic |
| flow_setup, slow and fast, 5 % derate | 0 ns or more | 39.86 ns | - | - | routed logic |
| flow_hold, slow and fast, 5 % derate | 0 ns or more | 0.23 ns | - | - | routed logic |
| flow_derate | 5 % or more | 5 % | - | - | routed logic |
| thresholds_decisions (own row), wrong comparator decisions at the limits | 0 | 0 | 0 | 0 | extracted core |
| code7_l (own row), range L code 7 with a 200 MHz sine | 380 mV | 326.7 mV | 296.7 mV | 354.6 mV | extracted core |
| model_code1_h (own row), model's range H code 1 | 30.0 to 53.3 mV | 41.2 mV | 34.2 mV | 46.8 mV | model, block runs of the extracted core |
| model_code1_l (own row), model's range L code 1 | 59.9 to 106.4 mV | 84.6 mV | 71.6 mV | 94.9 mV | model, block runs of the extracted core |
| model_sweeps (own row), falling, skipped or unreached codes | 0 | 0 | 0 | 0 | model, block runs of the extracted core |
| flatness (stretch), spread from 200 MHz to 1.25 GHz | 0.5 dB | 0.06 dB | - | - | extracted core |
| noise_stretch (stretch) | 0.25 mV rms | 0.59 mV | 0.42 mV | 0.78 mV | extracted core |

| Row | Status |
|---|---|
| code1_h_error, code1_l_error, thresholds_h_error, thresholds_l_error, settle, cin, idd, codes_typical, function, thresholds_decisions, code7_l | met, extracted core. Settle at slow_cold is inside its 1 us by one 5 ns read |
| model_agreement, model_code1_h, model_code1_l, model_sweeps | met, model against the extracted core |
| logic_bench, logic_reset, flow rows | met |
| code1_h_sigma, 30 samples at 27 and 85 C | not met after three attempts: 1.22 and 1.23 dB extracted in this run (1.19 and 1.20 dB before the ladder's sink became a preamplifier copy, 0.99 and 0.98 dB on the schematic), `runs/attempts/code1_h_sigma.md` |
| noise | not met after three attempts, `runs/attempts/noise.md` |
| transistor sweeps (`make sweeps`, outside CI) | no falling, skipped or unreached code in either range with the sine or PRBS7 at typical, `runs/sweeps/sweeps.txt`; compared with the model in `doc/datasheet.md` |

Each drawn block has its own configuration, with zero DRC errors, an LVS match and its own row, all SIGNOFF PASS in the same clean-clone run:

| Configuration | Row | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| quosam_det | cin (locked), extracted | 236 fF | 241 fF | 232 fF |
| quosam_bias | bias_start (own), extracted | 5.0 us | 5.2 us | 4.9 us |
| quosam_preamp | preamp_gain (own), extracted | 2.19 | 2.34 | 2.15 |

The block configurations simulate Magic's netlists as they are, so cin there differs by about 1.5 fF from the whole-circuit run above. Four planted faults were caught in the clean-clone run: the replica's Cc on the tap (cin, quosam_det), a missing via2 in the preamplifier (LVS, quosam_preamp), the flag asserting at the seventh sample (logic_bench) and the ladder's centre resistors at their neighbours' length, which moves the model's range H code-1 threshold from 41.2 to 21.0 mV at typical (model_code1_h).

At typical the whole circuit reads every nominal code window of both ranges, asserts the loss-of-signal flag after eight samples at zero input and releases it at code 2, follows a range change, and comes up from a supply ramp. The bias needs up to about 5 us from the start of a supply ramp to charge the tail gates and the coupling capacitors. The detector, bias and preamplifier are described in `doc/quosam_det.md`, the comparator in `doc/quosam_cmp.md`, the logic with its bench and flow in `doc/quosam_logic.md` and the model in `doc/quosam_model.md`. The datasheet, with the main curves, is `doc/datasheet.md`.

## Set-up and the two commands

The project needs the machine's EDA tools (ngspice, xschem, Magic, Netgen, Yosys with read_slang, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME`), the sky130A kit under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every row. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`.

| Command | What it does |
|---|---|
| `make whole` | builds the netlists and the logic from source and runs the whole-circuit bench at typical, printing the code read at each level, the thresholds found and the error counts |
| `make check` | the test command: builds, runs the pytest suite, runs `signoff run` whole on every configuration in `signoff/`, and prints `signoff/pending` |

`make` creates `build/venv` with the Python packages that the benches and tests import. `.ci/run` installs what else is missing from Debian's packages, runs `make clean` and then `make check`, and passes with an empty HOME. While designing, `make bench BENCH=thresholds CORNER=typical` runs one bench at one corner. `make sweeps` records the transistor sweeps of both ranges with the sine and PRBS7 in `runs/sweeps/`, and `make datasheet-plots` remakes the datasheet's curves (`doc/datasheet.md`). `make dr2` records the detector and bias over temperature in `runs/dr2/`, and `make design` the operating points, staircases and step in `runs/design/` that the detector's note uses.

## CPU time per bench

Time of one run of each bench, read from the file times of the clean-clone sign-off run at commit 0819c19. Eight runs shared eight cores and each run uses one ngspice thread, so each time is close to the run's CPU time. The offsets bench runs once for each of its 60 samples.

| Bench | typical | slow_cold | fast_hot | Runs in a sign-off run | Time in a sign-off run |
|---|---|---|---|---|---|
| thresholds | 5.7 min | 2.0 min | 2.0 min | 3 | 9.7 min |
| offsets | 24 s a sample | - | - | 60 | 23.8 min |
| noise | 0.2 min | 0.2 min | 0.2 min | 3 | 0.6 min |
| settle | 1.6 min | 1.7 min | 1.7 min | 3 | 5.0 min |
| cin | under 2 s | under 2 s | under 2 s | 3 | under 0.1 min |
| supply | 5.2 min | - | - | 1 | 5.2 min |
| whole | 10.9 min | 10.7 min | 10.9 min | 3 | 32.5 min |
| flatness | 2.6 min | - | - | 1 | 2.6 min |
| model | 3.6 min | 3.5 min | 3.6 min | 3 | 10.7 min |
| logic, reset | under 5 s | - | - | 2 | under 0.1 min |
| flow | 1.2 min | - | - | 1 | 1.2 min |

The spec check took 994 s on eight cores for about 91 minutes of runs, and the four planted faults 218 s more: the ladder fault reruns the model bench at each corner, and the others rerun cin, LVS and the logic bench. The whole of `.ci/run`, build included, took 21 minutes. The whole bench is the longest single run, near 11 of its 25 minutes: about 5 minutes are the codes run with the RTL through d_cosim, 4 minutes the supply ramp with cell logic and 2 minutes the PRBS7 staircase.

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
