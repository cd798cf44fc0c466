import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

STAIRCASE = re.compile(r"^sine:\s+([0-9.]+) mV in, detector\s+(-?[0-9.]+) mV, chain\s+(-?[0-9.]+) mV")
PAIR = re.compile(r"^parameter PAIR(\d) = ([-+0-9.eE]+)")
MODEL_SWEEP = re.compile(r"^sweep (h|l)_(sine|prbs7): ([0-7]{46})$")
TRANSISTOR_SWEEP = re.compile(r"^sweep (h|l)_(sine|prbs7):\s+([0-9.]+) mV, comparators [01]{7}, code ([0-7])")
NOMINAL = {"h": 40.0, "l": 79.8}
CORNERS = ("typical", "slow_cold", "fast_hot")


def fail(message):
    sys.exit(f"datasheet_plots: {message}")


def read_model(path):
    levels, chain, pairs, sweeps = [], [], {}, {}
    for line in Path(path).read_text().splitlines():
        if found := STAIRCASE.match(line):
            levels.append(float(found.group(1)))
            chain.append(float(found.group(3)))
        elif found := PAIR.match(line):
            pairs[int(found.group(1))] = float(found.group(2))
        elif found := MODEL_SWEEP.match(line.strip()):
            sweeps[(found.group(1), found.group(2))] = [int(code) for code in found.group(3)]
    if len(levels) < 3 or len(pairs) != 10 or len(sweeps) != 4:
        fail(f"{path}: staircase, ten pairs and four model sweeps expected")
    return levels, chain, [pairs[k] for k in range(10)], sweeps


def read_transistor_sweeps(path):
    sweeps = {}
    for line in Path(path).read_text().splitlines():
        if found := TRANSISTOR_SWEEP.match(line):
            key = (found.group(1), found.group(2))
            sweeps.setdefault(key, []).append((float(found.group(3)), int(found.group(4))))
    if len(sweeps) != 4 or any(len(points) != 46 for points in sweeps.values()):
        fail(f"{path}: four transistor sweeps of 46 levels expected")
    return sweeps


def read_errors(path):
    errors = {}
    with open(path) as table:
        for row in csv.DictReader(table):
            if row["row"] in ("code1_h_error", "code1_l_error"):
                errors[(row["row"], row["where"])] = float(row["value"])
    if len(errors) != 6:
        fail(f"{path}: code-1 errors at three corners expected")
    return errors


# CHAIN AND TAPS

def chain_plot(levels, chain, pairs, out):
    figure, axes = plt.subplots(figsize=(6, 4))
    points = [(level, value) for level, value in zip(levels, chain) if level > 0 and value > 0]
    axes.loglog([p[0] for p in points], [p[1] for p in points], "o-", label="chain output, transistors")
    for k, pair in enumerate(pairs):
        axes.axhline(pair, color="grey", linewidth=0.6)
        axes.text(11, pair * 1.03, f"pair {k}", fontsize=7, color="grey")
    axes.set_xlabel("amplitude at the tap (mV peak, 1 GHz sine)")
    axes.set_ylabel("pre_p - pre_n (mV)")
    axes.set_title("Chain output and ladder pairs, extracted core, typical")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


# CODE AGAINST AMPLITUDE

def code_plot(model, transistors, out):
    figure, grid = plt.subplots(2, 2, figsize=(8, 6), sharex=True, sharey=True)
    levels = [30.0 * 10 ** (step * 0.5 / 20) for step in range(46)]
    for axes, key in zip(grid.flat, sorted(model)):
        axes.step(levels, model[key], where="post", label="model")
        points = transistors[key]
        axes.plot([p[0] for p in points], [p[1] for p in points], "o", markersize=3,
                  label="transistors")
        axes.set_xscale("log")
        axes.set_xticks([30, 50, 100, 200, 400], ["30", "50", "100", "200", "400"])
        axes.minorticks_off()
        axes.set_title(f"range {key[0].upper()}, {key[1]}", fontsize=9)
        axes.grid(True, which="both", linewidth=0.3)
    for axes in grid[1]:
        axes.set_xlabel("amplitude (mV peak)")
    for axes in grid[:, 0]:
        axes.set_ylabel("code")
    grid[0, 0].legend(fontsize=8)
    figure.suptitle("Code against amplitude, typical, 0.5 dB steps")
    figure.tight_layout()
    figure.savefig(out, dpi=110)


# THRESHOLD ERROR OVER CORNERS

def error_plot(errors, out):
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for offset, (row, label) in enumerate((("code1_h_error", "range H code 1"),
                                           ("code1_l_error", "range L code 1"))):
        values = [errors[(row, corner)] for corner in CORNERS]
        axes.bar([index + 0.35 * offset for index in range(3)], values, width=0.35, label=label)
    axes.axhline(2.5, color="red", linewidth=1, label="limit")
    axes.set_xticks([index + 0.175 for index in range(3)], CORNERS)
    axes.set_ylabel("distance from nominal (dB)")
    axes.set_title("Code-1 threshold error, extracted core")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def main():
    if len(sys.argv) != 5:
        fail("usage: datasheet_plots.py MODEL_RECORD SWEEPS_RECORD VALUES_CSV OUT_FOLDER")
    model_record, sweeps_record, values, folder = sys.argv[1:]
    levels, chain, pairs, model = read_model(model_record)
    transistors = read_transistor_sweeps(sweeps_record)
    errors = read_errors(values)
    folder = Path(folder)
    chain_plot(levels, chain, pairs, folder / "datasheet_chain.png")
    code_plot(model, transistors, folder / "datasheet_codes.png")
    error_plot(errors, folder / "datasheet_errors.png")


if __name__ == "__main__":
    main()
