#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "quosam_logic.sv"
TIMEOUT_S = 120
PRINTED_LINES = 20

Test = namedtuple("Test", "bench top summary figure")
TESTS = {
    "logic": Test("tb/quosam_logic_tb.sv", "quosam_logic_tb", "logic_failures", "failures"),
    "reset": Test("tb/quosam_logic_reset_tb.sv", "quosam_logic_reset_tb", "reset_unknown_outputs",
                  "unknown_outputs"),
}


class BenchError(Exception):
    pass


def read_summary(text, name):
    """The count on the one 'name = N' line of a simulator log."""
    values = []
    for line in text.splitlines():
        if not re.match(rf"\s*{re.escape(name)}\b", line):
            continue
        match = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*(\d+)\s*", line)
        if match is None:
            raise BenchError(f"garbled summary line: {line.strip()!r}")
        values.append(int(match.group(1)))

    if not values:
        raise BenchError(f"no '{name} = N' line in the simulator output")
    if len(values) > 1:
        raise BenchError(f"{len(values)} '{name}' lines in the simulator output, expected one")
    return values[0]


def run_tool(command, log_path, timeout, cwd=None):
    """Run one tool, keep its output in log_path and return it."""
    try:
        result = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired as expired:
        output = expired.stdout or ""
        if isinstance(output, bytes):
            output = output.decode(errors="replace")
        log_path.write_text(output)
        raise BenchError(f"{command[0]} timed out after {timeout} s, log in {log_path}") from None

    log_path.write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-PRINTED_LINES:])
        raise BenchError(f"{command[0]} exited with {result.returncode}, log in {log_path}\n{tail}")
    return result.stdout


def run_test(name, run_dir, rtl, timeout):
    test = TESTS[name]
    rtl = Path(rtl).resolve()
    if not rtl.is_file():
        raise BenchError(f"no RTL at {rtl}")
    run_dir.mkdir(parents=True, exist_ok=True)

    # COMPILE
    program = run_dir / f"{name}.vvp"
    run_tool(["iverilog", "-g2012", "-Wall", "-s", test.top, "-o", str(program),
              str(ROOT / test.bench), str(rtl)], run_dir / f"{name}.compile.log", timeout)

    # SIMULATE
    # vvp -n ends the run at a $stop instead of waiting for a command.
    output = run_tool(["vvp", "-n", str(program)], run_dir / f"{name}.log", timeout, cwd=run_dir)
    findings = [line for line in output.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]
    for line in findings[:PRINTED_LINES]:
        print(line, file=sys.stderr)
    return read_summary(output, test.summary)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("test", choices=sorted(TESTS))
    parser.add_argument("--run-dir", type=Path, help="run folder when SIGNOFF_DIR is not set")
    parser.add_argument("--rtl", type=Path, default=RTL, help="quosam_logic source to compile")
    parser.add_argument("--timeout", type=float, default=TIMEOUT_S, help="seconds for each tool")
    args = parser.parse_args()

    run_dir = os.environ.get("SIGNOFF_DIR") or args.run_dir
    if not run_dir:
        parser.error("give --run-dir when SIGNOFF_DIR is not set")

    try:
        value = run_test(args.test, Path(run_dir).resolve(), args.rtl, args.timeout)
    except BenchError as reason:
        print(f"logic_bench {args.test}: {reason}", file=sys.stderr)
        sys.exit(1)
    print(f"{TESTS[args.test].figure} = {value}", flush=True)


if __name__ == "__main__":
    main()
