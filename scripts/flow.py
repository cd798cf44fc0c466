#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "quosam_logic" / "config.mk"
CORNERS = ("slow", "fast")
DERATE_PCT = 5
FLOW_MINUTES = 20
SESSION_MINUTES = 5


class FlowError(Exception):
    pass


# REPORT PARSING
def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from error


def count_route_drc(text):
    """Violations in the detailed router's DRC report; an empty report is a clean route."""
    types = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    boxes = len(re.findall(r"^\s*bbox = ", text, re.MULTILINE))
    if text.strip() and (types == 0 or types != boxes):
        raise FlowError(f"route DRC report unreadable: {types} violation types, {boxes} boxes")
    return types


def count_klayout_drc(text):
    """Markers in KLayout's DRC database."""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"KLayout DRC database unreadable: {error}") from error
    items = database.find("items")
    if database.tag != "report-database" or items is None:
        raise FlowError("KLayout DRC database has no item list")
    return len(items.findall("item"))


def count_antenna_nets(report, log):
    """Violating nets in check_antennas' report, held against the count in the route log."""
    nets = sum(1 for line in report.splitlines() if line.startswith("Net: "))
    logged = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations", log, re.MULTILINE)
    if not logged:
        raise FlowError("the route log has no antenna check")
    if int(logged[-1]) != nets:
        raise FlowError(f"antenna report lists {nets} nets but the route log counts {logged[-1]}")
    return nets


def count_placement(log, report):
    """Placement violations from a check_placement session and the JSON report of a failure."""
    if "== placement passed" in log:
        return 0
    if "== placement failed" not in log or report is None:
        raise FlowError("placement check gave no result")
    try:
        categories = json.loads(report)["DPL"]["category"]
        failures = sum(len(category["violations"]) for category in categories.values())
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise FlowError(f"placement report unreadable: {error}") from error
    if failures == 0:
        raise FlowError("placement check failed but its report lists no violation")
    return failures


def read_slacks(text):
    """Worst setup and hold slack of one corner's OpenROAD session log."""
    if "== session complete" not in text:
        raise FlowError("timing session did not finish")
    setup_check = re.search(r"== check_setup\n(.*?)== end\n", text, re.DOTALL)
    if setup_check is None:
        raise FlowError("timing session has no constraint check")
    if setup_check.group(1).strip():
        raise FlowError("constraint check: " + setup_check.group(1).strip().splitlines()[0])

    slacks = {}
    for kind, name in (("max", "setup"), ("min", "hold")):
        found = re.findall(rf"^worst slack {kind} (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"expected one worst {name} slack, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError as error:
            raise FlowError(f"worst {name} slack unreadable: {found[0]}") from error
        # OpenSTA gives an unconstrained design a slack of INF or 1e30.
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"worst {name} slack {found[0]} means no path was timed")
        slacks[name] = value
    return slacks


def worst_slacks(by_corner):
    """Smallest setup and hold slack over the corners."""
    if set(by_corner) != set(CORNERS):
        raise FlowError(f"slacks for {sorted(by_corner)}, expected {list(CORNERS)}")
    return {name: min(slacks[name] for slacks in by_corner.values()) for name in ("setup", "hold")}


# TOOL RUNS
def run(command, log_path, minutes, cwd=None):
    """Run one tool into its log; a failure or a time-out raises."""
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=cwd, stdout=log, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            # make and its tools share this session, so the whole group goes.
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} timed out after {minutes} minutes, see {log_path}")
    if code != 0:
        raise FlowError(f"{command[0]} exited with {code}, see {log_path}")


def flow_command(flow_home, work, cores, targets):
    # Make runs in the run folder with -f rather than -C $FLOW_HOME, because the flow's tools
    # leave scratch files in their working folder.
    return ["make", "--no-print-directory", "-f", str(flow_home / "Makefile"),
            f"FLOW_HOME={flow_home}", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={cores}", *targets]


def flow_variables(flow_home, work, names):
    command = flow_command(flow_home, work, 1, [f"print-{name}" for name in names])
    result = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=120)
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if result.returncode != 0 or missing:
        raise FlowError(f"flow variables not read: {', '.join(missing) or result.stderr.strip()}")
    return values


def timing_script(liberty_files, results, sdc):
    libraries = "\n".join(f"read_liberty {path}" for path in liberty_files.split())
    early = 1 - DERATE_PCT / 100
    late = 1 + DERATE_PCT / 100
    return f"""{libraries}
read_db {results}/6_final.odb
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {results}/6_final.spef
set_timing_derate -early {early:.2f}
set_timing_derate -late {late:.2f}
puts "== check_setup"
check_setup -verbose
puts "== end"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -format full_clock_expanded -digits 4
puts "== session complete"
"""


def placement_script(results, report):
    return f"""read_db {results}/6_final.odb
if {{[catch {{check_placement -verbose -report_file_name {report}}} message]}} {{
  puts "== placement failed: $message"
}} else {{
  puts "== placement passed"
}}
"""


def openroad(tool, cores, script_text, name, run_dir):
    script = run_dir / f"{name}.tcl"
    script.write_text(script_text)
    log = run_dir / f"{name}.log"
    command = [tool, "-no_init", "-no_splash", "-threads", str(cores), "-exit", str(script)]
    run(command, log, SESSION_MINUTES, cwd=run_dir)
    return read_text(log)


# BENCH
def measure(run_dir, flow_home, cores):
    work = run_dir / "orfs"
    # A stale step would be kept by make, since ORFS does not track config.mk.
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    print("running the stock flow", file=sys.stderr)
    run(flow_command(flow_home, work, cores, ["finish", "drc"]), run_dir / "flow.log",
        FLOW_MINUTES, cwd=work)

    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SDC_FILE", "OPENROAD_EXE"] + [
        f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    paths = flow_variables(flow_home, work, names)
    results, reports, logs = (Path(paths[key]) for key in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))
    tool = paths["OPENROAD_EXE"]

    violations = count_route_drc(read_text(reports / "5_route_drc.rpt"))
    violations += count_klayout_drc(read_text(reports / "6_drc.lyrdb"))
    violations += count_antenna_nets(read_text(reports / "drt_antennas.log"),
                                     read_text(logs / "5_2_route.log"))

    placement_report = run_dir / "placement.json"
    placement_report.unlink(missing_ok=True)
    script = placement_script(results, placement_report)
    placement_log = openroad(tool, cores, script, "placement", run_dir)
    report = read_text(placement_report) if placement_report.exists() else None
    violations += count_placement(placement_log, report)

    # Each corner has a session of its own, so that no corner's Liberty serves another's paths.
    by_corner = {}
    for corner in CORNERS:
        script = timing_script(paths[f"{corner.upper()}_LIB_FILES"], results, paths["SDC_FILE"])
        by_corner[corner] = read_slacks(openroad(tool, cores, script, f"timing_{corner}", run_dir))
    slacks = worst_slacks(by_corner)
    return violations, slacks


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Run the stock ORFS flow on quosam_logic and print its sign-off figures.")
    parser.add_argument("run_dir", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args(argv)

    try:
        if not args.run_dir:
            raise FlowError("no run folder given and SIGNOFF_DIR is not set")
        missing = [name for name in ("FLOW_HOME", "PDK_ROOT") if not os.environ.get(name)]
        if missing:
            raise FlowError(f"{' and '.join(missing)} not set")
        run_dir = Path(args.run_dir).resolve()
        run_dir.mkdir(parents=True, exist_ok=True)
        violations, slacks = measure(run_dir, Path(os.environ["FLOW_HOME"]).resolve(), args.cores)
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {slacks['setup']:.4f}")
    print(f"hold_slack_ns = {slacks['hold']:.4f}")
    print(f"derate_pct = {DERATE_PCT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
