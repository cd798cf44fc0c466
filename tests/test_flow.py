from pathlib import Path

import pytest

from scripts import flow

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# TIMING
def test_slacks_of_one_corner():
    assert flow.read_slacks(case("flow_timing_slow.txt")) == {"setup": 39.8604, "hold": 0.8532}
    assert flow.read_slacks(case("flow_timing_fast.txt")) == {"setup": 43.4492, "hold": 0.2255}


def test_negative_slack_is_kept():
    text = case("flow_timing_fast.txt").replace("worst slack min 0.2255", "worst slack min -0.0310")
    assert flow.read_slacks(text)["hold"] == -0.0310


@pytest.mark.parametrize("swapped", [False, True])
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_wins(swapped, order):
    # Setup is worse at one corner and hold at the other; either assignment must give both minima.
    texts = {"slow": case("flow_timing_slow.txt"), "fast": case("flow_timing_fast.txt")}
    if swapped:
        texts = {"slow": texts["fast"], "fast": texts["slow"]}
    by_corner = {corner: flow.read_slacks(texts[corner]) for corner in order}
    assert flow.worst_slacks(by_corner) == {"setup": 39.8604, "hold": 0.2255}


def test_missing_corner_fails():
    with pytest.raises(flow.FlowError, match="expected"):
        flow.worst_slacks({"slow": flow.read_slacks(case("flow_timing_slow.txt"))})


@pytest.mark.parametrize("old, new, message", [
    ("worst slack max 39.8604", "worst slack max 39.86.04", "unreadable"),
    ("worst slack min 0.8532\n", "", "one worst hold"),
    ("worst slack max 39.8604", "worst slack max INF", "no path"),
    ("worst slack min 0.8532", "worst slack min 1e+30", "no path"),
    ("== session complete", "", "did not finish"),
    ("== end", "Warning: There are 4 unconstrained endpoints.\n== end", "unconstrained"),
    ("== check_setup\n", "", "no constraint check"),
])
def test_garbled_timing_fails(old, new, message):
    text = case("flow_timing_slow.txt")
    assert old in text
    with pytest.raises(flow.FlowError, match=message):
        flow.read_slacks(text.replace(old, new))


def test_missing_report_fails():
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.read_text(CASES / "flow_timing_typical.txt")


# ROUTING DRC
def test_route_drc_count():
    assert flow.count_route_drc(case("flow_route_drc.txt")) == 2
    assert flow.count_route_drc("") == 0


def test_garbled_route_drc_fails():
    text = case("flow_route_drc.txt")
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.count_route_drc(text.rsplit("\tbbox", 1)[0])
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.count_route_drc("segmentation fault\n")


def test_klayout_drc_count():
    text = case("flow_drc_report.xml")
    assert flow.count_klayout_drc(text) == 2
    clean = text[:text.index(" <items>")] + " <items>\n </items>\n</report-database>\n"
    assert flow.count_klayout_drc(clean) == 0


def test_garbled_klayout_drc_fails():
    text = case("flow_drc_report.xml")
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.count_klayout_drc(text[:len(text) // 2])
    with pytest.raises(flow.FlowError, match="no item list"):
        flow.count_klayout_drc(text[:text.index(" <items>")] + "</report-database>\n")


# ANTENNAS
def test_antenna_count():
    log = "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0002] Found 2 net violations.\n"
    assert flow.count_antenna_nets(case("flow_antenna.txt"), log) == 2
    assert flow.count_antenna_nets("", "[INFO ANT-0002] Found 0 net violations.\n") == 0


def test_antenna_disagreement_fails():
    with pytest.raises(flow.FlowError, match="route log counts 3"):
        flow.count_antenna_nets(case("flow_antenna.txt"),
                                "[INFO ANT-0002] Found 3 net violations.\n")
    with pytest.raises(flow.FlowError, match="no antenna check"):
        flow.count_antenna_nets("", "[INFO DRT-0199]   Number of violations = 0.\n")


# PLACEMENT
def test_placement_count():
    report = case("flow_placement.json")
    assert flow.count_placement("== placement failed: DPL-0033\n", report) == 3
    assert flow.count_placement("== placement passed\n", None) == 0


@pytest.mark.parametrize("log, report", [
    ("== placement failed: DPL-0033\n", None),
    ("[ERROR ORD-0001] cannot open database\n", None),
    ("== placement failed: DPL-0033\n", "{\"DPL\": {\"category\": {}}}"),
    ("== placement failed: DPL-0033\n", "{\"DPL\": "),
])
def test_garbled_placement_fails(log, report):
    with pytest.raises(flow.FlowError):
        flow.count_placement(log, report)
