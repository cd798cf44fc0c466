"""Refit the ladder's string to the chain's transfer curve at typical.

Usage: ladder_fit.py THRESHOLDS_LOG [SCHEMATIC]

THRESHOLDS_LOG is the command log of `signoff sim signoff/quosam.toml thresholds --corner typical`.
The lengths in the schematic (default xschem/quosam_ladder.sch) are rewritten in place, every
parallel copy alike, and the old and new taps are printed."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from quosam import MeasurementError  # noqa: E402
from quosam.ladder import read_thresholds_log, refit, targets  # noqa: E402

# R1 is the top, R2 to R10 the upper segments from pair 9 down to pair 1, R11 the centre and
# R12 to R20 the lower segments from pair 1 down to pair 9.
DEVICE = re.compile(r"(name=R(\d+)[a-d]? W=1\.41 L=)([0-9.]+)")
PLACED = re.compile(r"^C {sky130_fd_pr/res_high_po.sym} 0 (-?\d+) 0 0 {name=R(\d+) ", re.MULTILINE)


def lengths_of(text):
    found = {}
    for match in DEVICE.finditer(text):
        index, length = int(match.group(2)), float(match.group(3))
        if found.setdefault(index, length) != length:
            raise MeasurementError(f"copies of R{index} differ in length")
    if sorted(found) != list(range(1, 21)):
        raise MeasurementError(f"string resistors found: {sorted(found)}")
    for upper in range(2, 11):
        if found[upper] != found[22 - upper]:
            raise MeasurementError(f"R{upper} and R{22 - upper} differ, the string is not symmetric")
    # segment k joins pair k-1 and pair k
    return {"top": found[1], "centre": found[11], "segments": [found[11 - k] for k in range(1, 10)]}


def by_index(lengths):
    """Length of each resistor R1 to R20 from the top, centre and segments."""
    indexed = {1: lengths["top"], 11: lengths["centre"]}
    for k, length in enumerate(lengths["segments"], start=1):
        indexed[11 - k] = length
        indexed[11 + k] = length
    return indexed


def write_lengths(text, old, new):
    old, new = by_index(old), by_index(new)

    # Each resistor's label sits 10 units above it and gives its value in kilohms.
    for match in PLACED.finditer(text):
        index, y = int(match.group(2)), int(match.group(1))
        label = re.compile(rf"^(T {{[^}}]*?)([0-9.]+)k([^}}]*}} 60 {y - 10} )", re.MULTILINE)
        text = label.sub(lambda found: f"{found.group(1)}"
                         f"{float(found.group(2)) * new[index] / old[index]:.2f}k{found.group(3)}",
                         text, count=1)
    return DEVICE.sub(lambda match: f"{match.group(1)}{new[int(match.group(2))]:.2f}", text)


def main():
    if len(sys.argv) not in (2, 3):
        raise SystemExit(__doc__)
    log = Path(sys.argv[1])
    schematic = Path(sys.argv[2] if len(sys.argv) == 3 else "xschem/quosam_ladder.sch")
    amplitudes, outputs, taps = read_thresholds_log(log.read_text())
    wanted = targets(amplitudes, outputs)
    text = schematic.read_text()
    old = lengths_of(text)
    new = refit(old, taps, wanted)
    schematic.write_text(write_lengths(text, old, new))
    for pair, (old, level) in enumerate(zip(taps, wanted)):
        print(f"pair {pair}: tap {old:.3f} mV, wanted {level:.3f} mV")
    print(f"top {new['top']:.2f} um, centre {new['centre']:.2f} um, segments "
          + ", ".join(f"{length:.2f}" for length in new["segments"]) + " um")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as reason:
        raise SystemExit(f"ladder_fit: {reason}")
