import math

import pytest

from quosam import MeasurementError
from quosam import power_law_threshold
from quosam.offsets import bracketed_threshold, share_db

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


# BRACKET
# A square law that softens above a few tens of mV, so a power law through two runs is right only
# near them, as the chain's conversion is.
S0, K, SOFT = 2.0, 0.02, 150.0


def law(amplitude):
    return S0 + K * amplitude ** 2 / (1 + amplitude / SOFT)


class Runs:
    def __init__(self):
        self.brackets = []

    def __call__(self, low, high):
        self.brackets.append((low, high))
        return law(low), law(high), "detector outputs"


def test_threshold_inside_the_first_bracket():
    runs = Runs()
    threshold, low, high, result = bracketed_threshold(runs, S0, law(40.0), 36.0, 44.0)
    assert threshold == pytest.approx(40.0, rel=1e-3)
    assert runs.brackets == [(36.0, 44.0)]
    assert (low, high) == (36.0, 44.0) and result[2] == "detector outputs"


@pytest.mark.parametrize("target", [24.0, 60.0])
def test_threshold_outside_the_first_bracket(target):
    runs = Runs()
    threshold, low, high, result = bracketed_threshold(runs, S0, law(target), 36.0, 44.0)
    assert len(runs.brackets) == 2
    assert low <= threshold <= high
    assert (low, high) == runs.brackets[-1]
    assert result[:2] == (law(low), law(high))
    assert high / low == pytest.approx(44.0 / 36.0)
    assert threshold == pytest.approx(target, rel=1e-3)

    # The first bracket alone extrapolates, and misses by more.
    first = power_law_threshold(36.0, law(36.0), 44.0, law(44.0), S0, law(target))
    assert abs(first / target - 1) > 3 * abs(threshold / target - 1)


def test_bracket_that_never_holds_it_fails():
    # Runs that always put the threshold 1.5 times above the bracket's centre
    def drifting(low, high):
        centre = math.sqrt(low * high)
        return (S0 + 10.0 * (low / (1.5 * centre)) ** 2, S0 + 10.0 * (high / (1.5 * centre)) ** 2)

    with pytest.raises(MeasurementError, match="after 4 runs"):
        bracketed_threshold(drifting, S0, S0 + 10.0, 36.0, 44.0)


def test_bracket_bad_inputs_fail():
    with pytest.raises(MeasurementError, match="empty"):
        bracketed_threshold(Runs(), S0, law(40.0), 44.0, 36.0)
    with pytest.raises(MeasurementError, match="s1 is not finite"):
        bracketed_threshold(lambda low, high: (float("nan"), law(high)), S0, law(40.0), 36.0, 44.0)
    with pytest.raises(MeasurementError, match="target - s0"):
        bracketed_threshold(Runs(), S0, S0 - 1.0, 36.0, 44.0)


def test_missing_run_fails():
    def lost(low, high):
        raise MeasurementError("conversion_2: out_1 not found")

    with pytest.raises(MeasurementError, match="not found"):
        bracketed_threshold(lost, S0, law(40.0), 36.0, 44.0)
    with pytest.raises(MeasurementError, match="gave no outputs"):
        bracketed_threshold(lambda low, high: (law(low),), S0, law(40.0), 36.0, 44.0)
