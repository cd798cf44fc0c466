Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and the first cut
was reviewed again after it had been simulated. Each row below is a failing case that a review
showed, the fix taken into the design, and the test or run that covers it. C-1 to C-4 come from
a second reading of the plan. Where the cover is not built or not met yet, the row says so and
the item stands in ``signoff/pending``.

Figures are at the typical corner unless the row names another. The sign-off run simulates
the detector, bias and preamplifier from their extracted layouts, and the ladder and
comparators as schematics with estimated wire loads. The rows DR-1 to DR-16 and C-1 to C-4
quote figures of the earlier extracted core, before the resizing for the code-1 sigma and
noise rows, where they say so. A figure from the model says so. A row's figure that
names no run comes from the sign-off run whose table is kept in ``runs/signoff/table.md``.
DR-17 to DR-28 come from a review of the built circuit, DR-29 from the model bench's printout,
DR-30 from a CI run that failed, DR-31 from the replica_start record on the redrawn core.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 32 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR-1
     - One reference node for all seven comparators: a comparator balances its signal pair
       against a reference pair at another common mode and fires up to 3.8 dB low.
     - high
     - Ladder string centred on the preamplifier common mode, pair k at plus and minus half
       its level, and a window that switches both taps of a pair. The ladder sink is a copy of
       one preamplifier half, input device on the replica output included, so the centre
       follows the common mode at every corner, and four strings in parallel keep its
       resistance to vdd at 42k. The top is trimmed so that the centre sits 1.5 mV under the
       common mode at typical.
     - thresholds bench, row thresholds_decisions: every comparator's decision at 1 dB either
       side of each threshold; whole bench, row function. Centre offset at the corners and
       its drift after a level step in ``doc/failures/ladder-centre-drift.md``.
   * - DR-2
     - No lever on temperature: the code-1 threshold lands 3.2 dB low cold and 2.2 dB high hot.
     - high
     - Degenerated preamplifier whose gain is a resistor ratio, and one tail and ladder branch
       with one diode drop over RB, whose current falls with temperature while the detector's
       idle current rises.
     - ``make dr2`` (``runs/dr2/table.md``), tt at 1.8 V: code 1 moves -0.89 and +0.82 dB at -40
       and 85 C with the taps held, -0.70 and +0.68 dB with the branch. Rows code1_h_error and
       code1_l_error at every corner.
   * - DR-3
     - A diode stack across vdd sets every current, which then spans 70 times over the corners.
     - high
     - The stacks are fed through res_high_po: the level branch sets the detector's idle
       current and vb, and a separate branch with one diode drop over RB feeds the tails, the
       ladder and the followers. The detector's filter is R-Cd after its follower.
     - Levels at typical and slow_cold in ``doc/quosam_det.md``. ``make crossings``
       (``runs/crossings/summary.md``): every block works at ss at 1.62 V and -40 C with
       passives low, ff at 1.62 V and 85 C with passives high, and tt at 1.98 V and -40 C
       (extracted core). The thresholds bench reads its decisions 1.025 us after each level
       step, past the specification's settling time.
   * - DR-4
     - The detector current at 400 mV breaks the supply row, and a plain current cap flattens
       the law.
     - high
     - Rs with a bypass capacitor turns the law from square to nearly linear, and the
       second inverter is starved by the signal, so its output is bounded by I4 RL2.
     - supply row, whole-circuit current at 400 mV; function row, the output rises to 400 mV
       with sine and PRBS7.
   * - DR-5
     - The whole bench with cell logic takes 23 minutes a corner.
     - high
     - The long staircase runs the RTL through d_cosim. Cell logic is used in the settle and
       supply benches and in the supply-ramp segment of the whole bench.
     - CPU table in the README, measured per bench.
   * - DR-6
     - PRBS7 missing codes cannot be judged from one segment.
     - high
     - The whole bench interpolates the fourteen thresholds of both ranges from chain
       staircases with a 200 MHz sine and with PRBS7, and judges order and missing codes from
       them. Only the sine windows are then applied to the whole circuit.
     - whole bench, row function.
   * - DR-7
     - The settle step can land on a threshold, and a second rectifying inverter makes the
       thresholds frequency dependent.
     - medium
     - The settle bench finds this corner's code-4 window with a 200 MHz staircase and steps
       to its geometric middle. C1 keeps the RF off the second inverter, and the source bypass
       keeps the law flat.
     - settle row at every corner; flatness stretch row at typical.
   * - DR-8
     - A StrongARM has no static state that holds its offset.
     - medium
     - Each mismatch sample runs comparator 1 alone with a slow ramp of plus and minus 15 mV
       over 64 clocks and reads the offset at the first flip.
     - offsets bench, which prints the comparator's offset and share beside the threshold.
   * - DR-9
     - The first cut's detector had no CMOS inverter.
     - high
     - Detector and replica are two cascaded CMOS inverters each. The first inverter's NMOS
       rectifies at the edge of turn-on, and its PMOS is a switch gated by the same input. The
       second inverter's NMOS idles at its edge over Rs2, and its PMOS is a switch in series
       with RL2. A follower comes after it.
     - ``build/netlist/quosam_det.spice`` (M1 to M5 and their replicas); the thresholds and
       whole benches run on it.
   * - DR-10
     - Range L lost its top codes at both extreme corners, because a PMOS threshold set the
       large-signal law and the preamplifier left saturation before pair 9.
     - high
     - No device threshold sets the law above the knee: Rs against RL1 and RL2, and the
       second inverter's limit I4 RL2. The preamplifier's gain is cut to what its input window
       holds at slow_cold.
     - Own row code7_l at every corner; staircases at slow_cold and fast_hot in
       ``doc/quosam_det.md`` (pair 9 crossed at 297 and 341 mV).
   * - DR-11
     - The first cut's preamplifier output settled with a 0.8 us time constant at slow_cold.
     - high
     - See DR-14.
     - settle row at every corner; node step at slow_cold in ``doc/quosam_det.md``.
   * - DR-12
     - The first inverter's output swing did not fit the supply.
     - high
     - The first inverter's load is RL1 over a level-shift diode, so only I1 RL1 carries the
       signal while the diode sets the level. d1 moves 11.8 mV at 40 mV and 427 mV at 400 mV at
       slow_cold, with 0.12 V still across the rectifier.
     - Levels at 40 and 400 mV at slow_cold in ``doc/quosam_det.md``; function row.
   * - DR-13
     - A pinned idle drop undoes the temperature correction.
     - high
     - The level branch sets I1 = (vdd - 2 Vgs) / (RL1 + Rs2), which rises with temperature
       like the first cut's idle current, and RL1 is fixed.
     - ``make dr2``; code1_h_error, code1_l_error and code7_l at every corner.
   * - DR-14
     - Output filters charged through the stage's load.
     - high
     - The detector's R-Cd is after its follower, and the preamplifier's pole is its 75k load
       against the comparator gates.
     - Node step at slow_cold in ``doc/quosam_det.md`` (preamplifier output at 63 % after
       about 0.3 us); settle row.
   * - DR-15
     - The preamplifier's window at slow_cold limits its gain, so the sigma budget did not
       follow.
     - medium
     - The detector gives about 9 mV at code 1 at typical, not the 15 mV the review asked for,
       because the law spans 31 times up to pair 9 and the second inverter's range is 0.47 V at
       slow_cold. Followers and preamplifier inputs are 160 and 400 um2, and the preamplifier's
       tails match to 0.1 %.
     - offsets bench, row code1_h_sigma with each block's share. With the comparator inputs at
       48 um2 the schematic gave 0.99 dB at 27 C and 0.98 dB at 85 C, and the drawn blocks,
       extracted, 1.19 and 1.20 dB: not met after three attempts
       (``runs/attempts/code1_h_sigma.md``).
   * - DR-16
     - Three gate drops in one chain of levels do not fit at slow_cold.
     - high
     - Each chain holds two low-Vt drops (the level diode and the second inverter's NMOS) and
       resistors. The coupling was chosen from operating points at slow_cold after the mirror
       coupling failed on mismatch.
     - Levels at slow_cold in ``doc/quosam_det.md``; ``doc/failures/mirror-coupling.md``.
   * - C-1
     - The detector's gain rested on a PMOS load that nothing tracks over supply and process.
     - high
     - Both inverters' PMOS devices are switches; the gain is RL1 over Rs for the first
       stage and RL2 over Rs2 for the second.
     - thresholds bench at every corner.
   * - C-2
     - Range L can lose code 7 below 400 mV at a corner where code 1 meets its limit.
     - high
     - The whole bench prints range L's code-7 threshold from the sine staircase, and an own
       row holds it to 380 mV at every corner.
     - Own row code7_l.
   * - C-3
     - The threshold rows measured where the chain output crosses the taps, not where the
       comparators decide.
     - high
     - Levels at 1 dB either side of every nominal threshold at typical and 2.5 dB either side
       of code 1 at every corner. A wrong decision fails the own row, and the error figure is
       the larger of the interpolated error and the error the decisions prove.
     - Own row thresholds_decisions, decisions read 1.025 us after each level step with a
       200 MHz sine. Read 0.63 us after a step, the upper comparators of range L decided late
       (``doc/failures/ladder-centre-drift.md``).
   * - C-4
     - The exact-code row used windows found by the circuit, so misplaced codes passed.
     - high
     - At typical the whole circuit is driven at the geometric middle of each nominal window.
       Windows found by the bench are used only at the other corners.
     - Row codes_typical.
   * - DR-17
     - Comparator 1's input devices made 42 % of the noise, at about 0.3 V of overdrive.
     - high
     - Comparator 1 is its own cell, four 128 um2 inputs in weak inversion at about 12 uA.
       Comparators 2 to 7 run at about a third of the current with 24 um2 inputs. The gain
       ratio against a common-mode difference between the pairs moves the code-1 thresholds
       by 0.11 dB or less (``doc/quosam_cmp.md``).
     - Row noise at every corner, whose bench prints comparator 1's inputs: 116 uV at fast_hot,
       input-referred, and 0.37 mV in all. Rows thresholds_decisions and function for comparators 2 to 7.
   * - DR-18
     - Half of the detector's offset came after the rectifier.
     - high
     - Second stage at 2.5 times the current and area on the detector side, followers at
       600 um2, the replica's first stage a scaled copy at twice the current. The rectifier
       pair now makes 60 % of the detector's variance, 1.08 mV in all
       (``runs/design/detector_offsets_typical.txt``).
     - Row code1_h_sigma, with each block's share.
   * - DR-19
     - The rectifier gave 79 % of its law, with RF left on its source.
     - medium
     - C2 from 22 to 45 um. The slope at 40 mV rose from 0.92 to 1.04 mV/mV at typical.
     - Slope printed by the noise bench; code-1 rows.
   * - DR-20
     - The replica's noise counted in full, and a slow replica would follow the supply late.
     - high
     - Replica filter 1M against 6.4 pF, 0.41 of it returned to vdd, shorted by the bias's
       start signal until both start-ups have let go. vb is filtered under the replica's
       corner for the same reason.
     - Own rows supply_step and startup_hold at every corner; the step on a code-3 level is
       recorded by the startup bench.
   * - DR-21
     - Settle had no margin at slow_cold.
     - medium
     - Smaller comparators 2 to 7, whose saving went into a 1.8 pF output filter on the
       preamplifier for the noise row.
     - Row settle at every corner, target 0.85 us.
   * - DR-22
     - The whole bench could outrun its time limit.
     - high
     - Split into whole, prbs7, startup and startup_signal, each within a third of its limit.
     - CPU table in the README; clean-clone run.
   * - DR-23
     - The locked sigma was set by one sample.
     - high
     - DR-18's changes bring the detector's offset over its output at code 1 from 0.18 to
       0.11.
     - Row code1_h_sigma at 27 and 85 C: 0.72 and 0.72 dB on the extracted core.
   * - DR-24
     - Every threshold sat 0.29 dB high at typical.
     - low
     - Ladder refitted to the chain at typical by ``scripts/ladder_fit.py``.
     - Rows thresholds_h_error and thresholds_l_error.
   * - DR-25
     - The comparator's noise was integrated short of 5 MHz.
     - low
     - Both noise decks sweep to 6 MHz and the bench integrates to 5 MHz, with a test on a
       density of known integral.
     - Row noise; ``tests/test_noise_split.py``.
   * - DR-26
     - A higher first-stage gain clips d1 at slow_cold.
     - high
     - The gain stays (RL1 at 200k); the conversion gain came from C2. d1 falls 443 mV at
       400 mV at slow_cold, and the chain slope at 318 mV is 0.97 there.
     - Rows function and code7_l at every corner; ``runs/design/staircase_slow_cold.txt``.
   * - DR-27
     - The noise target needs current that must be found first.
     - high
     - Comparators 2 to 7 gave about 13 uA, which went to comparator 1 (13.8 uA) and the
       detector's second stage. The preamplifier kept its current, because at 1.25 times it
       gained little once its output filter set the noise band.
     - Rows noise and idd. The noise row is met, and the 0.35 mV target is not
       (``runs/attempts/noise.md``).
   * - DR-28
     - The offsets bench extrapolated the thresholds that matter most.
     - medium
     - Each sample's threshold is found inside a bracket of its own runs, with new brackets
       around the estimate, failing after four.
     - Row code1_h_sigma; ``tests/test_offsets.py``.
   * - DR-29
     - The thresholds were given without their input; PRBS7 of the same peak trips code 1
       about 2.8 dB below the sine.
     - medium
     - The README and datasheet give the thresholds for a sine, and PRBS7's code-1 thresholds.
     - Model bench printout, h_prbs7 and l_prbs7 at each corner.
   * - DR-30
     - On a slower machine the supply bench took 19.9 of its 20 minutes, and a CI run of
       the same tree failed after 58 minutes.
     - high
     - Supply bench at reltol 1e-3 with KLU and a 100 ps step over 1.5 us, the ramp with no
       input at a 1 ns step, offsets and model without the decision-time run
       (``failures/bench-time-out.md``).
     - CPU table in the README; clean-clone run.
   * - DR-31
     - Drawn with 2 um fingers, the bias mirror delayed the start signal to 24.8 us at
       slow_cold, after the 22 us start-up hold.
     - high
     - The schematic's finger widths. The hold is 25 us and checked against the fall.
     - Rows startup_hold and startup_signal.
   * - DR-32
     - Slope read 1.3 and 0.8 us after the steps, before the chain settled: 21 % low at ff,
       1.62 V, 85 C, a false noise miss.
     - high
     - Holds 3 and 2 us; fails unless doubled holds agree within 2 %.
     - Row noise.
