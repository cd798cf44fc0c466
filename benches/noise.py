import math
import sys

from quosam import (MeasurementError, input_referred, integrate_density, read_figures,
                    read_wrdata, settled_slope, slope)
from quosam.bench import DECKS, Corner, emit
from quosam.chain import chain_staircase
from quosam.noise import assign_groups, device_densities, input_density, split_check
from quosam.spice import read_probes

F_LOW, F_HIGH = 1e3, 5e6
LOW, HIGH = 38.0, 42.0
# SLOPE HOLDS
# At ff, 1.62 V, 85 C the chain's output overshoots and comes back within about 2.5 us of the
# first level and 2 us of the second.
FIRST_HOLD, HOLD = 3.0e-6, 2.0e-6
LONGER = 2
SWEEP = {"points": 40, "start": f"{F_LOW:g}", "stop": f"{F_HIGH * 1.2:g}"}

# GROUPS
# Devices of the detector's groups are named in probes.inc, a list for each side. The other groups
# are instances of the chain deck.
DETECTOR_GROUPS = [("Rg", "rg"), ("M1", "m1"), ("Rs", "rs"), ("RL1", "rl1"), ("M3", "m3"),
                   ("M2", "m2"), ("second stage", "second_stage"),
                   ("follower and R-Cd", "follower")]
SIDES = ("detector", "replica")
BLOCK_GROUPS = [("preamplifier", "preamplifier", ["xpre"]), ("bias", "bias", ["xbias"]),
                ("comparator loads", "comparator_loads", [f"xload{k}" for k in range(7)]),
                ("50 ohm source", "source", ["rsrc"])]


def chain_groups(probes):
    """Groups of the chain deck as (label, figure name, instance paths), in print order."""
    groups = []
    for label, key in DETECTOR_GROUPS:
        for side in SIDES:
            variable = f"noise_{side}_{key}"
            if variable not in probes:
                raise MeasurementError(f"probes.inc does not set {variable}")
            devices = probes[variable]
            devices = (devices,) if isinstance(devices, str) else devices
            groups.append((f"{label}, {side}", f"{key}_{side}",
                           [f"xdet.{device}" for device in devices]))
    return groups + BLOCK_GROUPS


def comparator_inputs(probes):
    inputs = probes.get("comparator_inputs")
    if not inputs:
        raise MeasurementError("probes.inc does not set comparator_inputs")
    return (inputs,) if isinstance(inputs, str) else inputs


def resistor_check(corner):
    """Fail unless a res_high_po divider makes its thermal noise in .noise at this corner."""
    log = corner.run_deck("resistor_noise", "resistor_noise.sp")
    figures = read_figures(log, ["resistance", "density"])
    kelvin = corner.temp + 273.15
    expected = math.sqrt(4 * 1.380649e-23 * kelvin * figures["resistance"])
    if abs(figures["density"] / expected - 1) > 0.05:
        raise MeasurementError(f"res_high_po noise {figures['density']:.3g} V/rtHz, "
                               f"expected {expected:.3g}")


def band_power(frequency, density):
    return integrate_density(frequency, density, F_LOW, F_HIGH) ** 2


def chain_noise(corner, groups):
    """Output noise power of the chain over the band, in V^2, with the power of each group."""
    log = corner.run_deck("chain_noise", "chain_noise.sp", SWEEP)
    data = read_wrdata(corner.place("chain_noise") / "chain_noise.txt")
    if "onoise_spectrum" not in data:
        raise MeasurementError("chain_noise.txt has no onoise_spectrum")
    densities = device_densities(data)
    members = assign_groups(list(densities), [(name, paths) for name, _, paths in groups])
    powers = {name: sum(band_power(data["frequency"], data[densities[path]]) for path in paths)
              for name, paths in members.items()}
    if members["other"]:
        print("in no group: " + " ".join(members["other"]))
    common = read_figures(log, ["common"])["common"]
    return band_power(data["frequency"], data["onoise_spectrum"]), powers, common


def comparator_noise(corner, common, inputs):
    """Power of each of comparator 1's input devices over the band at its input, in V^2, and the
    input-referred power of its whole continuous path."""
    parameters = {**SWEEP, "common": f"{common:.6f}"}
    corner.run_deck("comparator_noise", "comparator_noise.sp", parameters)
    data = read_wrdata(corner.place("comparator_noise") / "comparator_noise.txt")
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in data:
            raise MeasurementError(f"comparator_noise.txt has no {name}")
    densities = device_densities(data)
    members = assign_groups(list(densities), [(device, [f"xcmp.{device}"]) for device in inputs])
    frequency = data["frequency"]
    powers = {}
    for device in inputs:
        powers[device] = sum(
            band_power(frequency, input_density(data[densities[path]], data["inoise_spectrum"],
                                                data["onoise_spectrum"]))
            for path in members[device])
    return powers, band_power(frequency, data["inoise_spectrum"])


def main():
    corner = Corner()
    probes = read_probes(DECKS / "probes.inc")
    groups = chain_groups(probes)
    inputs = comparator_inputs(probes)
    resistor_check(corner)

    chain_power, powers, common = chain_noise(corner, groups)
    comparator_powers, whole_power = comparator_noise(corner, common, inputs)
    comparator_power = sum(comparator_powers.values())
    low, high = chain_staircase(corner, "slope", [LOW, HIGH], hold=HOLD, first_hold=FIRST_HOLD)
    gain = slope(LOW, low, HIGH, high)

    # SETTLING
    # The same two levels held twice as long; the slope read must agree with it.
    low, high = chain_staircase(corner, "slope_longer", [LOW, HIGH], hold=LONGER * HOLD,
                                first_hold=LONGER * FIRST_HOLD)
    gain_longer = slope(LOW, low, HIGH, high)
    print(f"slope {gain:.4f} mV/mV held {FIRST_HOLD * 1e6:g} and {HOLD * 1e6:g} us, "
          f"{gain_longer:.4f} held {LONGER} times as long")
    emit("slope_held_longer_mv_per_mv", gain_longer)
    settled_slope(gain, gain_longer)

    # SPLIT
    # Every group is referred through the same slope, so shares of power hold at the input too.
    powers["comparator 1 inputs"] = comparator_power
    total_power = chain_power + comparator_power
    added = split_check(powers, total_power)

    def at_input(power):
        return input_referred(math.sqrt(power) * 1e3, gain) * 1e3

    print(f"chain output {math.sqrt(chain_power) * 1e6:.1f} uV rms, comparator "
          f"{math.sqrt(comparator_power) * 1e6:.1f} uV rms at its input, slope {gain:.3f} mV/mV "
          f"at 40 mV")
    print(f"comparator's whole continuous path {math.sqrt(whole_power) * 1e6:.1f} uV rms at its "
          "input, not counted")
    print("estimate: .noise at zero input, chain and the comparator's four input devices")
    print(f"groups at the input, {F_LOW / 1e3:g} kHz to {F_HIGH / 1e6:g} MHz, uV rms and share of "
          f"the total power; they add up to {added * 100:.2f} %")

    def cell(power):
        return f"{at_input(power):7.1f} {power / total_power:6.1%}"

    print(f"  {'group':24s} {'detector':>15s} {'replica':>15s}")
    for label, _ in DETECTOR_GROUPS:
        print(f"  {label:24s} " + " ".join(f"{cell(powers[f'{label}, {side}']):>15s}"
                                          for side in SIDES))
    for side in SIDES:
        powers[f"{side} side"] = sum(powers[f"{label}, {side}"] for label, _ in DETECTOR_GROUPS)
    print(f"  {'whole side':24s} " + " ".join(f"{cell(powers[f'{side} side']):>15s}"
                                              for side in SIDES))
    for label in [label for label, _, _ in BLOCK_GROUPS] + ["comparator 1 inputs", "other"]:
        print(f"  {label:24s} {cell(powers[label]):>15s}")
    for device, power in comparator_powers.items():
        print(f"  {'comparator 1 ' + device:24s} {cell(power):>15s}")

    emit("input_mv_rms", at_input(total_power) / 1e3)
    emit("chain_output_uv_rms", math.sqrt(chain_power) * 1e6)
    emit("comparator_uv_rms", math.sqrt(comparator_power) * 1e6)
    emit("slope_mv_per_mv", gain)
    emit("split_sum", added)
    for label, key, _ in groups:
        emit(f"{key}_uv_rms", at_input(powers[label]))
    for side in SIDES:
        emit(f"{side}_side_uv_rms", at_input(powers[f"{side} side"]))
    emit("comparator1_inputs_uv_rms", at_input(comparator_power))
    emit("other_uv_rms", at_input(powers["other"]))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as reason:
        print(f"noise: {reason}", file=sys.stderr)
        sys.exit(1)
