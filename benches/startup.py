import sys

from quosam import MeasurementError
from quosam.bench import Corner, emit
from quosam.whole import START, code_window, run_whole, show, wrong_reads

CODE = 3
SUPPLY_STEP = 0.05
# The bias holds the filters of vb and of the replica bypassed until its start signal falls,
# about 21 us after the ramp at slow_cold, so the hold runs past that. run_whole fails when
# the signal falls less than 1 us before the hold ends.
HOLD = 25.0e-6
AFTER = 2.0e-6
SETTLE = 2.0e-6


def main():
    corner = Corner()

    # RAMP, HOLD AND SUPPLY STEP WITH NO INPUT
    # Steps come 25 ns after a falling clock edge, as the levels do.
    step_at = START + HOLD + 25e-9
    plan = [(0.0, "H", 0, HOLD), (0.0, "H", 0, AFTER)]
    # With no carrier a 1 ns step serves, and reads the same codes and flags as 250 ps at
    # every corner.
    _, samples, _ = run_whole(corner, plan, "quiet", "whole_cosim.sp", step="1n",
                              ramp_supply=True, supply_step=(step_at, SUPPLY_STEP))
    show(samples)
    end = START + HOLD
    emit("hold_errors", wrong_reads(samples, end - 1.0e-6, end, 0, los=1))
    emit("step_errors", wrong_reads(samples, step_at, end + AFTER, 0, los=1))

    # SUPPLY STEP ON A CODE-3 LEVEL OF RANGE H
    level = code_window(corner, CODE)
    emit("level_mv", level)
    step_at = START + SETTLE + 25e-9
    plan = [(level, "H", CODE, SETTLE), (level, "H", CODE, AFTER)]
    _, samples, _ = run_whole(corner, plan, "code3", "whole_cosim.sp",
                              supply_step=(step_at, SUPPLY_STEP))
    show(samples)

    # A record with no limit. The three reads before the step count too, so that a level that
    # never reached code 3 cannot read as steady.
    emit("step_departures", wrong_reads(samples, step_at - 300e-9, START + SETTLE + AFTER, CODE))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as reason:
        print(f"startup: {reason}", file=sys.stderr)
        sys.exit(1)
