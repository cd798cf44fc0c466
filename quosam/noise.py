import math

import numpy as np

from .checks import MeasurementError, finite, finite_array, positive, positive_array, same_length


def _segment_power(f_start, f_end, f_a, f_b, p_a, p_b):
    # Power law between the points, or a straight line where one end is zero
    if p_a == 0.0 or p_b == 0.0:
        slope = (p_b - p_a) / (f_b - f_a)
        p_start = p_a + slope * (f_start - f_a)
        p_end = p_a + slope * (f_end - f_a)
        return 0.5 * (p_start + p_end) * (f_end - f_start)

    exponent = math.log(p_b / p_a) / math.log(f_b / f_a) + 1.0
    log_start = math.log(f_start / f_a)
    log_end = math.log(f_end / f_a)
    if exponent == 0.0:
        return p_a * f_a * (log_end - log_start)

    # expm1 keeps the result accurate for a density close to 1/f
    span = math.expm1(exponent * (log_end - log_start)) / exponent
    return p_a * f_a * math.exp(exponent * log_start) * span


def integrate_density(freq, density, f_low, f_high):
    freq = positive_array(freq, "freq", 2)
    density = finite_array(density, "density", 2)
    same_length(freq, density, "freq", "density")
    if np.any(np.diff(freq) <= 0.0):
        raise MeasurementError("freq is not strictly rising")
    if np.any(density < 0.0):
        raise MeasurementError("density is negative")
    f_low = positive(f_low, "f_low")
    f_high = positive(f_high, "f_high")
    if f_high <= f_low:
        raise MeasurementError(f"band [{f_low}, {f_high}] is empty")
    if f_low < freq[0] or f_high > freq[-1]:
        raise MeasurementError(
            f"band [{f_low}, {f_high}] is not covered by data from {freq[0]} to {freq[-1]}")

    power = density ** 2
    total = 0.0
    for index in range(freq.size - 1):
        f_a, f_b = freq[index], freq[index + 1]
        f_start, f_end = max(f_a, f_low), min(f_b, f_high)
        if f_end > f_start:
            total += _segment_power(f_start, f_end, f_a, f_b, power[index], power[index + 1])
    return math.sqrt(total)


# NOISE BY DEVICE AND GROUP

def device_densities(columns):
    """Vector of each device's total output noise density in a noise1 plot, by instance path.

    ngspice names a device's total onoise.<element> or onoise_<element>, and each of the device's
    sources the same name with a suffix after a dot or an underscore. The element of a subcircuit
    device is its letter and its path (m.xdet.xm1.msky130_fd_pr__nfet_01v8)."""
    candidates = sorted(name for name in columns
                        if name.lower().startswith("onoise") and name.lower() != "onoise_spectrum")
    known = set(candidates)
    densities = {}
    for name in candidates:
        if len(name) < 8 or name[6] not in "._":
            raise MeasurementError(f"noise vector {name!r} is not named as a device's")
        cuts = [index for index in range(7, len(name)) if name[index] in "._"]
        if any(name[:index] in known for index in cuts):
            continue
        element = name[7:].lower()
        path = element.split(".", 1)[1] if "." in element else element
        if path in densities:
            raise MeasurementError(f"two noise vectors for device {path}")
        densities[path] = name
    if not densities:
        raise MeasurementError("no device noise vectors; the noise command needs its last argument")
    return densities


def assign_groups(paths, groups):
    """Devices of each group, from (group, instance paths) in order, and the rest under other.

    A path names a device or every device below an instance. One that names nothing fails, because
    a device was renamed, and so does a device that falls in two groups."""
    members = {name: [] for name, _ in groups}
    if "other" in members:
        raise MeasurementError("a group may not be called other")
    owner = {}
    for name, prefixes in groups:
        if not prefixes:
            raise MeasurementError(f"group {name} has no devices")
        for prefix in prefixes:
            prefix = prefix.lower()
            found = [path for path in paths if path == prefix or path.startswith(prefix + ".")]
            if not found:
                raise MeasurementError(f"group {name}: no device at {prefix}")
            for path in found:
                if owner.get(path, name) != name:
                    raise MeasurementError(f"{path} is in groups {owner[path]} and {name}")
                owner[path] = name
                if path not in members[name]:
                    members[name].append(path)
    members["other"] = [path for path in paths if path not in owner]
    return members


def input_density(device, input_total, output_total):
    """A device's output noise density referred to the input by the total's own ratio."""
    device = finite_array(device, "device density")
    input_total = finite_array(input_total, "input density")
    output_total = positive_array(output_total, "output density")
    same_length(device, output_total, "device density", "output density")
    same_length(input_total, output_total, "input density", "output density")
    return device * input_total / output_total


def split_check(powers, total, tolerance=0.01):
    """Fail unless the groups' powers add up to the total power within the tolerance."""
    total = positive(total, "total power")
    added = sum(finite(value, f"power of {name}") for name, value in powers.items())
    if abs(added / total - 1.0) > tolerance:
        raise MeasurementError(f"groups add up to {added / total:.4f} of the total power, "
                               f"not within {tolerance:.0%}")
    return added / total


def slope(a1, s1, a2, s2):
    a1, s1 = finite(a1, "a1"), finite(s1, "s1")
    a2, s2 = finite(a2, "a2"), finite(s2, "s2")
    if a1 == a2:
        raise MeasurementError("both runs have the same amplitude")
    gain = (s2 - s1) / (a2 - a1)
    if gain <= 0.0:
        raise MeasurementError(f"slope {gain} is not positive")
    return gain


def settled_slope(read, settled, tolerance=0.02):
    """Relative error of a slope read with the bench's holds against the same levels held longer.

    Fails unless the two agree within the tolerance."""
    read = positive(read, "slope read")
    settled = positive(settled, "slope held longer")
    error = read / settled - 1.0
    if abs(error) > tolerance:
        raise MeasurementError(f"slope {read:.4g} read with the bench's holds is {error:+.1%} from "
                               f"{settled:.4g} held longer, not within {tolerance:.0%}: the chain "
                               "has not settled")
    return error


def input_referred(rms_out, slope):
    rms_out = finite(rms_out, "rms_out")
    if rms_out < 0.0:
        raise MeasurementError(f"rms_out {rms_out} is negative")
    return rms_out / positive(slope, "slope")


def power_law_threshold(a1, s1, a2, s2, s0, target):
    a1, a2 = positive(a1, "a1"), positive(a2, "a2")
    s0 = finite(s0, "s0")
    rise1 = positive(finite(s1, "s1") - s0, "s1 - s0")
    rise2 = positive(finite(s2, "s2") - s0, "s2 - s0")
    rise_target = positive(finite(target, "target") - s0, "target - s0")
    if a1 == a2:
        raise MeasurementError("both runs have the same amplitude")

    power = math.log(rise2 / rise1) / math.log(a2 / a1)
    if not 0.5 <= power <= 3.0:
        raise MeasurementError(f"fitted power {power:.3f} is outside 0.5 to 3")
    return a1 * (rise_target / rise1) ** (1.0 / power)


def db_mv(amplitude_mv):
    return 20.0 * math.log10(positive(amplitude_mv, "amplitude_mv"))
