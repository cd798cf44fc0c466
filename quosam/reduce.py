import re
import sys
from collections import OrderedDict, defaultdict

from .checks import MeasurementError
from .spice import NUMBER

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$", re.IGNORECASE)
RES = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__res_high_po\S*)\s+(.*)$", re.IGNORECASE)
CAP = re.compile(r"^(C\S+)\s+(\S+)\s+(\S+)\s+(\S+)$", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)=(\S+)")
SUMMED = ("w", "ad", "as", "pd", "ps")
WRAPPER = re.compile(r"^sky130_fd_pr__res_high_po_(\d+)p(\d+)$", re.IGNORECASE)

SCALED = re.compile(rf"^({NUMBER})(meg|[tgkmunpfa])?$", re.IGNORECASE)
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}

# Couplings under this (F) are taken to vss at both ends.
SMALL = 1e-15


def parameters(text, line, required):
    values = dict((key.lower(), value) for key, value in PARAMETER.findall(text))
    for key in required:
        if key not in values:
            raise MeasurementError(f"device without {key}: {line}")
    try:
        return {key: number(value) for key, value in values.items()}
    except ValueError:
        raise MeasurementError(f"device parameter is not a number: {line}") from None


def number(text):
    """A SPICE number with its scale suffix (Magic writes large perimeters as 3.3k)."""
    match = SCALED.match(text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE[(match.group(2) or "").lower()]


def farads(text, line):
    try:
        return number(text)
    except ValueError:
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


def generic_resistors(lines):
    """Width-named res_high_po wrappers become the kit's generic device with that width.

    The schematic uses the generic device, so a merged resistor then has the same
    instance path inside it (rbody, rhead) for the benches' mismatch and noise probes.
    """
    result = []
    for line in lines:
        match = RES.match(line.strip())
        wrapper = WRAPPER.match(match.group(5)) if match else None
        if wrapper:
            name, first, second, body, _, text = match.groups()
            width = f"{int(wrapper.group(1))}.{wrapper.group(2)}"
            line = f"{name} {first} {second} {body} sky130_fd_pr__res_high_po w={width} {text}"
        result.append(line)
    return result


def drop_shorted(lines):
    result = []
    for line in lines:
        match = RES.match(line.strip())
        if match and len(set(match.group(2, 3, 4))) == 1:
            continue
        result.append(line)
    return result


def schematic_devices(lines):
    """Devices of a schematic netlist as (name, kind, model, nets, values), in netlist order."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    devices = []
    for line in joined:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        model = next((field for field in fields[1:] if field.lower().startswith("sky130_fd_pr__")), None)
        if model is None:
            raise MeasurementError(f"schematic device without a kit model: {line}")
        nets = fields[1:fields.index(model)]
        kind = "mos" if "fet" in model.lower() else "res" if "res_" in model.lower() else "cap"
        if len(nets) != {"mos": 4, "res": 3, "cap": 2}[kind]:
            raise MeasurementError(f"schematic device with {len(nets)} nets: {line}")
        values = {key.lower(): value for key, value in PARAMETER.findall(line)}
        devices.append((fields[0], kind, model.lower(), nets, values))
    return devices


def signature(kind, model, nets, length):
    if kind == "mos":
        drain, gate, source, body = nets
        return (model, gate, body, tuple(sorted((drain, source))), round(float(length), 3))
    if kind == "res":
        return (model, nets[2], tuple(sorted(nets[:2])))
    return (model, tuple(nets))


def schematic_names(lines, schematic):
    """Each device takes the name of the schematic device with its model, length and nets.

    The extracted nets carry the schematic's names, so after merging every schematic device
    has one match (parallel copies, such as two resistors between the same nets, in order).
    A device left over keeps Magic's name; a schematic device left without one fails.
    """
    free = defaultdict(list)
    for name, kind, model, nets, values in schematic_devices(schematic):
        length = values.get("l", "0") if kind == "mos" else None
        try:
            free[signature(kind, model, nets, length)].append(name)
        except ValueError:
            raise MeasurementError(f"schematic length is not a number: {name}") from None
    result = []
    for line in lines:
        fields = line.split()
        kind = None
        if MOS.match(line.strip()):
            kind, nets, model = "mos", fields[1:5], fields[5]
        elif RES.match(line.strip()):
            kind, nets, model = "res", fields[1:4], fields[4]
        elif len(fields) > 3 and fields[0].upper().startswith("X") and "cap_mim" in fields[3].lower():
            kind, nets, model = "cap", fields[1:3], fields[3]
        if kind:
            length = dict(PARAMETER.findall(line)).get("l", "0") if kind == "mos" else None
            names = free.get(signature(kind, model.lower(), nets, length))
            if names:
                line = " ".join([names.pop(0)] + fields[1:])
        result.append(line)
    missing = sorted(name for names in free.values() for name in names)
    if missing:
        raise MeasurementError("schematic devices with no extracted match: " + " ".join(missing))
    return result


def reduce(lines, schematic=None):
    subckts = [line for line in lines if line.lower().startswith(".subckt")]
    if len(subckts) != 1:
        raise MeasurementError(f"{len(subckts)} subcircuits, one expected")
    if any(line.startswith("+") for line in lines):
        raise MeasurementError("continuation lines are not read")
    ports = set(subckts[0].split()[2:])
    lines = lump_capacitors(merge_segments(merge_fingers(generic_resistors(lines)), ports))
    lines = drop_shorted(lines)
    return lines if schematic is None else schematic_names(lines, schematic)


def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None


def main(arguments):
    if len(arguments) != 2:
        raise MeasurementError("usage: python -m quosam.reduce EXTRACTED.spice SCHEMATIC.spice")
    lines = reduce(read_lines(arguments[0]), read_lines(arguments[1]))
    print(f"* {arguments[0]}, reduced by quosam.reduce with the device names of {arguments[1]}")
    for line in lines:
        print(line)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as reason:
        print(f"error: {reason}", file=sys.stderr)
        sys.exit(1)
