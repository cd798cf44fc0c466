import math
import re

import numpy as np

from .checks import MeasurementError

KNEES = np.logspace(math.log10(5.0), math.log10(5000.0), 2001)
LIMITS = np.linspace(100.0, 3000.0, 2901)
THRESHOLD = re.compile(r"^threshold (\w+) = ([-+0-9.eE]+)\s*$")
SWEEP_ERRORS = re.compile(r"^sweep_errors (\w+) = (\d+)\s*$")
THRESHOLD_NAMES = ("h_sine", "l_sine", "h_prbs7", "l_prbs7")


def _finite(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{name}: no values")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: not finite")
    return array


def detection_law(amplitude, zero, gain, knee):
    """Detector output (mV) of the model's law at an amplitude (mV peak)."""
    amplitude = np.asarray(amplitude, dtype=float)
    return zero + gain * amplitude ** 2 / (1.0 + amplitude / knee)


def fit_law(amplitudes, outputs, zero):
    """Gain and knee of the detection law, least squares on the relative error.

    The zero-input output is given, and each point's rise above it is fitted."""
    amplitudes = _finite(amplitudes, "amplitudes")
    rises = _finite(outputs, "detector outputs") - zero
    if amplitudes.size != rises.size or amplitudes.size < 3:
        raise MeasurementError("detection law needs three or more points of both lists")
    if np.any(amplitudes <= 0) or np.any(rises <= 0):
        raise MeasurementError("detection law needs positive amplitudes and rises")

    # For a given knee the gain is linear, so only the knee is searched.
    best = None
    for knee in KNEES:
        shape = amplitudes ** 2 / (1.0 + amplitudes / knee)
        ratio = shape / rises
        gain = ratio.sum() / (ratio ** 2).sum()
        error = ((gain * ratio - 1.0) ** 2).sum()
        if best is None or error < best[0]:
            best = (error, gain, knee)
    _, gain, knee = best
    if knee in (KNEES[0], KNEES[-1]):
        raise MeasurementError(f"detection law knee at the end of its search, {knee:.4g} mV")
    return gain, knee


def fit_preamp(inputs, outputs, linear_mv=20.0):
    """Small-signal gain and output limit of out = limit * tanh(gain * in / limit)."""
    inputs = _finite(inputs, "preamplifier inputs")
    outputs = _finite(outputs, "preamplifier outputs")
    if inputs.size != outputs.size:
        raise MeasurementError("preamplifier lists differ in length")
    small = (inputs > 0) & (inputs <= linear_mv)
    if small.sum() < 2:
        raise MeasurementError(f"fewer than two preamplifier points up to {linear_mv} mV")
    gain = float(np.polyfit(inputs[small], outputs[small], 1)[0])
    if gain <= 0:
        raise MeasurementError(f"preamplifier gain {gain:.3g} is not positive")

    errors = [((limit * np.tanh(gain * inputs / limit) - outputs) ** 2).sum() for limit in LIMITS]
    limit = float(LIMITS[int(np.argmin(errors))])
    if limit in (LIMITS[0], LIMITS[-1]):
        raise MeasurementError(f"preamplifier limit at the end of its search, {limit:.4g} mV")
    return gain, limit


def read_model_output(text):
    """Code-1 thresholds (mV) and sweep error counts that the model's sweep bench prints."""
    thresholds, sweeps = {}, {}
    for line in text.splitlines():
        found = THRESHOLD.match(line.strip())
        if found:
            value = float(found.group(2))
            if not math.isfinite(value) or value <= 0:
                raise MeasurementError(f"model threshold {found.group(1)} is {value}")
            thresholds[found.group(1)] = value
            continue
        found = SWEEP_ERRORS.match(line.strip())
        if found:
            sweeps[found.group(1)] = int(found.group(2))
    missing = [name for name in THRESHOLD_NAMES if name not in thresholds]
    missing += [f"sweep {name}" for name in THRESHOLD_NAMES if name not in sweeps]
    if missing:
        raise MeasurementError(f"model printed no {', '.join(missing)}")
    return thresholds, sweeps


def agreement_db(model, transistors):
    """Worst distance in dB between model and transistor thresholds of the same names."""
    if not model or set(model) != set(transistors):
        raise MeasurementError("model and transistor thresholds name different rows")
    distances = []
    for name, value in model.items():
        other = transistors[name]
        if value <= 0 or other <= 0:
            raise MeasurementError(f"threshold {name} not positive")
        distances.append(abs(20 * math.log10(value / other)))
    return max(distances)


def parameter_file(values):
    """Include file of localparams for the model's sweep bench."""
    lines = []
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasurementError(f"model parameter {name} is {value}")
        lines.append(f"localparam real {name} = {value:.9g};")
    return "\n".join(lines) + "\n"


def sweep_errors(codes):
    """Codes that fall, codes skipped on the way up, and code 7 not reached, in a rising sweep."""
    if not codes or any(code not in range(8) for code in codes):
        raise MeasurementError(f"sweep codes {codes!r} are not codes 0 to 7")
    errors = 0
    for previous, code in zip(codes, codes[1:]):
        if code < previous or code > previous + 1:
            errors += 1
    if codes[-1] != 7:
        errors += 1
    return errors


def thermometer_code(decisions):
    """Count of ones of seven decisions, and whether they form a clean thermometer code."""
    if len(decisions) != 7 or any(value not in (0, 1) for value in decisions):
        raise MeasurementError(f"decisions {decisions!r} are not seven bits")
    count = sum(decisions)
    return count, list(decisions) == [1] * count + [0] * (7 - count)
