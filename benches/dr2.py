import math
import sys
from pathlib import Path

from quosam import MeasurementError, power_law_threshold, read_figures
from quosam.bench import Corner, emit
from quosam.chain import chain_staircase, operating_point, tap_levels

LOW, HIGH = 36.0, 44.0
TOP_LOW, TOP_HIGH = 290.0, 350.0
CODE1, CODE7 = 40.0, 40.0 * 10 ** 0.9
FIGURES = ["temperature", "idle_ua", "branch_ua", "tap0_mv", "tap9_mv", "chain_offset_mv",
           "low_mv", "high_mv", "top_low_mv", "top_high_mv", "code1_branch_mv",
           "code7_branch_mv"]


def currents(corner):
    """Detector idle current and tail-branch current, in uA, from their resistors."""
    figures = read_figures(corner.run_deck("currents", "idle_currents.sp"), ["idle", "branch"])
    return figures["idle"], figures["branch"]


def thresholds(row, tap0, tap9):
    """Range H code-1 and range L code-7 thresholds (mV) of one temperature's chain."""
    offset = row["chain_offset_mv"]
    code1 = power_law_threshold(LOW, row["low_mv"], HIGH, row["high_mv"], offset, tap0)
    code7 = power_law_threshold(TOP_LOW, row["top_low_mv"], TOP_HIGH, row["top_high_mv"],
                                offset, tap9)
    return code1, code7


def main():
    corner = Corner()
    idle, branch = currents(corner)
    offset = operating_point(corner, "static")["chain"]
    taps = tap_levels(corner, "taps")
    outputs = chain_staircase(corner, "conversion", [LOW, HIGH, TOP_LOW, TOP_HIGH], hold=0.8e-6,
                              first_hold=1.3e-6)
    row = {"chain_offset_mv": offset, "low_mv": outputs[0], "high_mv": outputs[1],
           "top_low_mv": outputs[2], "top_high_mv": outputs[3]}
    code1, code7 = thresholds(row, taps[0], taps[9])
    values = [corner.temp, idle, branch, taps[0], taps[9], offset] + outputs + [code1, code7]
    for name, value in zip(FIGURES, values):
        emit(name, value)


def summary(logs):
    """Code-1 and code-7 thresholds over temperature, with taps held at their 27 C levels
    (no correction) and with the tail branch's own taps, from one log per temperature."""
    rows = [read_figures(Path(path).read_text(), FIGURES) for path in logs]
    rows.sort(key=lambda row: row["temperature"])
    reference = [row for row in rows if row["temperature"] == 27]
    if len(reference) != 1:
        raise MeasurementError("the 27 C run is missing")
    reference = reference[0]
    table = []
    for row in rows:
        held = thresholds(row, reference["tap0_mv"], reference["tap9_mv"])
        table.append((row["temperature"], row["idle_ua"], row["branch_ua"], *held,
                      row["code1_branch_mv"], row["code7_branch_mv"]))
    return table


def db(value, nominal):
    return 20 * math.log10(value / nominal)


if __name__ == "__main__":
    try:
        if len(sys.argv) > 1:
            print("| Temperature (C) | Idle current (uA) | Branch current (uA) | Code 1, taps held | "
                  "Code 7 L, taps held | Code 1, branch | Code 7 L, branch |")
            print("|---|---|---|---|---|---|---|")
            for temp, idle, branch, code1, code7, code1_b, code7_b in summary(sys.argv[1:]):
                print(f"| {temp:.0f} | {idle:.3f} | {branch:.3f} | "
                      f"{code1:.2f} mV ({db(code1, CODE1):+.2f} dB) | "
                      f"{code7:.1f} mV ({db(code7, CODE7):+.2f} dB) | "
                      f"{code1_b:.2f} mV ({db(code1_b, CODE1):+.2f} dB) | "
                      f"{code7_b:.1f} mV ({db(code7_b, CODE7):+.2f} dB) |")
        else:
            main()
    except MeasurementError as reason:
        print(f"dr2: {reason}", file=sys.stderr)
        sys.exit(1)
