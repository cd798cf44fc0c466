import shutil

import pytest

from quosam import MeasurementError, bench
from quosam.bench import Corner
from quosam.stimulus import (average_measures, ends, envelope, prbs7_bits, range_steps,
                             sample_measures)

CASES = bench.ROOT / "tests" / "cases"
NETLIST = """\
.subckt quosam_det vdd vss tap vb ntail det_out rep_out
XR3 d1 vdd vss sky130_fd_pr__res_high_po W=0.69 L=653 mult=1 m=1
.ends
"""


def make_corner(folder, header=".temp 27\n.param vdd=1.8\n"):
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(NETLIST)
    environ = {
        "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
        "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_CORNER": "typical",
        "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
    }
    return Corner(environ), environ


# CORNER
def test_corner_reads_signoff_settings(tmp_path):
    corner, _ = make_corner(tmp_path)
    assert corner.vdd == 1.8 and corner.name == "typical" and corner.seed is None


def test_corner_outside_signoff_fails(tmp_path):
    _, environ = make_corner(tmp_path)
    del environ["SIGNOFF_NETLIST"]
    with pytest.raises(MeasurementError, match="SIGNOFF_NETLIST"):
        Corner(environ)


def test_corner_missing_header_fails(tmp_path):
    _, environ = make_corner(tmp_path)
    environ["SIGNOFF_HEADER"] = str(tmp_path / "absent.spice")
    with pytest.raises(MeasurementError, match="no such file"):
        Corner(environ)


# DECKS
@pytest.fixture
def cases(monkeypatch):
    monkeypatch.setattr(bench, "DECKS", CASES)


def test_compose_changes_a_default(tmp_path, cases):
    corner, _ = make_corner(tmp_path)
    text = corner.compose("divider.sp", {"bottom": "3k"}, {"lower.inc": "r2 b 0 {bottom}"})
    lines = text.splitlines()
    assert lines[0] == "Divider whose lower resistor comes from a data file"
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert ".param bottom = 3k" in lines and ".param bottom = 1k" not in lines


def test_compose_unknown_parameter_fails(tmp_path, cases):
    corner, _ = make_corner(tmp_path)
    with pytest.raises(MeasurementError, match="0 defaults for top"):
        corner.compose("divider.sp", {"top": "3k"}, {"lower.inc": ""})


def test_compose_data_must_match_includes(tmp_path, cases):
    corner, _ = make_corner(tmp_path)
    with pytest.raises(MeasurementError, match="needs lower.inc"):
        corner.compose("divider.sp")
    with pytest.raises(MeasurementError, match="does not include upper.inc"):
        corner.compose("divider.sp", data={"lower.inc": "", "upper.inc": ""})


def test_compose_missing_or_untitled_deck_fails(tmp_path, cases):
    corner, _ = make_corner(tmp_path)
    with pytest.raises(MeasurementError, match="no such deck"):
        corner.compose("absent.sp")
    with pytest.raises(MeasurementError, match="title"):
        corner.compose("untitled.sp")


def test_compose_inlines_project_files(tmp_path, cases):
    corner, _ = make_corner(tmp_path)
    text = corner.compose("with_part.sp")
    assert "r2 b 0 3k" in text and f"read from {bench.ROOT}" in text and "$ROOT" not in text


def test_compose_missing_project_file_fails(tmp_path, monkeypatch):
    corner, _ = make_corner(tmp_path)
    (tmp_path / "lost.sp").write_text("Lost part\n.include $ROOT/tests/cases/absent.inc\n.end\n")
    monkeypatch.setattr(bench, "DECKS", tmp_path)
    with pytest.raises(MeasurementError, match="absent.inc: no such file"):
        corner.compose("lost.sp")


# RUNNING NGSPICE
needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")


@needs_ngspice
def test_run_returns_printed_figures(tmp_path, cases):
    corner, _ = make_corner(tmp_path)
    log = corner.run_deck("divider", "divider.sp", {"bottom": "3k"},
                          {"lower.inc": "r2 b 0 {bottom}"})
    assert "half = 0.75" in log
    assert (corner.place("divider") / "lower.inc").is_file()


@needs_ngspice
def test_run_with_an_error_fails(tmp_path, cases):
    corner, _ = make_corner(tmp_path)
    with pytest.raises(MeasurementError, match="r2 nosuchnode"):
        corner.run_deck("broken", "divider.sp", data={"lower.inc": "r2 nosuchnode"})
    with pytest.raises(MeasurementError, match="exited with 1"):
        corner.run_deck("stopped", "divider.sp",
                        data={"lower.inc": "r2 b 0 1k\n.control\nquit 1\n.endc"})


# STIMULUS
def test_prbs7_repeats_after_127_bits_with_64_ones():
    bits = prbs7_bits(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert all(bits[index:index + 7] != [0] * 7 for index in range(127))


def test_envelope_steps_at_level_ends():
    text = envelope([40.0, 50.0], [1e-6, 0.5e-6], start=25e-9)
    assert text.startswith("vamp amp 0 pwl(0 0 2.5e-08 0 2.6e-08 0.04 ")
    assert "1.025e-06 0.04 1.026e-06 0.05" in text
    assert ends([1e-6, 0.5e-6], start=25e-9) == pytest.approx([1.025e-6, 1.525e-6])


def test_range_steps_only_where_the_range_changes():
    text = range_steps([(0.0, "H"), (1e-6, "H"), (2e-6, "L")])
    assert text == "vrange range_l 0 pwl(0 0 2e-06 0 2.0002e-06 {vdd})"
    with pytest.raises(ValueError):
        range_steps([(1e-6, "H")])


def test_measures_name_each_level():
    assert average_measures("out", "out", [1e-6, 2e-6], 0.25e-6).splitlines() == [
        "meas tran out_0 avg out from=7.5e-07 to=1e-06",
        "meas tran out_1 avg out from=1.75e-06 to=2e-06",
    ]
    assert sample_measures([("c0", "v(code0)"), ("l", "v(los)")], [1e-6]).splitlines() == [
        "meas tran c0_0 find v(code0) at=1e-06",
        "meas tran l_0 find v(los) at=1e-06",
    ]
