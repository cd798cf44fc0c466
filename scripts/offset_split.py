"""Sigma of the detector's offset and each group's share of its variance, from the sample logs
of the detector_offsets records bench."""

import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from quosam import MeasurementError  # noqa: E402
from quosam.detector_split import GROUPS, read_sample, split  # noqa: E402


def main(folder):
    points = defaultdict(dict)
    for log in sorted(Path(folder).glob("*_sample_*/run.log")):
        point, _, number = log.parent.name.rpartition("_sample_")
        try:
            points[point][int(number)] = read_sample(log.read_text())
        except MeasurementError as reason:
            raise SystemExit(f"{log}: {reason}")
    if not points:
        raise SystemExit(f"{folder}: no sample logs")

    for point, samples in sorted(points.items()):
        result = split(samples)
        print(f"{point}: {len(samples)} samples, det_out - rep_out sigma {result['sigma']:.3f} mV")
        print(f"  {'group':14s} {'sigma mV':>9s} {'variance':>9s}")
        for group in GROUPS:
            part, share = result["groups"][group]
            print(f"  {group:14s} {part:9.3f} {100 * share:8.1f} %")

        # The groups are simulated one at a time, so the residual shows what the split leaves out.
        shares = sum(share for _, share in result["groups"].values())
        print(f"  {'sum of groups':14s} {'':9s} {100 * shares:8.1f} %, "
              f"interaction sigma {result['residual']:.3f} mV")
        number, offset = result["largest"]
        print(f"  largest: sample {number} at {offset:+.3f} mV")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: offset_split.py FOLDER")
    main(sys.argv[1])
