import sys

from quosam import MeasurementError
from quosam.bench import Corner, emit
from quosam.chain import chain_staircase, tap_levels
from quosam.whole import START, check_los, run_whole, window_middle, wrong_reads

FREQUENCY = 200e6
SEARCH = [45.0 * 10 ** (step / 20) for step in range(10)]
CODE = 3
# The bias holds the filters of vb and of the replica bypassed until its start signal falls,
# 19 us after the ramp at slow_cold, so the hold runs past that. Over a hold this long the
# logic runs as RTL through d_cosim, because its cell netlist would triple the run time.
HOLD = 22.0e-6


def main():
    corner = Corner()

    # CODE-3 WINDOW OF RANGE H
    outputs = chain_staircase(corner, "window", SEARCH, frequency=FREQUENCY)
    taps = tap_levels(corner, "window_taps")
    level, edges = window_middle(SEARCH, outputs, taps, CODE)
    print(f"code {CODE} window at {FREQUENCY / 1e6:.0f} MHz: {edges[0]:.2f} to {edges[1]:.2f} mV")
    emit("level_mv", level)

    # SUPPLY RAMP AND RESET WITH THE SIGNAL PRESENT
    plan = [(level, "H", CODE, HOLD)]
    _, samples, release = run_whole(corner, plan, "ramp", "whole_cosim.sp", ramp_supply=True)
    print("codes: " + " ".join(str(sample[1]) for sample in samples))
    print("los:   " + " ".join(str(sample[2]) for sample in samples))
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
