import math
from pathlib import Path

import pytest

from quosam import MeasurementError
from quosam.ladder import PAIRS, output_at, read_thresholds_log, refit, targets

# Square law, 0.01 mV out per mV squared in
GAIN = 0.01


def law(amplitude):
    return GAIN * amplitude ** 2


def curve():
    amplitudes = [PAIRS[0] * 10 ** ((2 * k - 1) / 20) for k in range(11)]
    return amplitudes, [law(amplitude) for amplitude in amplitudes]


# INTERPOLATION
def test_power_law_is_exact_in_log_log():
    amplitudes, outputs = curve()
    assert output_at(amplitudes, outputs, 40.0) == pytest.approx(16.0, rel=1e-9)
    assert output_at(amplitudes[::-1], outputs[::-1], 100.0) == pytest.approx(100.0, rel=1e-9)


def test_targets_follow_the_curve():
    amplitudes, outputs = curve()
    assert targets(amplitudes, outputs) == pytest.approx([law(pair) for pair in PAIRS], rel=1e-9)


def test_outside_the_curve_fails():
    amplitudes, outputs = curve()
    with pytest.raises(MeasurementError, match="outside"):
        output_at(amplitudes, outputs, 20.0)


def test_falling_curve_fails():
    amplitudes, outputs = curve()
    with pytest.raises(MeasurementError, match="does not rise"):
        targets(amplitudes, outputs[::-1])


# REFIT
LENGTHS = {"top": 700.0, "centre": 40.0, "segments": [10.0 + 5 * k for k in range(9)]}


def taps_of(lengths, current=0.1):
    """Differential levels of a symmetric string, in mV for lengths in um at 1 mV/um/current."""
    levels = [current * lengths["centre"]]
    for segment in lengths["segments"]:
        levels.append(levels[-1] + 2 * current * segment)
    return levels


def test_refit_lands_on_the_wanted_taps():
    measured = taps_of(LENGTHS)
    wanted = [level * 1.1 for level in measured]
    new = refit(LENGTHS, measured, wanted)
    assert taps_of(new) == pytest.approx(wanted, rel=1e-9)
    assert new["centre"] == pytest.approx(44.0)


def test_refit_keeps_the_centre_voltage():
    measured = taps_of(LENGTHS)
    wanted = [level * 0.8 for level in measured]
    new = refit(LENGTHS, measured, wanted)
    upper = lambda lengths: lengths["top"] + lengths["centre"] / 2 + sum(lengths["segments"])
    assert upper(new) == pytest.approx(upper(LENGTHS))
    assert new["top"] > LENGTHS["top"]


def test_one_segment_moves_alone():
    measured = taps_of(LENGTHS)
    wanted = list(measured)
    wanted[5:] = [level + 2.0 for level in measured[5:]]
    new = refit(LENGTHS, measured, wanted)
    changed = [k for k, (a, b) in enumerate(zip(LENGTHS["segments"], new["segments"]))
               if not math.isclose(a, b)]
    assert changed == [4]
    assert new["segments"][4] > LENGTHS["segments"][4]


def test_refit_rejects_bad_inputs():
    measured = taps_of(LENGTHS)
    with pytest.raises(MeasurementError, match="9 segments need 10 taps"):
        refit(LENGTHS, measured[:-1], measured[:-1])
    with pytest.raises(MeasurementError, match="wanted taps do not rise"):
        refit(LENGTHS, measured, measured[::-1])
    with pytest.raises(MeasurementError, match="not a number"):
        refit(LENGTHS, measured, ["x"] + measured[1:])


# LOG
LOG = Path(__file__).parent / "cases" / "thresholds_typical.log"


def test_log_gives_curve_and_taps():
    text = LOG.read_text()
    amplitudes, outputs, taps = read_thresholds_log(text)
    assert amplitudes[:2] == [30.0, 33.0]
    assert outputs[1] == pytest.approx(16.5)
    assert taps == pytest.approx([16.0 + k for k in range(10)])


def test_log_without_a_tap_fails():
    text = LOG.read_text()
    lines = [line for line in text.splitlines() if not line.startswith("threshold L7")]
    with pytest.raises(MeasurementError, match=r"no tap level for pairs \[9\]"):
        read_thresholds_log("\n".join(lines))
