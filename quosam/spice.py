import math
import re
from pathlib import Path

import numpy as np

from .checks import MeasurementError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(r"^\s*(\S+?)\s*=\s*(\S+)")


def _columns(header, name):
    wanted = name.lower()
    return [index for index, column in enumerate(header) if column.lower() == wanted]


def read_wrdata(path, names=None):
    """Columns of a wrdata file by name, the scale first; names None reads every column."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text().splitlines()

    # HEADER
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or not lines[0].strip():
        raise MeasurementError(f"{path}: no header line")
    header = lines[0].split()
    rows = lines[1:]
    if not rows:
        raise MeasurementError(f"{path}: no data rows")

    # DATA ROWS
    table = np.empty((len(rows), len(header)))
    for number, line in enumerate(rows, start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        for column, field in enumerate(fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasurementError(f"{path}:{number}: non-numeric field {field!r}") from None
            if not math.isfinite(value):
                raise MeasurementError(f"{path}:{number}: non-finite field {field!r}")
            table[number - 2, column] = value

    # SELECTED COLUMNS
    # ngspice writes a complex vector as two adjacent columns under one name,
    # so such a pair is returned as one complex array.
    result = {header[0]: table[:, 0]}
    if names is None:
        # A plot written whole repeats its scale as a vector, which is left out.
        names = [name for name in dict.fromkeys(header[1:]) if name.lower() != header[0].lower()]
    for name in names:
        if name.lower() == header[0].lower():
            result[name] = table[:, 0]
            continue
        found = _columns(header[1:], name)
        found = [index + 1 for index in found]
        if not found:
            raise MeasurementError(f"{path}: no column named {name!r}")
        if len(found) == 1:
            result[name] = table[:, found[0]]
        elif len(found) == 2 and found[1] == found[0] + 1:
            result[name] = table[:, found[0]] + 1j * table[:, found[1]]
        else:
            raise MeasurementError(f"{path}: column {name!r} is ambiguous")
    return result


def read_figures(text, names):
    seen = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            seen.setdefault(match.group(1).lower(), []).append(match.group(2))

    figures = {}
    for name in names:
        printed = seen.get(name.lower())
        if not printed:
            raise MeasurementError(f"figure {name!r} was not printed")
        values = []
        for field in printed:
            if not re.fullmatch(NUMBER, field):
                raise MeasurementError(f"figure {name!r} is not a number: {field!r}")
            values.append(float(field))

        # Echo and print round differently, so equal figures are compared to 1e-5.
        if any(not math.isclose(value, values[0], rel_tol=1e-5, abs_tol=0.0)
               for value in values):
            raise MeasurementError(f"figure {name!r} printed with different values {values}")
        figures[name] = values[0]
    return figures


SET_LINE = re.compile(r"^\s*set\s+(\w+)\s*=\s*(.*?)\s*$", re.IGNORECASE)


def read_probes(path):
    """Variables that an ngspice include file sets, a list in parentheses as a tuple of words."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    probes = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        match = SET_LINE.match(line)
        if not match:
            raise MeasurementError(f"{path}:{number}: not a set line: {line.strip()!r}")
        name, value = match.groups()
        if value.startswith("("):
            if not value.endswith(")") or not value[1:-1].split():
                raise MeasurementError(f"{path}:{number}: {name} is not a list of words")
            value = tuple(value[1:-1].split())
        elif not value or len(value.split()) != 1:
            raise MeasurementError(f"{path}:{number}: {name} is not one word")
        if name in probes:
            raise MeasurementError(f"{path}:{number}: {name} is set twice")
        probes[name] = value
    return probes
