import math

from .checks import MeasurementError, finite
from .spice import read_figures

GROUPS = ["rectifier", "first_stage", "second_stage", "follower", "bias"]


def read_sample(text):
    """Offsets (mV) of one sample of the detector_offsets deck: all of it, each group alone,
    and the sum of the groups."""
    return read_figures(text, [f"{name}_mv" for name in ["detector", "sum"] + GROUPS])


def sigma(values):
    values = [finite(value, "offset") for value in values]
    if len(values) < 2:
        raise MeasurementError(f"a sigma needs two samples or more, got {len(values)}")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def split(samples):
    """Sigma of det_out - rep_out, each group's sigma and share of the variance, the sigma of
    what the groups alone leave out, and the number and offset of the largest sample.

    samples maps a sample number to the figures that read_sample returns."""
    if not samples:
        raise MeasurementError("no samples")
    numbers = sorted(samples)
    total = sigma([samples[n]["detector_mv"] for n in numbers])
    if total <= 0.0:
        raise MeasurementError("the offsets do not spread")
    groups = {}
    for group in GROUPS:
        part = sigma([samples[n][f"{group}_mv"] for n in numbers])
        groups[group] = (part, part ** 2 / total ** 2)
    residual = sigma([samples[n]["detector_mv"] - samples[n]["sum_mv"] for n in numbers])
    largest = max(numbers, key=lambda n: abs(samples[n]["detector_mv"]))
    return {"sigma": total, "groups": groups, "residual": residual,
            "largest": (largest, samples[largest]["detector_mv"])}
