import math
import sys

from quosam import MeasurementError, crossing, read_figures
from quosam.bench import Corner, emit
from quosam.chain import chain_staircase, step_for, tap_levels
from quosam.stimulus import envelope, range_steps, sample_measures

FREQUENCY = 200e6
SEARCH = [56.0, 63.0, 70.0, 76.0, 82.0, 88.0, 94.0, 100.0, 106.0, 113.0, 120.0, 127.0, 134.0, 142.0]
START = 0.525e-6
HOLD = 1.2e-6


def code4_middle(corner):
    """Geometric middle of this corner's code-4 window in range H, from a 200 MHz staircase."""
    outputs = chain_staircase(corner, "window", SEARCH, frequency=FREQUENCY)
    taps = tap_levels(corner, "window_taps")
    logs = [math.log(value) for value in outputs]
    if min(outputs) <= 0:
        raise MeasurementError("chain output not positive in the window search")
    edges = [crossing(SEARCH, logs, math.log(taps[pair])) for pair in (3, 4)]
    print(f"code 4 window at {FREQUENCY / 1e6:.0f} MHz: {edges[0]:.2f} to {edges[1]:.2f} mV")
    return math.sqrt(edges[0] * edges[1])


def whole_step(corner, level):
    """Codes of the whole circuit, cell logic included, through a step to level and back."""
    holds = [HOLD, HOLD]
    # Falling edges are at multiples of 100 ns and the code is read 20 ns after each.
    stop = START + 2 * HOLD
    reads = [round(20e-9 + index * 100e-9, 12) for index in range(int((stop - 20e-9) / 100e-9) + 1)]
    stimulus = [envelope([level, 0.0], holds, start=START), range_steps([(0.0, "H")])]
    outputs = [(f"c{bit}", f"v(code{bit})") for bit in range(3)]
    data = {"stimulus.inc": "\n".join(stimulus), "measures.inc": sample_measures(outputs, reads)}
    parameters = {"frequency": f"{FREQUENCY:.6g}", "step": step_for(FREQUENCY),
                  "stop": f"{stop:.6g}"}
    log = corner.run_deck("step", "whole_cells.sp", parameters, data)
    names = [f"c{bit}_{index}" for index in range(len(reads)) for bit in range(3)]
    figures = read_figures(log, names)
    codes = [sum((1 << bit) * (figures[f"c{bit}_{index}"] > corner.vdd / 2) for bit in range(3))
             for index in range(len(reads))]
    return reads, codes


def settling(reads, codes, start, stop, target):
    """Time from start until the code is target at every read up to stop, or None."""
    window = [(time, code) for time, code in zip(reads, codes) if start < time <= stop]
    settled = None
    for time, code in window:
        if code == target:
            if settled is None:
                settled = time
        else:
            settled = None
    return None if settled is None else settled - start


def main():
    corner = Corner()
    level = code4_middle(corner)
    reads, codes = whole_step(corner, level)
    print("codes: " + " ".join(str(code) for code in codes))
    rise = settling(reads, codes, START, START + HOLD, 4)
    fall = settling(reads, codes, START + HOLD, START + 2 * HOLD, 0)
    for name, value in (("to code 4", rise), ("back to code 0", fall)):
        if value is None:
            print(f"settle {name}: not settled within {HOLD * 1e6:.1f} us")
        else:
            print(f"settle {name}: {value * 1e6:.2f} us")
    # A step that never settles is reported as the whole hold, which fails the row.
    worst = max(HOLD if value is None else value for value in (rise, fall))
    emit("settle_us", worst * 1e6)
    emit("level_mv", level)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as reason:
        print(f"settle: {reason}", file=sys.stderr)
        sys.exit(1)
