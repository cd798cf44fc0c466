import sys

from quosam import MeasurementError
from quosam.bench import Corner, emit
from quosam.chain import tap_levels

from benches.whole import PRBS_RATE, judge_ranges, pair_crossings


def main():
    corner = Corner()
    taps = tap_levels(corner, "taps")

    # ORDER AND MISSING CODES, PRBS7
    found, errors = pair_crossings(corner, "prbs7", PRBS_RATE, taps)
    _, judged = judge_ranges("prbs7", found)
    emit("function_errors", errors + judged)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as reason:
        print(f"prbs7: {reason}", file=sys.stderr)
        sys.exit(1)
