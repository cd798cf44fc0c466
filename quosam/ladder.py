import math
import re

import numpy as np

from .checks import MeasurementError, positive, positive_array, same_length

PAIRS = [40.0 * 10 ** (k / 10) for k in range(10)]
CURVE = re.compile(r"^curve:\s+(\S+) mV in,\s+(\S+) mV out\s*$")
TAP = re.compile(r"^threshold ([HL])(\d): .*, tap (\S+) mV\s*$")
RANGE_FIRST_PAIR = {"H": 0, "L": 3}


def output_at(amplitudes, outputs, amplitude):
    """Chain output at one amplitude, interpolated in log amplitude and log output."""
    amplitudes = positive_array(amplitudes, "amplitudes", 2)
    outputs = positive_array(outputs, "outputs", 2)
    same_length(amplitudes, outputs, "amplitudes", "outputs")
    amplitude = positive(amplitude, "amplitude")
    order = np.argsort(amplitudes)
    amplitudes, outputs = amplitudes[order], outputs[order]
    if np.any(np.diff(amplitudes) <= 0):
        raise MeasurementError("amplitudes repeat")
    if not amplitudes[0] <= amplitude <= amplitudes[-1]:
        raise MeasurementError(f"{amplitude:.2f} mV lies outside the curve, "
                               f"{amplitudes[0]:.2f} to {amplitudes[-1]:.2f} mV")
    return float(np.exp(np.interp(math.log(amplitude), np.log(amplitudes), np.log(outputs))))


def targets(amplitudes, outputs, pairs=PAIRS):
    """Tap-pair levels that put each threshold where the chain gives that level."""
    levels = [output_at(amplitudes, outputs, pair) for pair in pairs]
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise MeasurementError("chain output does not rise from pair to pair")
    return levels


def refit(lengths, taps, wanted):
    """New string lengths from the measured taps and the wanted ones.

    lengths holds the top resistor, the nine segments from pair 0 upward (each a half-step, one
    on each side) and the centre between the two pair-0 taps, all of one width. The string
    carries a fixed sink current, so each length scales with the voltage it must drop, and the
    top takes up what the upper half gains or loses so that the centre stays where it was."""
    top = positive(lengths["top"], "top length")
    centre = positive(lengths["centre"], "centre length")
    segments = [positive(value, "segment length") for value in lengths["segments"]]
    taps = [positive(value, "measured tap") for value in taps]
    wanted = [positive(value, "wanted tap") for value in wanted]
    if not len(segments) + 1 == len(taps) == len(wanted):
        raise MeasurementError(f"{len(segments)} segments need {len(segments) + 1} taps, "
                               f"got {len(taps)} measured and {len(wanted)} wanted")
    for name, levels in (("measured", taps), ("wanted", wanted)):
        if any(b <= a for a, b in zip(levels, levels[1:])):
            raise MeasurementError(f"{name} taps do not rise")

    new_centre = centre * wanted[0] / taps[0]
    new_segments = [length * (wanted[k + 1] - wanted[k]) / (taps[k + 1] - taps[k])
                    for k, length in enumerate(segments)]
    upper_old = centre / 2 + sum(segments)
    upper_new = new_centre / 2 + sum(new_segments)
    new_top = top + upper_old - upper_new
    if new_top <= 0:
        raise MeasurementError("the top resistor cannot absorb the upper half's growth")
    return {"top": new_top, "centre": new_centre, "segments": new_segments}


def read_thresholds_log(text):
    """Transfer curve and the ten measured tap levels from a thresholds log at typical."""
    amplitudes, outputs, taps = [], [], {}
    for line in text.splitlines():
        curve = CURVE.match(line)
        if curve:
            amplitudes.append(float(curve.group(1)))
            outputs.append(float(curve.group(2)))
            continue
        tap = TAP.match(line)
        if tap:
            pair = RANGE_FIRST_PAIR[tap.group(1)] + int(tap.group(2)) - 1
            level = float(tap.group(3))
            if pair in taps and abs(taps[pair] - level) > 1e-6:
                raise MeasurementError(f"pair {pair} has two tap levels")
            taps[pair] = level
    missing = [pair for pair in range(len(PAIRS)) if pair not in taps]
    if missing:
        raise MeasurementError(f"no tap level for pairs {missing}")
    if len(amplitudes) < 2:
        raise MeasurementError("no transfer curve")
    return amplitudes, outputs, [taps[pair] for pair in range(len(PAIRS))]
