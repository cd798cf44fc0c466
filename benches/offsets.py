import sys

from quosam import MeasurementError, db_mv, power_law_threshold, read_figures, slope
from quosam.bench import Corner, emit
from quosam.chain import chain_staircase, operating_point
from quosam.offsets import share_db

LOW, HIGH = 36.0, 44.0


def comparator_offset(corner, common):
    """Offset of comparator 1 alone from a slow ramp at the preamplifier's common mode, in mV."""
    log = corner.run_deck("ramp", "cmp_ramp.sp", {"vcm": f"{common:.6f}"})
    return read_figures(log, ["cmp_offset_mv"])["cmp_offset_mv"]


def main():
    corner = Corner()
    point = operating_point(corner, "static")
    (low, high), (detector_low, detector_high) = chain_staircase(
        corner, "conversion", [LOW, HIGH], hold=0.8e-6, first_hold=1.3e-6, detector=True)
    cmp_offset = comparator_offset(corner, point["common"])

    # The comparator flips where the chain output equals the pair-0 level plus its own offset.
    chain_offset, tap0 = point["chain"], point["tap0"]
    threshold = power_law_threshold(LOW, low, HIGH, high, chain_offset, tap0 + cmp_offset)
    print(f"chain {chain_offset:+.3f} mV at zero input, {low:.3f} mV at {LOW} mV, "
          f"{high:.3f} mV at {HIGH} mV; pair 0 at {tap0:.3f} mV")
    emit("code1_h_dbmv", db_mv(threshold))
    emit("code1_h_mv", threshold)
    emit("cmp_offset_mv", cmp_offset)
    emit("chain_offset_mv", chain_offset)

    # SHARES OF EACH BLOCK
    # Offsets are taken against the same circuit without mismatch and referred to the chain
    # output, the detector's through the preamplifier gain between the two levels.
    gain = slope(detector_low, low, detector_high, high)
    detector = gain * (point["detector"] - point["detector_nominal"])
    preamp = chain_offset - point["chain_nominal"] - detector
    ladder = tap0 - point["tap0_nominal"]
    need = point["tap0_nominal"] - point["chain_nominal"]
    print(f"preamplifier gain {gain:.3f}; at the chain output detector and replica "
          f"{detector:+.3f} mV, preamplifier {preamp:+.3f} mV, ladder {ladder:+.3f} mV")
    shifts = {"detector": -detector, "preamp": -preamp, "ladder": ladder, "comparator": cmp_offset}
    for block, shift in shifts.items():
        emit(f"{block}_share_db", share_db(LOW, low, HIGH, high, chain_offset, need, shift))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as reason:
        print(f"offsets: {reason}", file=sys.stderr)
        sys.exit(1)
