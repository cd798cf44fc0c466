import sys

from quosam import MeasurementError
from quosam.bench import Corner, emit
from quosam.whole import START, check_los, code_window, run_whole, show, wrong_reads

CODE = 3
# The bias holds the filters of vb and of the replica bypassed until its start signal falls,
# about 21 us after the ramp at slow_cold, so the hold runs past that. run_whole fails when
# the signal falls less than 1 us before the hold ends. Over a hold this long the
# logic runs as RTL through d_cosim, because its cell netlist would triple the run time.
HOLD = 25.0e-6


def main():
    corner = Corner()

    level = code_window(corner, CODE)
    emit("level_mv", level)

    # SUPPLY RAMP AND RESET WITH THE SIGNAL PRESENT
    plan = [(level, "H", CODE, HOLD)]
    _, samples, release = run_whole(corner, plan, "ramp", "whole_cosim.sp", ramp_supply=True)
    show(samples)
    errors = check_los([sample for sample in samples if sample[3] > 0.9 * corner.vdd], release)
    if wrong_reads(samples, START + HOLD - 300e-9, START + HOLD, CODE):
        errors += 1
    emit("errors", errors)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as reason:
        print(f"startup_signal: {reason}", file=sys.stderr)
        sys.exit(1)
