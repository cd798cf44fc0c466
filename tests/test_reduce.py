from pathlib import Path

import pytest

from quosam.checks import MeasurementError
from quosam.reduce import main, reduce

CASE = Path(__file__).parent / "cases" / "reduce_extracted.spice"


def reduced():
    return reduce(CASE.read_text().splitlines())


def device(lines, name):
    found = [line.split() for line in lines if line.split()[0] == name]
    assert len(found) == 1, lines
    return found[0][1:]


def values(fields):
    return {key: float(value) for key, value in (item.split("=") for item in fields if "=" in item)}


def capacitors(lines):
    total = {}
    for line in lines:
        if line.startswith("C"):
            _, first, second, value = line.split()
            key = tuple(sorted((first, second)))
            total[key] = total.get(key, 0.0) + float(value)
    return total


def test_flipped_finger_joins_with_its_junctions_swapped():
    fields = device(reduced(), "X0")
    assert fields[:4] == ["s", "a", "y", "vss"]
    merged = values(fields)
    assert merged["w"] == 10 and merged["nf"] == 2 and merged["l"] == 0.5
    # X0's source s has as=2 and X1's source s has ad=3, so the merged s side holds 5.
    assert merged["ad"] == pytest.approx(5) and merged["as"] == pytest.approx(5)
    assert merged["pd"] == pytest.approx(14) and merged["ps"] == pytest.approx(14)


def test_other_length_stays_apart_and_shorted_dummy_goes():
    lines = reduced()
    assert values(device(lines, "X2"))["w"] == 4
    assert not [line for line in lines if line.startswith("X3 ")]
    assert not [line for line in lines if line.startswith("X1 ")]


def test_segments_merge_to_their_summed_length():
    lines = reduced()
    fields = device(lines, "X4")
    assert fields[:3] == ["b", "s", "vss"]
    assert values(fields)["l"] == pytest.approx(60)
    assert not any(" n1 " in f" {line} " or " n2 " in f" {line} " for line in lines)


def test_capacitors_move_lump_and_sum():
    total = capacitors(reduced())
    # the coupling on n1 is shared by both ends of the merged resistor
    assert total[("b", "y")] == pytest.approx(1e-15)
    assert total[("s", "y")] == pytest.approx(1e-15)
    # 0.4 fF goes to vss at both ends, 5 and 1 fF stay between a and y
    assert total[("a", "y")] == pytest.approx(6e-15)
    assert total[("a", "vss")] == pytest.approx(4e-16)
    assert total[("vss", "y")] == pytest.approx(4e-16)


@pytest.mark.parametrize("change", [
    ("w=5 l=0.5\nX1", "l=0.5\nX1"),
    ("res_high_po_1p41 l=10", "res_high_po_1p41 length=10"),
    ("C3 a y 1e-15", "C3 a y one"),
    ("ps=10 w=5", "ps=10x w=5"),
    (".ends cell", ".ends cell\n.subckt other a\n.ends other"),
    ("X7 y vss", "X7 y\n+ vss"),
])
def test_garbled_input_fails(change):
    text = CASE.read_text()
    assert change[0] in text
    with pytest.raises(MeasurementError):
        reduce(text.replace(change[0], change[1], 1).splitlines())


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        main([str(tmp_path / "none.spice"), str(SCHEMATIC)])


SCHEMATIC = Path(__file__).parent / "cases" / "reduce_schematic.spice"


def named(schematic=None):
    text = (schematic or SCHEMATIC.read_text()).splitlines()
    return reduce(CASE.read_text().splitlines(), text)


def test_devices_take_their_schematic_names_by_nets_and_length():
    lines = named()
    assert values(device(lines, "XMa"))["w"] == 10
    assert values(device(lines, "XMlong"))["w"] == 4
    assert device(lines, "XCa")[:2] == ["y", "vss"]
    assert not [line for line in lines if line.split()[0] in ("X0", "X2", "X4", "X7")]


def test_width_named_resistor_becomes_the_generic_device():
    fields = device(named(), "XRa")
    assert fields[3] == "sky130_fd_pr__res_high_po"
    assert values(fields)["w"] == pytest.approx(1.41)
    assert values(fields)["l"] == pytest.approx(60)


def test_parallel_copies_are_named_in_schematic_order():
    text = CASE.read_text().replace("X7 y vss", "X8 s b vss sky130_fd_pr__res_high_po_1p41 l=60\nX7 y vss")
    schematic = SCHEMATIC.read_text().replace("XCa", "XRb s b vss sky130_fd_pr__res_high_po W=1.41 L=60\nXCa")
    lines = reduce(text.splitlines(), schematic.splitlines())
    assert device(lines, "XRa")[:2] == ["b", "s"]
    assert device(lines, "XRb")[:2] == ["s", "b"]


def test_shorted_resistor_is_dropped():
    text = CASE.read_text().replace("X7 y vss", "X9 vss vss vss sky130_fd_pr__res_high_po_1p41 l=5\nX7 y vss")
    assert not [line for line in reduce(text.splitlines()) if line.startswith("X9 ")]


@pytest.mark.parametrize("change", [
    ("XMlong y a s", "XMlong y b s"),
    ("L=1 W=4", "L=2 W=4"),
    ("XCa y vss", "XCa vss y"),
])
def test_schematic_device_without_a_match_fails(change):
    text = SCHEMATIC.read_text()
    assert change[0] in text
    with pytest.raises(MeasurementError):
        named(text.replace(change[0], change[1], 1))


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(MeasurementError):
        main([str(CASE), str(tmp_path / "none.spice")])


def test_scale_suffixes_are_read():
    text = CASE.read_text().replace("ps=10 w=5", "ps=0.01k w=5").replace("C2 a y 5e-15", "C2 a y 5f")
    lines = reduce(text.splitlines())
    assert values(device(lines, "X0"))["ps"] == pytest.approx(14)
    assert capacitors(lines)[("a", "y")] == pytest.approx(6e-15)
