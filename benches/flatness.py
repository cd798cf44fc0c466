import math
import sys
from concurrent.futures import ThreadPoolExecutor

from quosam import MeasurementError, crossing, error_db
from quosam.bench import Corner, emit
from quosam.chain import chain_staircase, tap_levels

FREQUENCIES = (200e6, 1e9, 1.25e9)
PAIRS = [40.0 * 10 ** (k / 10) for k in range(10)]
LEVELS = sorted({round(pair * 10 ** (margin / 20), 3) for pair in PAIRS for margin in (-1, 1)})


def thresholds(corner, frequency, taps):
    outputs = chain_staircase(corner, f"curve_{frequency / 1e6:.0f}", LEVELS, frequency=frequency)
    if min(outputs) <= 0:
        raise MeasurementError(f"{frequency / 1e6:.0f} MHz: chain output not positive")
    logs = [math.log(value) for value in outputs]
    return [crossing(LEVELS, logs, math.log(tap)) for tap in taps]


def main():
    corner = Corner()
    taps = tap_levels(corner, "taps")
    # Two curves at a time, to shorten the bench.
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {frequency: pool.submit(thresholds, corner, frequency, taps)
                for frequency in FREQUENCIES}
        found = {frequency: run.result() for frequency, run in runs.items()}
    spreads = []
    for pair in range(10):
        values = [found[frequency][pair] for frequency in FREQUENCIES]
        spread = error_db(max(values), min(values))
        spreads.append(spread)
        text = ", ".join(f"{value:.2f}" for value in values)
        print(f"pair {pair}: {text} mV at 200 MHz, 1 GHz, 1.25 GHz, spread {spread:.2f} dB")
    emit("spread_db", max(spreads))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as reason:
        print(f"flatness: {reason}", file=sys.stderr)
        sys.exit(1)
