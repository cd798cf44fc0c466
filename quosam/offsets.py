import math

from .checks import MeasurementError, finite, positive
from .noise import power_law_threshold


def share_db(a1, s1, a2, s2, s0, need, shift):
    """Move of the threshold in dB, on the power law through two runs, when the rise of the chain
    output that the comparator needs changes from need to need + shift."""
    need = finite(need, "need")
    shift = finite(shift, "shift")
    base = power_law_threshold(a1, s1, a2, s2, s0, s0 + need)
    moved = power_law_threshold(a1, s1, a2, s2, s0, s0 + need + shift)
    return 20.0 * math.log10(moved / base)


def bracketed_threshold(measure, s0, target, low, high, tries=4):
    """Threshold on the power law through two conversion runs whose bracket holds it.

    measure(low, high) returns the chain outputs at both amplitudes first. Where the estimate
    falls outside the bracket, the next bracket keeps the ratio and is centred on the estimate.
    Returns the threshold, the bracket and what its runs returned."""
    low, high = positive(low, "low"), positive(high, "high")
    if high <= low:
        raise MeasurementError(f"bracket {low} to {high} is empty")
    if tries < 1:
        raise MeasurementError("no conversion run allowed")
    ratio = math.sqrt(high / low)
    for _ in range(tries):
        result = measure(low, high)
        if result is None or len(result) < 2:
            raise MeasurementError(f"conversion runs at {low:.3f} and {high:.3f} mV gave no outputs")
        estimate = power_law_threshold(low, result[0], high, result[1], s0, target)
        if low <= estimate <= high:
            return estimate, low, high, result
        low, high = estimate / ratio, estimate * ratio
    raise MeasurementError(f"threshold {estimate:.3f} still outside its bracket after {tries} runs")
