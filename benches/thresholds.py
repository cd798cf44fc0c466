import math
import sys
from concurrent.futures import ThreadPoolExecutor

from quosam import (MeasurementError, bound_db, crossing, decision_errors, error_db,
                    nominal_thresholds)
from quosam.bench import Corner, emit
from quosam.chain import RANGE_PAIRS, chain_staircase, front_decisions, tap_levels

PAIRS = [40.0 * 10 ** (k / 10) for k in range(10)]
CODE1_TYPICAL = (-2.5, 2.5)
CODE1_CORNERS = (-4.0, -2.5, -1.0, 1.0, 2.5, 4.0)


def db_steps(centre, margins):
    return [centre * 10 ** (margin / 20) for margin in margins]


def unique(levels):
    """Levels in rising order, each taken once. A shared level keeps its exact value, because
    one rounded to 1 uV can fall inside the 1 dB margin, where no decision is judged."""
    kept = {}
    for level in levels:
        kept.setdefault(round(level, 3), level)
    return sorted(kept.values())


def check_levels(range_name, typical):
    """1 dB either side of every threshold at typical, 2.5 dB either side of code 1 everywhere."""
    nominal = nominal_thresholds(range_name)
    levels = db_steps(nominal[0], (-2.5, 2.5))
    if typical:
        for threshold in nominal:
            levels += db_steps(threshold, (-1.0, 1.0))
    return unique(levels)


def curve_levels(typical):
    """Levels for the transfer curve that the thresholds are interpolated on."""
    levels = []
    for range_name in RANGE_PAIRS:
        centre = nominal_thresholds(range_name)[0]
        levels += db_steps(centre, CODE1_TYPICAL if typical else CODE1_CORNERS)
    if typical:
        for pair in PAIRS:
            levels += db_steps(pair, (-1.0, 1.0))
    return unique(levels)


def interpolate(amplitudes, outputs, tap, nominal):
    """Threshold error in dB where the curve crosses the tap, in log amplitude and log output."""
    if tap <= 0 or min(outputs) <= 0:
        raise MeasurementError("chain output or tap level not positive")
    if outputs[0] < tap < outputs[-1]:
        found = crossing(amplitudes, [math.log(value) for value in outputs], math.log(tap))
        return error_db(found, nominal), f"{found:.2f} mV"
    # Outside the levels run, the nearest level bounds the error.
    above = tap >= outputs[-1]
    edge = amplitudes[-1] if above else amplitudes[0]
    bound = abs(error_db(edge, nominal))
    return (bound if above else -bound), "beyond the levels run"


def main():
    corner = Corner()
    typical = corner.name == "typical"

    # RUNS
    # The curve and the two ranges' decisions are independent runs, three at a time, to shorten
    # the bench at typical.
    amplitudes = curve_levels(typical)
    with ThreadPoolExecutor(max_workers=3) as pool:
        curve = pool.submit(chain_staircase, corner, "curve", amplitudes)
        runs = {range_name: pool.submit(front_decisions, corner, f"decisions_{range_name}",
                                        range_name, check_levels(range_name, typical))
                for range_name in RANGE_PAIRS}
        outputs = curve.result()
        taps = tap_levels(corner, "taps")
        decided = {range_name: run.result() for range_name, run in runs.items()}

    # TRANSFER CURVE AND TAPS
    for amplitude, output in zip(amplitudes, outputs):
        print(f"curve: {amplitude:8.2f} mV in, {output:8.2f} mV out")

    wrong_total = 0
    for range_name, pairs in RANGE_PAIRS.items():
        nominal = nominal_thresholds(range_name)
        count = 7 if typical else 1
        errors = []
        for j in range(count):
            error, where = interpolate(amplitudes, outputs, taps[pairs[j]], nominal[j])
            errors.append(error)
            print(f"threshold {range_name}{j + 1}: {where}, {error:+.2f} dB, "
                  f"tap {taps[pairs[j]]:.2f} mV")

        # DECISIONS AT THE LIMITS
        levels = check_levels(range_name, typical)
        decisions = decided[range_name]
        checked = [row[:count] for row in decisions]
        wrong = decision_errors(levels, checked, nominal[:count])
        for level, comparator in wrong:
            print(f"wrong decision: comparator {comparator + 1} of range {range_name} says "
                  f"{decisions[level][comparator]} at {levels[level]:.2f} mV")
        wrong_total += len(wrong)
        # Only levels 1 dB or more from a threshold can prove an error: the decisions are read
        # once per level, 1.025 us after its step.
        proven = []
        for j in range(count):
            far = [i for i, level in enumerate(levels)
                   if abs(error_db(level, nominal[j])) >= 1.0 - 1e-6]
            proven += bound_db([levels[i] for i in far], [[decisions[i][j]] for i in far], [nominal[j]])
        worst = [max(abs(errors[j]), abs(proven[j])) for j in range(count)]

        tag = range_name.lower()
        emit(f"code1_{tag}_error_db", worst[0])
        if typical:
            emit(f"worst_{tag}_error_db", max(worst))
    emit("wrong_decisions", wrong_total)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as reason:
        print(f"thresholds: {reason}", file=sys.stderr)
        sys.exit(1)
