import os
import subprocess
import sys

import pytest

from scripts import logic_bench
from scripts.logic_bench import BenchError, read_summary

CASES = logic_bench.ROOT / "tests" / "cases"
SCRIPT = logic_bench.ROOT / "scripts" / "logic_bench.py"


# SUMMARY LINE
def test_summary_of_a_failing_logic_run():
    text = (CASES / "logic_fault.log").read_text()
    assert read_summary(text, "logic_failures") == 172


def test_summary_of_reset_runs():
    assert read_summary((CASES / "reset_clean.log").read_text(), "reset_unknown_outputs") == 0
    assert read_summary((CASES / "reset_unknown.log").read_text(), "reset_unknown_outputs") == 10


def test_summary_of_another_bench_is_not_taken():
    text = (CASES / "logic_fault.log").read_text()
    with pytest.raises(BenchError, match="no 'reset_unknown_outputs = N' line"):
        read_summary(text, "reset_unknown_outputs")


def test_run_cut_before_its_summary_fails():
    text = (CASES / "logic_cut.log").read_text()
    assert "FAIL at" in text
    with pytest.raises(BenchError, match="no 'logic_failures = N' line"):
        read_summary(text, "logic_failures")


def test_empty_output_fails():
    with pytest.raises(BenchError, match="no 'logic_failures = N' line"):
        read_summary("", "logic_failures")


@pytest.mark.parametrize("line", [
    "logic_failures = ",
    "logic_failures = x",
    "logic_failures = 3.5",
    "logic_failures = -1",
    "logic_failures: 3",
    "logic_failures = 3 of 4237",
])
def test_garbled_summary_fails(line):
    with pytest.raises(BenchError, match="garbled"):
        read_summary(f"4237 checks\n{line}\n", "logic_failures")


def test_longer_name_is_not_the_summary():
    text = "logic_failures_printed = 20\nlogic_failures = 0\n"
    assert read_summary(text, "logic_failures") == 0


@pytest.mark.parametrize("first, second", [(0, 3), (3, 0), (2, 2)])
def test_two_summaries_fail(first, second):
    text = f"logic_failures = {first}\nlogic_failures = {second}\n"
    with pytest.raises(BenchError, match="2 'logic_failures' lines"):
        read_summary(text, "logic_failures")


# RUNNER
# Stand-ins for iverilog and vvp put a known simulator output in front of the runner.
def run_with_output(tmp_path, test, log, vvp_status=0):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "iverilog").write_text("#!/bin/sh\nexit 0\n")
    (tools / "vvp").write_text(f"#!/bin/sh\ncat '{log}'\nexit {vvp_status}\n")
    for tool in tools.iterdir():
        tool.chmod(0o755)

    environ = dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}",
                   SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run([sys.executable, str(SCRIPT), test], env=environ, capture_output=True,
                          text=True, timeout=60)


def test_runner_prints_the_figure(tmp_path):
    result = run_with_output(tmp_path, "logic", CASES / "logic_fault.log")
    assert result.returncode == 0
    assert result.stdout == "failures = 172\n"
    assert (tmp_path / "run" / "logic.log").read_text() == (CASES / "logic_fault.log").read_text()


def test_runner_prints_unknown_outputs(tmp_path):
    result = run_with_output(tmp_path, "reset", CASES / "reset_unknown.log")
    assert result.returncode == 0
    assert result.stdout == "unknown_outputs = 10\n"


def test_runner_without_summary_prints_no_figure(tmp_path):
    result = run_with_output(tmp_path, "logic", CASES / "logic_cut.log")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no 'logic_failures = N' line" in result.stderr


def test_runner_after_a_simulator_crash_prints_no_figure(tmp_path):
    result = run_with_output(tmp_path, "reset", CASES / "reset_clean.log", vvp_status=1)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "vvp exited with 1" in result.stderr
