import math
from pathlib import Path

import pytest

from quosam import MeasurementError
from quosam.detector_split import GROUPS, read_sample, split

CASES = Path(__file__).parent / "cases"


def sample(detector, rectifier, second_stage=0.0):
    figures = {f"{group}_mv": 0.0 for group in GROUPS}
    figures.update(detector_mv=detector, rectifier_mv=rectifier, second_stage_mv=second_stage,
                   sum_mv=rectifier + second_stage)
    return figures


def test_read_sample():
    figures = read_sample((CASES / "detector_split_sample.log").read_text())
    assert figures["detector_mv"] == 1.5
    assert figures["second_stage_mv"] == 0.25


def test_shares_of_two_independent_groups():
    # Rectifier +-2 mV and second stage +-1 mV in all four pairings: 4/5 and 1/5 of the variance.
    pairs = [(2.0, 1.0), (2.0, -1.0), (-2.0, 1.0), (-2.0, -1.0)]
    samples = {n: sample(a + b, a, b) for n, (a, b) in enumerate(pairs)}
    result = split(samples)
    assert result["sigma"] == pytest.approx(math.sqrt(20 / 3))
    assert result["groups"]["rectifier"][1] == pytest.approx(0.8)
    assert result["groups"]["second_stage"][1] == pytest.approx(0.2)
    assert result["groups"]["follower"] == (0.0, 0.0)
    assert result["residual"] == pytest.approx(0.0)


def test_residual_shows_what_the_groups_miss():
    samples = {0: sample(1.0, 0.0), 1: sample(-1.0, 0.0)}
    assert split(samples)["residual"] == pytest.approx(math.sqrt(2))


def test_largest_sample_in_both_orders():
    assert split({0: sample(-3.0, -3.0), 1: sample(1.0, 1.0)})["largest"] == (0, -3.0)
    assert split({0: sample(1.0, 1.0), 1: sample(-3.0, -3.0)})["largest"] == (1, -3.0)


def test_missing_and_garbled_inputs_fail():
    text = (CASES / "detector_split_sample.log").read_text()
    with pytest.raises(MeasurementError, match="follower_mv"):
        read_sample(text.replace("follower_mv", "followers"))
    with pytest.raises(MeasurementError, match="not a number"):
        read_sample(text.replace("bias_mv = 0.0", "bias_mv = nan?"))
    with pytest.raises(MeasurementError, match="two samples"):
        split({0: sample(1.0, 1.0)})
    with pytest.raises(MeasurementError, match="no samples"):
        split({})
    with pytest.raises(MeasurementError, match="not finite"):
        split({0: sample(1.0, 1.0), 1: sample(float("nan"), 1.0)})
    with pytest.raises(MeasurementError, match="do not spread"):
        split({0: sample(1.0, 1.0), 1: sample(1.0, 1.0)})
