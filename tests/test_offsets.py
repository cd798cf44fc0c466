import math

import pytest

from quosam import MeasurementError
from quosam.offsets import share_db

# Square law, 0.02 mV per mV squared, on a 1 mV offset
OFFSET = 1.0
LOW, HIGH = 36.0, 44.0
RISE_LOW, RISE_HIGH = OFFSET + 0.02 * LOW ** 2, OFFSET + 0.02 * HIGH ** 2


def share(need, shift):
    return share_db(LOW, RISE_LOW, HIGH, RISE_HIGH, OFFSET, need, shift)


def test_square_law_shares():
    # Twice the rise needs the square root of two in amplitude, so 3.01 dB and never 6.02 dB.
    assert share(10.0, 10.0) == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert share(10.0, -5.0) == pytest.approx(-10 * math.log10(2), abs=1e-9)
    assert share(10.0, 0.0) == 0.0


def test_shares_keep_their_sign_and_order():
    assert share(10.0, 1.0) > 0 > share(10.0, -1.0)
    assert share(10.0, 2.0) > share(10.0, 1.0)


def test_need_not_reached_fails():
    with pytest.raises(MeasurementError, match="target - s0"):
        share(10.0, -10.0)
    with pytest.raises(MeasurementError, match="target - s0"):
        share(-1.0, 0.0)


def test_garbled_inputs_fail():
    with pytest.raises(MeasurementError, match="shift is not finite"):
        share(10.0, float("nan"))
    with pytest.raises(MeasurementError, match="need is not a number"):
        share("ten", 1.0)
