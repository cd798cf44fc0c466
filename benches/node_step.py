import sys
from statistics import mean

from quosam import MeasurementError, read_figures
from quosam.bench import Corner, emit
from quosam.stimulus import average_measures

NODES = ("first", "second", "detector", "chain")
WINDOW = 5e-9
RISE, FALL, STOP = 0.526e-6, 2.526e-6, 4.6e-6


def settling(times, shares, start, stop, fraction):
    """Time from start after which the share of the step stays at fraction or more until stop."""
    settled = None
    for time, share in zip(times, shares):
        if not start < time <= stop:
            continue
        if share >= fraction:
            settled = time if settled is None else settled
        else:
            settled = None
    if settled is None:
        raise MeasurementError(f"node did not settle to {fraction:.0%} within {stop - start:.3g} s")
    return settled - start


def main():
    corner = Corner()
    count = int(round((STOP - 0.5e-6) / WINDOW))
    finish = [0.5e-6 + WINDOW * (index + 1) for index in range(count)]
    measures = "\n".join(average_measures(node, node, finish, WINDOW) for node in NODES)
    log = corner.run_deck("node_step", "node_step.sp", data={"measures.inc": measures})
    for node in NODES:
        figures = read_figures(log, [f"{node}_{index}" for index in range(count)])
        values = [figures[f"{node}_{index}"] for index in range(count)]
        base = mean([value for time, value in zip(finish, values) if time <= RISE])
        top = mean([value for time, value in zip(finish, values) if FALL - 25e-9 < time <= FALL])
        rise = [(value - base) / (top - base) for value in values]
        fall = [(top - value) / (top - base) for value in values]
        emit(f"{node}_step_mv", (top - base) * 1e3)
        for share in (0.63, 0.95):
            emit(f"{node}_rise{int(share * 100)}_ns",
                 settling(finish, rise, RISE, FALL, share) * 1e9)
            emit(f"{node}_fall{int(share * 100)}_ns",
                 settling(finish, fall, FALL, STOP, share) * 1e9)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as reason:
        print(f"node_step: {reason}", file=sys.stderr)
        sys.exit(1)
