import math
import sys

from quosam import MeasurementError, crossing
from quosam.bench import Corner, emit
from quosam.chain import chain_staircase, tap_levels

LEVELS = [round(32.0 * 10 ** (step / 20), 2) for step in range(22)] + [400.0]


def main():
    corner = Corner()
    chain, detector = chain_staircase(corner, "staircase", LEVELS, detector=True)
    taps = tap_levels(corner, "taps")
    for level, out, det in zip(LEVELS, chain, detector):
        print(f"{level:7.2f} mV in: detector {det:8.3f} mV, chain {out:8.3f} mV")
    if min(chain) <= 0:
        raise MeasurementError("chain output not positive")

    # TOP OF THE LAW
    low, high = LEVELS.index(285.2), LEVELS.index(359.05)
    emit("slope_near_318", math.log(chain[high] / chain[low]) / math.log(LEVELS[high] / LEVELS[low]))
    logs = [math.log(value) for value in chain]
    for pair in (0, 3, 9):
        if chain[0] < taps[pair] < chain[-1]:
            emit(f"pair{pair}_crossing_mv", crossing(LEVELS, logs, math.log(taps[pair])))
        else:
            print(f"pair {pair} at {taps[pair]:.2f} mV is not crossed between 32 and 400 mV")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as reason:
        print(f"staircase: {reason}", file=sys.stderr)
        sys.exit(1)
