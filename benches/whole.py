import math
import sys

from quosam import MeasurementError, crossing, nominal_thresholds, windows
from quosam.bench import ROOT, Corner, emit
from quosam.chain import RANGE_PAIRS, chain_staircase, tap_levels
from quosam.whole import check_codes, check_los, run_whole

SINE = 200e6
PRBS_RATE = 1.25e9
TOP = 400.0
# From 15.8 mV, so that a PRBS7 code-1 threshold 3 dB under the sine one is still crossed at slow_cold.
STAIRCASE = [25.0 * 10 ** ((step - 4) / 20) for step in range(28)] + [TOP]
HOLD = 1.0e-6
LOGIC = "build/logic/quosam_logic.vvp"


# CHAIN STAIRCASES

def pair_crossings(corner, waveform, frequency, taps):
    """Amplitude where the chain output crosses each of the ten pairs, or None where it never does."""
    outputs = chain_staircase(corner, f"staircase_{waveform}", STAIRCASE, frequency=frequency,
                              waveform=waveform)
    errors = 0
    for index in range(1, len(outputs)):
        if outputs[index] <= outputs[index - 1]:
            print(f"{waveform}: output falls from {STAIRCASE[index - 1]:.1f} "
                  f"to {STAIRCASE[index]:.1f} mV")
            errors += 1
    if errors:
        return [None] * 10, errors
    if min(outputs) <= 0:
        raise MeasurementError(f"{waveform}: chain output not positive")
    logs = [math.log(value) for value in outputs]
    found = []
    for pair, tap in enumerate(taps):
        if outputs[0] < tap < outputs[-1]:
            found.append(crossing(STAIRCASE, logs, math.log(tap)))
        else:
            found.append(None)
    return found, errors


def judge_ranges(waveform, found):
    """Order and missing codes of both ranges from the interpolated thresholds."""
    errors = 0
    middles = {}
    for range_name, pairs in RANGE_PAIRS.items():
        thresholds = [found[pair] for pair in pairs]
        missing = [j + 1 for j, value in enumerate(thresholds) if value is None]
        if missing:
            print(f"{waveform} range {range_name}: thresholds {missing} not reached "
                  f"between {STAIRCASE[0]:.0f} and {STAIRCASE[-1]:.0f} mV")
            errors += len(missing)
            continue
        text = ", ".join(f"{value:.1f}" for value in thresholds)
        print(f"{waveform} range {range_name} thresholds (mV): {text}")
        if thresholds[-1] >= TOP:
            print(f"{waveform} range {range_name}: code 7 is missing below {TOP:.0f} mV")
            errors += 1
            continue
        try:
            middles[range_name] = windows(thresholds, top=TOP)
        except MeasurementError as reason:
            print(f"{waveform} range {range_name}: {reason}")
            errors += 1
    return middles, errors


# WHOLE CIRCUIT

def sequence(middles):
    """Levels, range and expected code of each segment: range H up from code 0 to 400 mV, range L
    down from 400 mV to code 0, then zero input for the loss-of-signal flag, one code-1 level and
    one code-2 level."""
    # Range L runs downward, so that no segment starts with a fall from 400 mV to code 0, a step
    # far larger than the settling the specification sets.
    plan = [(level, "H", code, HOLD) for code, level in enumerate(middles["H"])]
    plan.append((TOP, "H", 7, HOLD))
    plan.append((TOP, "L", 7, HOLD))
    plan += [(level, "L", code, HOLD) for code, level in reversed(list(enumerate(middles["L"])))]
    plan.append((0.0, "L", 0, 1.6e-6))
    plan.append((middles["L"][1], "L", 1, HOLD))
    plan.append((middles["L"][2], "L", 2, HOLD))
    return plan


def main():
    corner = Corner()
    # Icarus can hang rather than fail when the compiled logic is missing.
    if not (ROOT / LOGIC).is_file():
        raise MeasurementError(f"{LOGIC} is missing; run make logic")
    typical = corner.name == "typical"
    taps = tap_levels(corner, "taps")
    function_errors = 0

    # ORDER AND MISSING CODES, SINE
    # The PRBS7 staircase is a bench of its own, prbs7.
    found, errors = pair_crossings(corner, "sine", SINE, taps)
    sine_middles, judged = judge_ranges("sine", found)
    function_errors += errors + judged
    # Range L code 7 is held to 380 mV, with the staircase top as a bound where it is not reached.
    emit("code7_l_mv", found[9] if found[9] is not None else STAIRCASE[-1])

    # EVERY CODE THROUGH THE WHOLE CIRCUIT
    # Typical is held to the nominal windows; other corners to the windows found above.
    if typical:
        middles = {name: windows(nominal_thresholds(name), top=TOP) for name in RANGE_PAIRS}
    elif len(sine_middles) == 2:
        middles = sine_middles
    else:
        middles = None
    if middles is None:
        print("whole circuit not run: the sine staircase found no windows")
        code_errors = None
        function_errors += 1
    else:
        plan = sequence(middles)
        edges, samples, release = run_whole(corner, plan, "codes", "whole_cosim.sp")
        code_errors = check_codes(plan, edges, samples)
        function_errors += check_los(samples, release)
        if not typical:
            function_errors += code_errors

    if typical:
        if code_errors is None:
            raise MeasurementError("no codes measured")
        emit("code_errors", code_errors)
    emit("function_errors", function_errors)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as reason:
        print(f"whole: {reason}", file=sys.stderr)
        sys.exit(1)
