import sys

from quosam import MeasurementError, db_mv, read_figures, slope
from quosam.bench import Corner, emit
from quosam.chain import chain_staircase, operating_point
from quosam.offsets import bracketed_threshold, share_db

LOW, HIGH = 36.0, 44.0


def comparator_offset(corner, common, name="ramp"):
    """Offset of comparator 1 alone from a slow ramp at the preamplifier's common mode, in mV."""
    log = corner.run_deck(name, "cmp_ramp.sp", {"vcm": f"{common:.6f}", "decide": 0})
    return read_figures(log, ["cmp_offset_mv"])["cmp_offset_mv"]


def main():
    corner = Corner()
    point = operating_point(corner, "static")
    cmp_offset = comparator_offset(corner, point["common"])
    chain_offset, tap0 = point["chain"], point["tap0"]

    # CONVERSION GAIN
    # The comparator flips where the chain output equals the pair-0 level plus its own offset.
    # A sample whose threshold lies outside 36 to 44 mV gets runs of its own around it, because
    # the power law through two levels holds only near them.
    runs = []

    def conversion(amplitude_low, amplitude_high):
        name = "conversion" if not runs else f"conversion_{len(runs) + 1}"
        runs.append((amplitude_low, amplitude_high))
        chain, detector = chain_staircase(corner, name, [amplitude_low, amplitude_high],
                                          hold=0.8e-6, first_hold=1.3e-6, detector=True)
        return chain[0], chain[1], detector[0], detector[1]

    threshold, bottom, top, (low, high, detector_low, detector_high) = bracketed_threshold(
        conversion, chain_offset, tap0 + cmp_offset, LOW, HIGH)
    print(f"chain {chain_offset:+.3f} mV at zero input, {low:.3f} mV at {bottom:.2f} mV, "
          f"{high:.3f} mV at {top:.2f} mV; pair 0 at {tap0:.3f} mV")
    if len(runs) > 1:
        tried = ", ".join(f"{first:.2f} to {second:.2f}" for first, second in runs)
        print(f"threshold outside 36 to 44 mV, brackets run (mV): {tried}")
    emit("brackets", len(runs))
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
        emit(f"{block}_share_db", share_db(bottom, low, top, high, chain_offset, need, shift))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as reason:
        print(f"offsets: {reason}", file=sys.stderr)
        sys.exit(1)
