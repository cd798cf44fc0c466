from .checks import MeasurementError
from .spice import read_figures
from .stimulus import average_measures, ends, envelope, prbs7_pattern, sample_measures

WINDOW = 250e-9
RANGE_PAIRS = {"H": range(0, 7), "L": range(3, 10)}


def step_for(frequency):
    """Largest step that keeps the rectified average within 0.5 percent: 20 points a cycle."""
    return f"{0.05 / frequency * 1e12:.3g}p"


def source(waveform, frequency, decks, parameters, data):
    """Sine or PRBS7 deck of a pair, with its step and pattern added to the run's files."""
    if waveform == "sine":
        parameters["frequency"] = f"{frequency:.6g}"
        parameters["step"] = step_for(frequency)
        return decks[0]
    if waveform == "prbs7":
        # Alternate bits are the pattern's fastest cycle, at half the bit rate. Its edges are
        # corners of the PWL, where ngspice places a step anyway.
        parameters["step"] = step_for(frequency / 2)
        data["pattern.inc"] = prbs7_pattern(frequency)
        return decks[1]
    raise MeasurementError(f"unknown waveform {waveform!r}")


def chain_staircase(corner, name, levels_mv, frequency=1e9, hold=1.2e-6, first_hold=None,
                    waveform="sine", detector=False):
    """Settled chain output (pre_p - pre_n, mV) at each level of an ascending staircase.

    With detector set, the settled detector output (det_out - rep_out, mV) follows as a second list.
    """
    first_hold = first_hold or hold
    holds = [first_hold] + [hold] * (len(levels_mv) - 1)
    finish = ends(holds)
    measures = [average_measures("out", "out", finish, WINDOW)]
    if detector:
        measures.append(average_measures("detector", "detector", finish, WINDOW))
    data = {"staircase.inc": envelope(levels_mv, holds), "measures.inc": "\n".join(measures)}
    parameters = {"stop": f"{finish[-1]:.6g}"}
    deck = source(waveform, frequency, ("chain_staircase.sp", "chain_prbs7.sp"), parameters, data)
    log = corner.run_deck(name, deck, parameters, data)

    count = len(levels_mv)
    outputs = read_figures(log, [f"out_{index}" for index in range(count)])
    chain = [outputs[f"out_{index}"] * 1e3 for index in range(count)]
    if not detector:
        return chain
    inputs = read_figures(log, [f"detector_{index}" for index in range(count)])
    return chain, [inputs[f"detector_{index}"] * 1e3 for index in range(count)]


def tap_levels(corner, name):
    """Differential tap levels (mV) of all ten pairs from an operating point of bias and ladder."""
    log = corner.run_deck(name, "ladder_taps.sp")
    figures = read_figures(log, [f"pair{k}" for k in range(10)])
    return [figures[f"pair{k}"] for k in range(10)]


def operating_point(corner, name):
    """Chain, detector and pair-0 levels (mV) and the preamplifier common mode (V) at zero
    input, each also without mismatch under the name with _nominal."""
    names = ["chain", "detector", "tap0", "common", "chain_nominal", "detector_nominal",
             "tap0_nominal"]
    return read_figures(corner.run_deck(name, "operating_point.sp"), names)


def front_decisions(corner, name, range_name, levels_mv, frequency=200e6, hold=1.1e-6,
                    first_hold=1.1e-6, waveform="sine", timeout=1500):
    """Comparator outputs of the whole analog front at the end of each ascending level.

    With a 1.1 us hold the last decision of a level is taken 1.025 us after its step, past the
    specification's settling time. A 200 MHz sine keeps that hold inside the bench's minutes."""
    if range_name not in RANGE_PAIRS:
        raise MeasurementError(f"unknown range {range_name!r}")
    holds = [first_hold] + [hold] * (len(levels_mv) - 1)
    # Levels end 25 ns after a falling clock edge, so the last decision is 75 ns old.
    finish = ends(holds)
    reads = [end - 10e-9 for end in finish]
    outputs = [(f"q{j}", f"v(th{j})") for j in range(7)]
    data = {"staircase.inc": envelope(levels_mv, holds),
            "measures.inc": sample_measures(outputs, reads)}
    parameters = {"range_bit": 1 if range_name == "L" else 0, "stop": f"{finish[-1]:.6g}"}
    deck = source(waveform, frequency, ("front_decisions.sp", "front_prbs7.sp"), parameters, data)
    log = corner.run_deck(name, deck, parameters, data, timeout=timeout)
    names = [f"q{j}_{index}" for index in range(len(levels_mv)) for j in range(7)]
    figures = read_figures(log, names)
    return [[1 if figures[f"q{j}_{index}"] > corner.vdd / 2 else 0 for j in range(7)]
            for index in range(len(levels_mv))]
