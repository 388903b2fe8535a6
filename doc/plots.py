#!/usr/bin/env python3
# Datasheet plots

import argparse
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["typical", "slow", "fast", "slow_cold"]
BIAS_LINE = re.compile(r"^pad at ([-\d.eE+]+) V: ([-\d.eE+]+) pF$")
SUPPLY_LINE = re.compile(r"^pad at ([-\d.eE+]+) V, VDD at the corner supply: ([-\d.eE+]+) pF$")


def read_table(path):
    with open(path) as handle:
        header = handle.readline().split()
        table = np.loadtxt(handle, ndmin=2)
    if table.shape[1] != len(header):
        raise ValueError(f"{path}: {table.shape[1]} columns under a header of {len(header)}")
    return {name: table[:, index] for index, name in enumerate(header)}


def vdd_pulse(runs, out):
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    for corner in CORNERS:
        data = read_table(os.path.join(runs, "vdd_pulse", corner, "vdd_pulse.txt"))
        time = data["time"] * 1e9
        axes[0].plot(time, data["v(feed)"], label=f"VDD, {corner}")
        axes[0].plot(time, data["v(xdut.gate)"], linestyle="--", label=f"GATE, {corner}")
        axes[1].plot(time, data["i(vret)"], label=corner)
    axes[0].set_ylabel("Voltage (V)")
    axes[0].legend(fontsize=6, ncol=2)
    axes[1].set_ylabel("Clamp current (A)")
    axes[1].set_xlabel("Time (ns)")
    axes[1].legend(fontsize=6)
    figure.suptitle("1 A, 100 ns into VDD, extracted whole cell, base variant", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    print(f"wrote {out}", file=sys.stderr)


def pad_cap(runs, out):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        sweeps = {BIAS_LINE: [], SUPPLY_LINE: []}
        with open(os.path.join(runs, "pad_cap", corner, "run.log")) as handle:
            for line in handle:
                for pattern, points in sweeps.items():
                    match = pattern.match(line.strip())
                    if match:
                        points.append((float(match.group(1)), float(match.group(2))))
        if min(len(points) for points in sweeps.values()) < 2:
            raise ValueError(f"pad_cap at {corner}: a bias sweep is missing from the log")
        bias, cap = zip(*sweeps[BIAS_LINE])
        line, = axis.plot(bias, cap, marker="o", markersize=3, label=f"{corner}, VDD 3.3 V")
        if corner in ("slow", "slow_cold"):
            bias, cap = zip(*sweeps[SUPPLY_LINE])
            axis.plot(bias, cap, marker="s", markersize=3, linestyle="--", color=line.get_color(),
                      label=f"{corner}, VDD 3.0 V")
    axis.set_xlabel("Pad bias (V)")
    axis.set_ylabel("Pad capacitance (pF)")
    axis.set_title("Pad capacitance at 1 MHz, extracted whole cell, base variant", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    print(f"wrote {out}", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from the sign-off runs.")
    parser.add_argument("--runs", default=os.path.join(ROOT, "build", "signoff", "haclamp_cell-base", "spec"),
                        help="spec folder of a whole-cell sign-off run")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    arguments = parser.parse_args(argv)
    try:
        vdd_pulse(arguments.runs, os.path.join(arguments.out, "vdd_pulse.png"))
        pad_cap(arguments.runs, os.path.join(arguments.out, "pad_cap.png"))
    except (OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
