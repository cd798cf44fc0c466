import math
from pathlib import Path

import numpy as np
import pytest

from quosam import (MeasurementError, db_mv, input_referred, integrate_density,
                    power_law_threshold, read_wrdata, settled_slope, slope)

CASES = Path(__file__).parent / "cases"


# INTEGRATION
def test_rc_spectrum_known_total():
    # 1 kohm and 1 nF at 300.15 K, integrated in closed form over 1 kHz to 5 MHz
    data = read_wrdata(CASES / "rc_noise.txt", ["onoise_spectrum"])
    rms = integrate_density(data["frequency"], data["onoise_spectrum"], 1e3, 5e6)
    assert rms == pytest.approx(2.01084e-6, rel=2e-3)


def test_white_and_flicker_exact():
    freq = np.logspace(2, 8, 25)
    white = integrate_density(freq, np.full(freq.size, 10e-9), 1e3, 5e6)
    assert white == pytest.approx(10e-9 * math.sqrt(5e6 - 1e3), rel=1e-9)

    flicker = integrate_density(freq, 1e-6 / np.sqrt(freq), 1e3, 5e6)
    assert flicker == pytest.approx(1e-6 * math.sqrt(math.log(5e3)), rel=1e-9)


def test_band_not_covered():
    freq = np.logspace(3, 6, 10)
    with pytest.raises(MeasurementError, match="not covered"):
        integrate_density(freq, np.full(freq.size, 1e-9), 1e3, 5e6)


def test_bad_density():
    freq = np.logspace(3, 7, 5)
    with pytest.raises(MeasurementError, match="negative"):
        integrate_density(freq, [1e-9, 1e-9, -1e-9, 1e-9, 1e-9], 1e3, 5e6)
    with pytest.raises(MeasurementError, match="NaN"):
        integrate_density(freq, [1e-9, 1e-9, np.nan, 1e-9, 1e-9], 1e3, 5e6)


def test_unsorted_frequency():
    with pytest.raises(MeasurementError, match="not strictly rising"):
        integrate_density([1e3, 1e5, 1e4, 1e7], [1e-9] * 4, 1e3, 5e6)


# REFERRAL
def test_slope_either_order():
    assert slope(40.0, 10.0, 50.0, 30.0) == pytest.approx(2.0)
    assert slope(50.0, 30.0, 40.0, 10.0) == pytest.approx(2.0)


def test_slope_rejects():
    with pytest.raises(MeasurementError, match="same amplitude"):
        slope(40.0, 10.0, 40.0, 30.0)
    with pytest.raises(MeasurementError, match="not positive"):
        slope(40.0, 30.0, 50.0, 10.0)


def test_settled_slope_within():
    assert settled_slope(0.9, 0.9) == pytest.approx(0.0)
    assert settled_slope(0.9171, 0.9) == pytest.approx(0.019)
    assert settled_slope(0.8838, 0.9) == pytest.approx(-0.018)


def test_settled_slope_low_or_high_fails():
    # 17 % low, the same pair swapped, and a factor of 2
    with pytest.raises(MeasurementError, match="not settled"):
        settled_slope(0.764, 0.918)
    with pytest.raises(MeasurementError, match="not settled"):
        settled_slope(0.918, 0.764)
    with pytest.raises(MeasurementError, match="not settled"):
        settled_slope(0.45, 0.9)


def test_settled_slope_rejects():
    with pytest.raises(MeasurementError, match="slope read"):
        settled_slope(float("nan"), 0.9)
    with pytest.raises(MeasurementError, match="held longer"):
        settled_slope(0.9, 0.0)
    with pytest.raises(MeasurementError, match="held longer"):
        settled_slope(0.9, "garbled")


def test_input_referred():
    assert input_referred(1.0, 4.0) == pytest.approx(0.25)
    with pytest.raises(MeasurementError, match="slope"):
        input_referred(1.0, 0.0)
    with pytest.raises(MeasurementError, match="slope"):
        input_referred(1.0, -2.0)


# POWER LAW
def test_power_law_square():
    # s = 3 + 0.01 a^2 crosses 19 at exactly 40
    assert power_law_threshold(30.0, 12.0, 60.0, 39.0, 3.0, 19.0) == pytest.approx(40.0)
    assert power_law_threshold(60.0, 39.0, 30.0, 12.0, 3.0, 19.0) == pytest.approx(40.0)


def test_power_law_linear():
    assert power_law_threshold(20.0, 5.0, 80.0, 11.0, 3.0, 7.0) == pytest.approx(40.0)


def test_power_law_rejects():
    with pytest.raises(MeasurementError, match="s1 - s0"):
        power_law_threshold(30.0, 2.0, 60.0, 39.0, 3.0, 19.0)
    with pytest.raises(MeasurementError, match="target - s0"):
        power_law_threshold(30.0, 12.0, 60.0, 39.0, 3.0, 2.0)
    with pytest.raises(MeasurementError, match="outside"):
        power_law_threshold(10.0, 1.0, 20.0, 16.0, 0.0, 4.0)
    with pytest.raises(MeasurementError, match="same amplitude"):
        power_law_threshold(30.0, 12.0, 30.0, 13.0, 3.0, 19.0)


def test_db_mv():
    assert db_mv(40.0) == pytest.approx(32.0412, abs=1e-4)
    assert db_mv(0.5) == pytest.approx(-6.0206, abs=1e-4)
    for bad in (0.0, -40.0, float("nan"), None):
        with pytest.raises(MeasurementError):
            db_mv(bad)
