import math

from .bench import emit
from .checks import MeasurementError, finite, positive
from .spice import read_figures
from .stimulus import envelope, range_steps, sample_measures
from .chain import chain_staircase, tap_levels
from .thresholds import crossing

START = 0.525e-6
START_NODE = "xquosam.xfront.start"
LOS_SAMPLES = 8
WINDOW_SEARCH = [45.0 * 10 ** (step / 20) for step in range(10)]
OUTPUTS = [("c0", "v(code0)"), ("c1", "v(code1)"), ("c2", "v(code2)"), ("l", "v(los)"),
           ("v", "v(vdd)")]


# READS

def read_times(stop):
    """Falling clock edges are at multiples of 100 ns, and the outputs are read 20 ns after each."""
    return [round(20e-9 + index * 100e-9, 12) for index in range(int((stop - 20e-9) / 100e-9) + 1)]


def decode(figures, reads):
    """(time, code, los, supply) of each read, every output against half the supply of that read."""
    samples = []
    for index, time in enumerate(reads):
        supply = finite(figures.get(f"v_{index}"), f"v_{index}")
        high = supply / 2
        bits = [finite(figures.get(f"c{bit}_{index}"), f"c{bit}_{index}") for bit in range(3)]
        los = finite(figures.get(f"l_{index}"), f"l_{index}")
        code = sum((1 << bit) * (value > high) for bit, value in enumerate(bits))
        samples.append((time, code, int(los > high), supply))
    return samples


def run_whole(corner, plan, name, deck, frequency=200e6, step="250p", ramp_supply=False,
              supply_step=None):
    """Codes and flags of the whole circuit through a plan of (level mV, range, code, hold)
    segments from START, read after every falling clock edge.

    supply_step is (time, volts) of a step on the supply with a 1 ns edge. After a supply ramp
    the bias's start signal must fall at least 1 us before the first segment ends, so that the
    segment's last reads come after the filters of vb and of the replica are released."""
    levels = [segment[0] for segment in plan]
    holds = [segment[3] for segment in plan]
    stop = START + sum(holds)
    edges = [START + sum(holds[:index]) for index in range(len(holds))]
    ranges = [(0.0, plan[0][1])]
    ranges += [(edge, segment[1]) for edge, segment in zip(edges[1:], plan[1:])]
    release = 1.2e-6 if ramp_supply else 150e-9
    reads = read_times(stop)
    measures = sample_measures(OUTPUTS, reads)
    if ramp_supply:
        measures += f"\nmeas tran start_fall when v({START_NODE})={corner.vdd / 2:.6g} fall=last"
    data = {"stimulus.inc": envelope(levels, holds, start=START) + "\n" + range_steps(ranges),
            "measures.inc": measures}
    parameters = {"frequency": f"{frequency:.6g}", "release": f"{release:.6g}", "step": step,
                  "stop": f"{stop:.6g}"}
    if ramp_supply:
        parameters["supply_start"] = 0
    if supply_step is not None:
        parameters["step_at"] = f"{supply_step[0]:.6g}"
        parameters["supply_step"] = f"{supply_step[1]:.6g}"
    log = corner.run_deck(name, deck, parameters, data)
    names = [f"{kind}_{index}" for index in range(len(reads)) for kind, _ in OUTPUTS]
    if ramp_supply:
        fall = read_figures(log, ["start_fall"])["start_fall"]
        emit(f"{name}_start_fall_us", fall * 1e6)
        if fall > edges[0] + holds[0] - 1.0e-6:
            raise MeasurementError(f"the start signal falls at {fall * 1e6:.2f} us, "
                                   f"less than 1 us before the hold ends")
    return edges, decode(read_figures(log, names), reads), release


# CHECKS

def check_codes(plan, edges, samples):
    """Segments whose last two reads differ from the expected code."""
    wrong = 0
    for segment, edge in zip(plan, edges):
        level, range_name, expected, hold = segment
        last = [sample for sample in samples if edge + hold - 200e-9 < sample[0] <= edge + hold]
        seen = [sample[1] for sample in last]
        if len(seen) != 2:
            raise MeasurementError(f"segment at {edge * 1e6:.3f} us has {len(seen)} reads")
        verdict = "ok" if all(code == expected for code in seen) else "WRONG"
        print(f"range {range_name}, {level:6.1f} mV: code {seen[-1]}, expected {expected}, {verdict}")
        if verdict != "ok":
            wrong += 1
    return wrong


def check_los(samples, release):
    """Reads whose flag differs from the specification's, replayed on the codes the circuit gave."""
    wrong = 0
    flag, count = 1, 0
    for time, code, los, _ in samples:
        if time < release:
            if los != 1 or code != 0:
                print(f"{time * 1e6:.2f} us: in reset code {code} los {los}, expected 0 and 1")
                wrong += 1
            flag, count = 1, 0
            continue
        if code == 0:
            count = min(count + 1, LOS_SAMPLES)
            if count == LOS_SAMPLES:
                flag = 1
        else:
            count = 0
            if code >= 2:
                flag = 0
        if los != flag:
            print(f"{time * 1e6:.2f} us: los {los} after code {code}, expected {flag}")
            wrong += 1
    return wrong


def wrong_reads(samples, start, stop, code, los=None):
    """Reads after start up to stop whose code, or flag where los is given, is not the one named."""
    window = [sample for sample in samples if start < sample[0] <= stop]
    if not window:
        raise MeasurementError(f"no reads between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    wrong = 0
    for time, seen, flag, _ in window:
        if seen != code or (los is not None and flag != los):
            wanted = f"code {code}" + ("" if los is None else f" los {los}")
            print(f"{time * 1e6:.2f} us: code {seen} los {flag}, expected {wanted}")
            wrong += 1
    return wrong


def window_middle(amplitudes, outputs, taps, code, pairs=range(0, 7)):
    """Geometric middle of a code's window from a rising staircase of the chain output, where the
    window's edges are the crossings of the code's own pair and the next one."""
    pairs = list(pairs)
    if not 1 <= code <= 6:
        raise MeasurementError(f"code {code} has no window between two pairs")
    if min(outputs) <= 0:
        raise MeasurementError("chain output not positive in the window search")
    logs = [math.log(positive(value, "output")) for value in outputs]
    edges = [crossing(amplitudes, logs, math.log(positive(taps[pair], f"pair {pair}")))
             for pair in (pairs[code - 1], pairs[code])]
    return math.sqrt(edges[0] * edges[1]), edges


def code_window(corner, code, frequency=200e6):
    """Middle of a range H code's window at this corner, from a chain staircase and the taps."""
    outputs = chain_staircase(corner, "window", WINDOW_SEARCH, frequency=frequency)
    taps = tap_levels(corner, "window_taps")
    level, edges = window_middle(WINDOW_SEARCH, outputs, taps, code)
    print(f"code {code} window at {frequency / 1e6:.0f} MHz: {edges[0]:.2f} to {edges[1]:.2f} mV")
    return level


def show(samples):
    print("codes: " + " ".join(str(sample[1]) for sample in samples))
    print("los:   " + " ".join(str(sample[2]) for sample in samples))
