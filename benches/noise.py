import math
import sys

from quosam import (MeasurementError, input_referred, integrate_density, read_figures,
                    read_wrdata, slope)
from quosam.bench import Corner, emit
from quosam.chain import chain_staircase

F_LOW, F_HIGH = 1e3, 5e6
LOW, HIGH = 38.0, 42.0
SWEEP = {"points": 40, "start": f"{F_LOW:g}", "stop": f"{F_HIGH * 1.2:g}"}


def resistor_check(corner):
    """Fail unless a res_high_po divider makes its thermal noise in .noise at this corner."""
    log = corner.run_deck("resistor_noise", "resistor_noise.sp")
    figures = read_figures(log, ["resistance", "density"])
    kelvin = corner.temp + 273.15
    expected = math.sqrt(4 * 1.380649e-23 * kelvin * figures["resistance"])
    if abs(figures["density"] / expected - 1) > 0.05:
        raise MeasurementError(f"res_high_po noise {figures['density']:.3g} V/rtHz, "
                               f"expected {expected:.3g}")


def band_rms(corner, name, deck, written, vector, parameters=None):
    """Noise density that a deck writes, integrated over the band, in V rms, and the deck's log."""
    log = corner.run_deck(name, deck, {**SWEEP, **(parameters or {})})
    data = read_wrdata(corner.place(name) / written, [vector])
    return integrate_density(data["frequency"], data[vector], F_LOW, F_HIGH), log


def comparator_pairs(corner, common):
    """Input-referred noise of comparator 1's signal and reference pairs over the band, in V rms,
    and that of its whole continuous path for the record."""
    parameters = {"points": SWEEP["points"], "start": f"{F_LOW:g}", "stop": f"{F_HIGH:g}",
                  "common": f"{common:.6f}"}
    log = corner.run_deck("comparator_noise", "comparator_noise.sp", parameters)
    names = [f"pair_xm_{device}" for device in ("inp", "inn", "refp", "refn")]
    figures = read_figures(log, names + ["whole"])
    return math.sqrt(sum(figures[name] ** 2 for name in names)), figures["whole"]


def main():
    corner = Corner()
    resistor_check(corner)
    chain_rms, log = band_rms(corner, "chain_noise", "chain_noise.sp", "chain_noise.txt",
                              "onoise_spectrum")
    common = read_figures(log, ["common"])["common"]
    comparator_rms, whole = comparator_pairs(corner, common)
    low, high = chain_staircase(corner, "slope", [LOW, HIGH], hold=0.8e-6, first_hold=1.3e-6)
    gain = slope(LOW, low, HIGH, high)
    total = math.hypot(chain_rms * 1e3, comparator_rms * 1e3)
    print(f"chain output {chain_rms * 1e6:.1f} uV rms, comparator {comparator_rms * 1e6:.1f} "
          f"uV rms at its input, slope {gain:.3f} mV/mV at 40 mV")
    print(f"comparator's whole continuous path {whole * 1e6:.1f} uV rms at its input, not counted")
    print("estimate: .noise at zero input, chain and the comparator's four input devices")
    emit("input_mv_rms", input_referred(total, gain))
    emit("chain_output_uv_rms", chain_rms * 1e6)
    emit("comparator_uv_rms", comparator_rms * 1e6)
    emit("slope_mv_per_mv", gain)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as reason:
        print(f"noise: {reason}", file=sys.stderr)
        sys.exit(1)
