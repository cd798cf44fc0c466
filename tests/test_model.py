import math
from pathlib import Path

import numpy as np
import pytest

from quosam import MeasurementError
from quosam.model import (agreement_db, detection_law, fit_law, fit_preamp, parameter_file,
                          read_model_output, sweep_errors, thermometer_code)

CASES = Path(__file__).parent / "cases"
AMPLITUDES = [20.0 * 10 ** (step / 10) for step in range(14)]


# DETECTION LAW

def test_law_recovers_gain_and_knee():
    outputs = detection_law(AMPLITUDES, 1.5, 0.004, 90.0)
    gain, knee = fit_law(AMPLITUDES, outputs, 1.5)
    assert gain == pytest.approx(0.004, rel=0.01)
    assert knee == pytest.approx(90.0, rel=0.01)


def test_law_tells_doubled_gain_and_halved_knee():
    gain, knee = fit_law(AMPLITUDES, detection_law(AMPLITUDES, 0.0, 0.008, 45.0), 0.0)
    assert gain == pytest.approx(0.008, rel=0.01)
    assert knee == pytest.approx(45.0, rel=0.01)


def test_law_square_below_knee():
    # 6 dB of amplitude far below the knee gives 12 dB of output
    low, high = detection_law([10.0, 20.0], 0.0, 0.004, 5000.0)
    assert 20 * math.log10(high / low) == pytest.approx(12.0, abs=0.05)


def test_law_zero_is_taken_off():
    outputs = detection_law(AMPLITUDES, -3.0, 0.004, 90.0)
    gain, _ = fit_law(AMPLITUDES, outputs, -3.0)
    assert gain == pytest.approx(0.004, rel=0.01)


@pytest.mark.parametrize("outputs", [[], [1.0, 2.0], [1.0, float("nan"), 3.0]])
def test_law_rejects_short_or_garbled(outputs):
    with pytest.raises(MeasurementError):
        fit_law(AMPLITUDES[:len(outputs)], outputs, 0.0)


def test_law_rejects_falling_output_below_zero():
    outputs = list(detection_law(AMPLITUDES, 0.0, 0.004, 90.0))
    outputs[0] = -1.0
    with pytest.raises(MeasurementError):
        fit_law(AMPLITUDES, outputs, 0.0)


# PREAMPLIFIER

def test_preamp_recovers_gain_and_limit():
    inputs = np.arange(0.0, 500.0, 5.0)
    outputs = 760.0 * np.tanh(2.2 * inputs / 760.0)
    gain, limit = fit_preamp(inputs, outputs)
    assert gain == pytest.approx(2.2, rel=0.01)
    assert limit == pytest.approx(760.0, rel=0.01)


def test_preamp_rejects_falling_transfer():
    inputs = np.arange(0.0, 100.0, 5.0)
    with pytest.raises(MeasurementError):
        fit_preamp(inputs, -2.0 * inputs)


def test_preamp_rejects_missing_small_signal():
    with pytest.raises(MeasurementError):
        fit_preamp([100.0, 200.0, 300.0], [200.0, 380.0, 520.0])


# MODEL OUTPUT

def test_model_output_read():
    thresholds, sweeps = read_model_output((CASES / "model_sweep.txt").read_text())
    assert thresholds["h_sine"] == pytest.approx(41.35)
    assert thresholds["l_prbs7"] == pytest.approx(58.2)
    assert sweeps == {"h_sine": 0, "l_sine": 2, "h_prbs7": 0, "l_prbs7": 1}


def test_model_output_missing_threshold_fails():
    text = (CASES / "model_sweep.txt").read_text()
    text = "\n".join(line for line in text.splitlines() if "threshold l_sine" not in line)
    with pytest.raises(MeasurementError):
        read_model_output(text)


def test_model_output_garbled_fails():
    text = (CASES / "model_sweep.txt").read_text().replace("41.35", "nan")
    with pytest.raises(MeasurementError):
        read_model_output(text)


# AGREEMENT

def test_agreement_known_distance():
    model = {"h_sine": 40.0 * 10 ** (0.3 / 20), "l_sine": 80.0}
    assert agreement_db(model, {"h_sine": 40.0, "l_sine": 80.0}) == pytest.approx(0.3)


@pytest.mark.parametrize("first, second", [(0.2, -0.6), (-0.6, 0.2)])
def test_agreement_takes_worst_either_order(first, second):
    model = {"h_sine": 40.0 * 10 ** (first / 20), "l_sine": 80.0 * 10 ** (second / 20)}
    assert agreement_db(model, {"h_sine": 40.0, "l_sine": 80.0}) == pytest.approx(0.6)


def test_agreement_rejects_different_rows():
    with pytest.raises(MeasurementError):
        agreement_db({"h_sine": 40.0}, {"l_sine": 80.0})


def test_parameter_file_rejects_nan():
    assert "localparam real SINE_GAIN = 0.004;" in parameter_file({"SINE_GAIN": 0.004})
    with pytest.raises(MeasurementError):
        parameter_file({"SINE_GAIN": float("nan")})


# SWEEPS

def test_sweep_clean_rise_has_no_error():
    assert sweep_errors([0, 0, 1, 2, 3, 4, 5, 6, 7, 7]) == 0


@pytest.mark.parametrize("codes, errors", [([0, 1, 0, 1, 2, 3, 4, 5, 6, 7], 1),
                                           ([0, 1, 3, 4, 5, 6, 7], 1),
                                           ([0, 1, 2, 3, 4, 5, 6], 1),
                                           ([0, 2, 1, 2, 3, 4, 5, 6, 7], 2)])
def test_sweep_errors_counted(codes, errors):
    assert sweep_errors(codes) == errors


@pytest.mark.parametrize("codes", [[], [0, 8], [0, -1, 7]])
def test_sweep_rejects_garbled(codes):
    with pytest.raises(MeasurementError):
        sweep_errors(codes)


def test_thermometer_code_and_bubble():
    assert thermometer_code([1, 1, 1, 0, 0, 0, 0]) == (3, True)
    assert thermometer_code([1, 0, 1, 0, 0, 0, 0]) == (2, False)
    with pytest.raises(MeasurementError):
        thermometer_code([1, 1, 0])
