import re
import sys
from collections import OrderedDict, defaultdict

from .checks import MeasurementError

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$", re.IGNORECASE)
RES = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__res_high_po\S*)\s+(.*)$", re.IGNORECASE)
CAP = re.compile(r"^(C\S+)\s+(\S+)\s+(\S+)\s+(\S+)$", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)=(\S+)")
SUMMED = ("w", "ad", "as", "pd", "ps")

# Couplings under this (F) are taken to vss at both ends.
SMALL = 1e-15


def parameters(text, line, required):
    values = dict((key.lower(), value) for key, value in PARAMETER.findall(text))
    for key in required:
        if key not in values:
            raise MeasurementError(f"device without {key}: {line}")
    try:
        return {key: float(value) for key, value in values.items()}
    except ValueError:
        raise MeasurementError(f"device parameter is not a number: {line}") from None


def farads(text, line):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}
    try:
        if text[-1].lower() in scale:
            return float(text[:-1]) * scale[text[-1].lower()]
        return float(text)
    except (ValueError, IndexError):
        raise MeasurementError(f"capacitor value is not a number: {line}") from None


def merge_fingers(lines):
    """Fingers that share model, length, gate, body and diffusion nets become one device.

    Magic extracts every finger as a device of its own. A merged device carries the sums of
    width, junction areas and perimeters, with nf the number of fingers. A device whose four
    terminals are one net (a shorted dummy) does nothing and is dropped.
    """
    groups = OrderedDict()
    out = []
    for line in lines:
        match = MOS.match(line.strip())
        if not match:
            out.append(line)
            continue
        name, drain, gate, source, body, model, text = match.groups()
        values = parameters(text, line.strip(), ("w", "l"))
        if drain == gate == source == body:
            continue

        # Diffusion nets are ordered so that a flipped finger joins its group.
        if source < drain:
            drain, source = source, drain
            values["ad"], values["as"] = values.get("as", 0.0), values.get("ad", 0.0)
            values["pd"], values["ps"] = values.get("ps", 0.0), values.get("pd", 0.0)
        key = (model.lower(), values["l"], drain, gate, source, body)
        if key not in groups:
            groups[key] = {"name": name, "fingers": 0, **{item: 0.0 for item in SUMMED}}
            out.append(key)
        group = groups[key]
        group["fingers"] += int(values.get("nf", 1))
        for item in SUMMED:
            group[item] += values.get(item, 0.0)

    result = []
    for item in out:
        if isinstance(item, tuple):
            model, length, drain, gate, source, body = item
            group = groups[item]
            sums = " ".join(f"{key}={group[key]:.6g}" for key in SUMMED)
            result.append(f"{group['name']} {drain} {gate} {source} {body} {model} "
                          f"{sums} l={length:.6g} nf={group['fingers']}")
        else:
            result.append(item)
    return result


def merge_segments(lines, ports):
    """Straight res_high_po segments in series become one device of their summed length.

    A net between two segments of the same model and body, that reaches nothing but
    capacitors, is removed. Its capacitors move to the ends of the merged resistor, half to
    each. The merged device has one pair of contact heads, as the schematic's device has, so
    it is about 2 % lower than the drawn chain, whose every segment has its own.
    """
    resistors = {}
    uses = defaultdict(int)
    for index, line in enumerate(lines):
        match = RES.match(line.strip())
        if match:
            name, first, second, body, model, text = match.groups()
            values = parameters(text, line.strip(), ("l",))
            key = (model.lower(), values.get("w"))
            resistors[index] = {"name": name, "ends": [first, second], "body": body,
                                "model": model, "values": values, "key": key}
            uses[body] += 1
            continue
        if CAP.match(line.strip()) or line.startswith("*") or line.lower().startswith((".subckt", ".ends")):
            continue
        for net in line.split()[1:]:
            if "=" not in net:
                uses[net] += 1

    # nets between exactly two segments of one kind
    touching = defaultdict(list)
    for index, resistor in resistors.items():
        for net in resistor["ends"]:
            touching[net].append(index)
    inner = set()
    for net, indices in touching.items():
        if net in ports or uses[net] or len(indices) != 2 or indices[0] == indices[1]:
            continue
        first, second = (resistors[index] for index in indices)
        if first["key"] == second["key"] and first["body"] == second["body"]:
            inner.add(net)

    # chains from one outer end to the other
    merged = {}
    moved = {}
    done = set()
    for index, resistor in resistors.items():
        if index in done:
            continue
        outer = [net for net in resistor["ends"] if net not in inner]
        if len(outer) != 2 and len(outer) != 1:
            continue
        if len(outer) == 2:
            done.add(index)
            continue
        chain, nets, net, current = [index], [], outer[0], index
        while True:
            other = [end for end in resistors[current]["ends"] if end != net]
            net = other[0] if other else net
            if net not in inner:
                break
            nets.append(net)
            current = [item for item in touching[net] if item != current][0]
            chain.append(current)
        done.update(chain)
        length = sum(resistors[item]["values"]["l"] for item in chain)
        ends = (outer[0], net)
        merged[chain[0]] = (f"{resistor['name']} {ends[0]} {ends[1]} {resistor['body']} "
                            f"{resistor['model']} " + " ".join(
                                f"{key}={value:.6g}" if key != "l" else f"l={length:.6g}"
                                for key, value in resistor["values"].items()))
        for item in chain[1:]:
            merged[item] = None
        for inner_net in nets:
            moved[inner_net] = ends

    result = []
    for index, line in enumerate(lines):
        if index in merged:
            if merged[index] is not None:
                result.append(merged[index])
            continue
        match = CAP.match(line.strip())
        if match and (match.group(2) in moved or match.group(3) in moved):
            name, first, second, value = match.groups()
            value = farads(value, line.strip())
            for part, ends in enumerate(zip(moved.get(first, (first, first)),
                                            moved.get(second, (second, second)))):
                result.append(f"{name}_{part} {ends[0]} {ends[1]} {value / 2:.6g}")
            continue
        result.append(line)
    return result


def lump_capacitors(lines):
    """Couplings under SMALL go to vss at both ends; parallel capacitors are summed."""
    result = []
    pairs = OrderedDict()
    for line in lines:
        match = CAP.match(line.strip())
        if not match:
            if line.lower().startswith(".ends"):
                for index, ((first, second), value) in enumerate(pairs.items()):
                    result.append(f"Cl{index} {first} {second} {value:.6g}")
                pairs.clear()
            result.append(line)
            continue
        _, first, second, value = match.groups()
        value = farads(value, line.strip())
        if first == second:
            continue
        if value < SMALL and "vss" not in (first, second):
            for net in (first, second):
                pairs[(net, "vss")] = pairs.get((net, "vss"), 0.0) + value
        else:
            key = tuple(sorted((first, second)))
            pairs[key] = pairs.get(key, 0.0) + value
    return result


def reduce(lines):
    subckts = [line for line in lines if line.lower().startswith(".subckt")]
    if len(subckts) != 1:
        raise MeasurementError(f"{len(subckts)} subcircuits, one expected")
    if any(line.startswith("+") for line in lines):
        raise MeasurementError("continuation lines are not read")
    ports = set(subckts[0].split()[2:])
    return lump_capacitors(merge_segments(merge_fingers(lines), ports))


def main(arguments):
    if len(arguments) != 1:
        raise MeasurementError("usage: python -m quosam.reduce EXTRACTED.spice")
    try:
        with open(arguments[0]) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"{arguments[0]}: {error.strerror}") from None
    print(f"* {arguments[0]}, reduced by quosam.reduce")
    for line in reduce(lines):
        print(line)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as reason:
        print(f"error: {reason}", file=sys.stderr)
        sys.exit(1)
