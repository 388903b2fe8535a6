#!/usr/bin/env python3
# HBM sweep report

import argparse
import csv
import glob
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model.extract import worst

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("typical", "slow", "fast", "slow_cold")
RAIL_LIMIT_V = 5.0


def read_corner(folder, corner):
    """HBM rows and printed figures of one corner's run, or None where the run left none."""
    found = {}
    for name in ("hbm.csv", "figures.txt"):
        paths = [path for path in glob.glob(os.path.join(folder, "**", name), recursive=True)
                 if os.path.basename(os.path.dirname(path)) == corner]
        found[name] = paths[0] if paths else None
    if not found["hbm.csv"] or not found["figures.txt"]:
        return None
    with open(found["hbm.csv"]) as handle:
        rows = [(float(row["step_a"]), float(row["peak_v"]), float(row["current_a"]))
                for row in csv.DictReader(handle)]
    with open(found["figures.txt"]) as handle:
        figures = {name.strip(): float(value)
                   for name, value in (line.split("=") for line in handle if "=" in line)}
    return rows, figures


def failure_note(folder, corner):
    logs = [path for path in glob.glob(os.path.join(folder, "**", "command.log"), recursive=True)
            if os.path.basename(os.path.dirname(path)) == corner]
    if not logs:
        return "the run left no log"
    with open(logs[0]) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    return lines[-1] if lines else "the run's log is empty"


def report(results, failures):
    """The markdown record of the sweep."""
    done = [corner for corner in CORNERS if corner in results]
    lines = [
        "# HBM sweep on the clamp model",
        "",
        "These figures come from the Verilog-A clamp model alone (model/clamp.va), with its "
        "parameters extracted from the extracted leaf blocks at each corner by the clamp_model "
        "bench. `make hbm` runs that bench at the four corners with the fine sweep and writes "
        "this file. Each step charges 100 pF to the step current times 1.5 kohm and discharges "
        "it through 1.5 kohm and 7.5 uH into VDD, with both clamp buses in the path, and peak "
        "VDD is read at the feed node. The inductance sets an 8.6 ns rise, so the delivered "
        "peak is about 0.915 of the step. The I-V table of the model ends at 2 A, so the sweep "
        "stops there.",
        "",
        "The model was held against the transistor cell on the 1 A, 100 ns pulse in the same "
        "run, which is the only stress on which it is checked.",
        "",
        "| Corner | Transistor peak | Model peak | Error |",
        "|---|---|---|---|",
    ]
    for corner in done:
        figures = results[corner][1]
        lines.append(f"| {corner} | {figures['cell_vdd_peak_v']:.3f} V | "
                     f"{figures['model_vdd_peak_v']:.3f} V | "
                     f"{figures['vdd_peak_error_pct']:.2f}% |")
    lines += ["", "## Peak VDD", ""]
    if done:
        lines.append("| Step | Charge | Delivered at typical | "
                     + " | ".join(done) + " | Worst |")
        lines.append("|---|---|---|" + "---|" * len(done) + "---|")
        steps = [row[0] for row in results[done[0]][0]]
        over = []
        for index, step in enumerate(steps):
            peaks = {corner: results[corner][0][index][1] for corner in done}
            delivered = results[done[0]][0][index][2]
            name, value = worst(peaks)
            cells = " | ".join(f"{peaks[corner]:.3f} V" for corner in done)
            lines.append(f"| {step:g} A | {step * 1500:g} V | {delivered:.3f} A | {cells} | "
                         f"{value:.3f} V at {name} |")
            over += [f"{step:g} A at {corner}" for corner in done
                     if peaks[corner] > RAIL_LIMIT_V]
        lines.append("")
        if over:
            lines.append(f"Peak VDD exceeds {RAIL_LIMIT_V:g} V, the limit that the "
                         f"specification sets for the 1 A pulse, at: {', '.join(over)}.")
        else:
            lines.append(f"Peak VDD stays at or below {RAIL_LIMIT_V:g} V at every step and corner.")
    lines += ["", "## Failed runs", ""]
    if failures:
        lines += [f"- {corner}: {reason}" for corner, reason in failures.items()]
    else:
        lines.append("None. Every corner finished.")
    return "\n".join(lines) + "\n"


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        description="Run the clamp_model bench's fine HBM sweep at every corner and record it.")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "hbm"),
                        help="signoff output folder (default build/hbm)")
    parser.add_argument("--results", default=os.path.join(ROOT, "model", "hbm_results.md"),
                        help="report to write (default model/hbm_results.md)")
    parser.add_argument("-j", "--cores", default="3", help="cores for signoff (default 3)")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    command = ["signoff", "sim", os.path.join("signoff", "haclamp.toml"), "clamp_model",
               "--corner", ",".join(CORNERS), "-j", arguments.cores,
               "-D", "hbm_sweep=fine", "--out", arguments.out]
    print("running " + " ".join(command), flush=True)
    status = subprocess.run(command, cwd=ROOT).returncode

    # Collect every corner, and note each that left no results
    results, failures = {}, {}
    for corner in CORNERS:
        found = read_corner(arguments.out, corner)
        if found is None:
            failures[corner] = failure_note(arguments.out, corner)
            print(f"{corner}: failed, {failures[corner]}", flush=True)
        else:
            results[corner] = found
            print(f"{corner}: {len(found[0])} steps", flush=True)
    with open(arguments.results, "w") as handle:
        handle.write(report(results, failures))
    print(f"wrote {arguments.results}", flush=True)
    return 1 if failures or status != 0 else 0


if __name__ == "__main__":
    sys.exit(main())
