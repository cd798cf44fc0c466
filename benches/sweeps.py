import sys
from concurrent.futures import ThreadPoolExecutor

from quosam import MeasurementError
from quosam.bench import Corner, emit
from quosam.chain import front_decisions
from quosam.model import sweep_errors, thermometer_code

# 0.5 dB steps from 30 to 400 mV peak.
LEVELS = [30.0 * 10 ** (step * 0.5 / 20) for step in range(46)]
WAVEFORMS = {"sine": 200e6, "prbs7": 1.25e9}
SWEEPS = [(range_name, waveform) for range_name in ("H", "L") for waveform in WAVEFORMS]
HALVES = (LEVELS[:23], LEVELS[23:])


def half(corner, range_name, waveform, part):
    # Each half starts from zero input, so its first level is held 2 us.
    return front_decisions(corner, f"sweep_{range_name}_{waveform}_{part}", range_name,
                           HALVES[part], frequency=WAVEFORMS[waveform], first_hold=2.1e-6,
                           waveform=waveform, timeout=2400)


def main():
    corner = Corner()

    # Eight decks, one ngspice thread each, in folders of their own.
    with ThreadPoolExecutor(max_workers=2 * len(SWEEPS)) as pool:
        futures = {(key, part): pool.submit(half, corner, *key, part)
                   for key in SWEEPS for part in (0, 1)}
        results = {key: [thermometer_code(row) + (row,)
                         for part in (0, 1) for row in futures[(key, part)].result()]
                   for key in SWEEPS}

    total = 0
    for (range_name, waveform), rows in results.items():
        tag = f"{range_name.lower()}_{waveform}"
        for level, (code, clean, row) in zip(LEVELS, rows):
            word = "".join(str(bit) for bit in reversed(row))
            mark = "" if clean else " bubble"
            print(f"sweep {tag}: {level:7.2f} mV, comparators {word}, code {code}{mark}")
        errors = sweep_errors([row[0] for row in rows])
        bubbles = sum(1 for row in rows if not row[1])
        print(f"sweep {tag}: {errors} falling, skipped or unreached codes, {bubbles} bubbles")
        total += errors
    emit("sweep_errors", total)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as reason:
        print(f"sweeps: {reason}", file=sys.stderr)
        sys.exit(1)
