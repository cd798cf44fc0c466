START = 25e-9


def pwl(points):
    """PWL of (time, value) pairs, where a value may also be a parameter expression."""
    words = []
    for time, value in points:
        words.append(f"{time:.7g}")
        words.append(value if isinstance(value, str) else f"{value:.6g}")
    return "pwl(" + " ".join(words) + ")"


def envelope(levels_mv, holds, start=START, ramp=1e-9):
    """PWL amplitude in volts: level i from the end of hold i-1, each step ramped over 1 ns."""
    points = [(0.0, 0.0)]
    previous = 0.0
    edge = start
    for level, hold in zip(levels_mv, holds):
        points.append((edge, previous))
        points.append((edge + ramp, level * 1e-3))
        previous = level * 1e-3
        edge += hold
    return "vamp amp 0 " + pwl(points)


def ends(holds, start=START):
    """End time of each level."""
    total = start
    result = []
    for hold in holds:
        total += hold
        result.append(total)
    return result


def prbs7_bits(count, seed=0x7F):
    """Bits of x^7 + x^6 + 1 from a fixed seed."""
    state = seed
    bits = []
    for _ in range(count):
        bits.append(state & 1)
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
    return bits


def prbs7_pattern(rate, edge=80e-12):
    """Repeating NRZ PRBS7 of plus and minus one on node bits, with finite edges."""
    period = 1.0 / rate
    values = [1.0 if bit else -1.0 for bit in prbs7_bits(127)]
    points = [(0.0, values[0])]
    for index in range(1, 127):
        if values[index] != values[index - 1]:
            time = index * period
            points.append((time - edge / 2, values[index - 1]))
            points.append((time + edge / 2, values[index]))

    # The pattern repeats, so the last bit turns back to the first one at the period's end.
    end = 127 * period
    if values[-1] != values[0]:
        points.append((end - edge, values[-1]))
    points.append((end, values[0]))
    return "vbits bits 0 " + pwl(points) + " r=0"


def range_steps(changes, edge=0.2e-9):
    """PWL of the range pin from (time, range name) pairs, the first at time zero."""
    level = {"H": "0", "L": "{vdd}"}
    if not changes or changes[0][0] != 0:
        raise ValueError("the range pin needs a level at time zero")
    points = [(0.0, level[changes[0][1]])]
    for (time, name), (_, previous) in zip(changes[1:], changes[:-1]):
        if name != previous:
            points.append((time, level[previous]))
            points.append((time + edge, level[name]))
    return "vrange range_l 0 " + pwl(points)


def average_measures(prefix, vector, finish, window):
    """Lines that average a vector over the window before each finish time."""
    return "\n".join(f"meas tran {prefix}_{index} avg {vector} from={end - window:.6g} to={end:.6g}"
                     for index, end in enumerate(finish))


def sample_measures(names, times):
    """Lines that read each (figure prefix, vector) pair at each time."""
    return "\n".join(f"meas tran {prefix}_{index} find {vector} at={time:.6g}"
                     for index, time in enumerate(times) for prefix, vector in names)
