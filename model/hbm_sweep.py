#!/usr/bin/env python3
# HBM sweep report

import argparse
import csv
import glob
import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import extract  # noqa: E402
from model.clamp_model import HBM_RISES  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("typical", "slow", "fast", "slow_cold")
RAIL_LIMIT_V = 5.0
COLUMNS = ("corner", "rise_ns", "step_a", "charge_v", "current_a", "peak_v")
FIGURES = ("vdd_peak_error_pct", "cell_vdd_peak_v", "model_vdd_peak_v", "model_hbm_error_pct",
           "cell_hbm_peak_v", "model_hbm_peak_v", "hbm_overshoot_cells_v",
           "hbm_overshoot_model_v", "cell_hbm_peak_ns", "model_hbm_peak_ns", "hbm_rise_ns")


class ReportError(ValueError):
    pass


def corner_file(folder, corner, name):
    """The named file of one corner's run, or None where the run left none."""
    paths = [path for path in glob.glob(os.path.join(folder, "**", name), recursive=True)
             if os.path.basename(os.path.dirname(path)) == corner]
    return sorted(paths)[0] if paths else None


def read_rows(path):
    """HBM rows of one corner's hbm.csv, with the rise time in seconds."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise ReportError(f"{path}: columns {reader.fieldnames}, expected {list(COLUMNS)}")
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                rows.append({"rise": float(row["rise_ns"]) * 1e-9, "step": float(row["step_a"]),
                             "charge": float(row["charge_v"]),
                             "current": float(row["current_a"]), "peak": float(row["peak_v"])})
            except (TypeError, ValueError):
                raise ReportError(f"{path}: line {number} is not numeric") from None
    if not rows:
        raise ReportError(f"{path}: no HBM rows")
    return rows


def read_figures(path):
    """Printed figures of one corner's run, refused unless every figure of the report is there."""
    figures = {}
    with open(path) as handle:
        for line in handle:
            if "=" not in line:
                continue
            name, value = line.split("=", 1)
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise ReportError(f"{path}: {name.strip()} is not a number") from None
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    return figures


def read_corner(folder, corner):
    """Rows and figures of one corner, or None where the run left no results."""
    rows_path = corner_file(folder, corner, "hbm.csv")
    figures_path = corner_file(folder, corner, "figures.txt")
    if not rows_path or not figures_path:
        return None
    return read_rows(rows_path), read_figures(figures_path)


def failure_note(folder, corner):
    log = corner_file(folder, corner, "command.log")
    if not log:
        return "the run left no log"
    with open(log) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    return lines[-1] if lines else "the run's log is empty"


def worse_by_corner(results):
    """For each corner, the row of the worse rise time at each step, keyed by step."""
    worse = {corner: {row["step"]: row for row in extract.worse_rise(rows)}
             for corner, (rows, _) in results.items()}
    steps = [sorted(table) for table in worse.values()]
    if any(step != steps[0] for step in steps):
        raise ReportError("the corners ran different HBM steps")
    return worse


def charge_at(results, step, rise):
    for rows, _ in results.values():
        for row in rows:
            if row["step"] == step and abs(row["rise"] - rise) < 1e-12:
                return row["charge"]
    raise ReportError(f"no {step:g} A row at a {rise * 1e9:g} ns rise")


def report(results, failures, netlist):
    """The markdown record of the sweep."""
    done = [corner for corner in CORNERS if corner in results]
    fast, slow = min(HBM_RISES), max(HBM_RISES)
    lines = [
        "# HBM sweep on the clamp model",
        "",
        "The figures on this page are the clamp model's (model/clamp.va), never a rating of "
        f"the cell. The clamp_model bench extracts the model's parameters from the {netlist} "
        "leaf blocks at each corner, and `make hbm` runs it at the four corners with the fine "
        "sweep and writes this page and doc/hbm.png. "
        + ("This page comes from `make hbm HBM_OPTIONS=--schematic`."
           if netlist == "schematic" else "This page comes from `make hbm`."),
        "",
        "Each step discharges 100 pF through 1.5 kohm and a series inductance into VDD, through "
        "both clamp buses, and peak VDD is read at the feed node. The step is named by its peak "
        "current into a short, and the charging voltage is set to give it. The sweep runs at "
        f"both ends of the standard's rise-time range, {fast * 1e9:g} ns "
        f"({extract.hbm_inductance(fast) * 1e6:.2f} uH) and {slow * 1e9:g} ns "
        f"({extract.hbm_inductance(slow) * 1e6:.2f} uH), and records the worse of the two "
        "with the rise time that gave it.",
        "",
        "Each peak is set by the edge. VDD peaks a fraction of a nanosecond into the discharge "
        "(the peak times of the 1 A step are in the table below), while the clamp gate is "
        "still rising and the clamp conducts only what the gate-drain coupling and the "
        "driver's first pull lets it. The clamp's I-V table at high drain voltage and the "
        "rail and gate capacitances set the peak, and the static clamp voltage decides "
        "little of it.",
        "",
        "## Model against transistors",
        "",
        "The same bench holds the model against the transistor cell, with the same leaves, on "
        f"the 1 A, 100 ns pulse and on the 1 A HBM step at a {fast * 1e9:g} ns rise.",
        "",
        "| Corner | Pulse, transistors | Pulse, model | Error | HBM, transistors | HBM, model "
        "| Error | HBM overshoot, transistors / model | HBM peak time, transistors / model |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in done:
        figures = results[corner][1]
        lines.append(
            f"| {corner} | {figures['cell_vdd_peak_v']:.3f} V | {figures['model_vdd_peak_v']:.3f} V "
            f"| {figures['vdd_peak_error_pct']:.2f}% | {figures['cell_hbm_peak_v']:.3f} V "
            f"| {figures['model_hbm_peak_v']:.3f} V | {figures['model_hbm_error_pct']:.2f}% "
            f"| {figures['hbm_overshoot_cells_v']:.3f} V / {figures['hbm_overshoot_model_v']:.3f} V "
            f"| {figures['cell_hbm_peak_ns']:.2f} ns / {figures['model_hbm_peak_ns']:.2f} ns |")
    lines += ["", "The overshoot is peak VDD above its mean from 15 to 25 ns into the discharge."]

    lines += ["", "## Peak VDD", ""]
    if done:
        worse = worse_by_corner(results)
        lines += [
            f"A step whose peak passes {RAIL_LIMIT_V:g} V, the limit that the specification sets "
            "for the 1 A pulse, is marked as a failure.",
            "",
            f"| Step | Charge, {fast * 1e9:g} ns / {slow * 1e9:g} ns | Delivered at typical | "
            + " | ".join(done) + " | Worst |",
            "|---|---|---|" + "---|" * len(done) + "---|",
        ]
        over = []
        for step in sorted(worse[done[0]]):
            peaks = {corner: worse[corner][step]["peak"] for corner in done}
            name, value = extract.worst(peaks)
            cells = []
            for corner in done:
                row = worse[corner][step]
                mark = ", fail" if row["peak"] > RAIL_LIMIT_V else ""
                cells.append(f"{row['peak']:.3f} V ({row['rise'] * 1e9:g} ns{mark})")
                if row["peak"] > RAIL_LIMIT_V:
                    over.append(f"{step:g} A at {corner}")
            mark = ", fail" if value > RAIL_LIMIT_V else ""
            delivered = worse[done[0]][step]["current"]
            lines.append(f"| {step:g} A | {charge_at(results, step, fast):.0f} V / "
                         f"{charge_at(results, step, slow):.0f} V | {delivered:.3f} A | "
                         + " | ".join(cells) + f" | {value:.3f} V at {name}{mark} |")
        lines.append("")
        if over:
            lines.append(f"Failures, peak VDD over {RAIL_LIMIT_V:g} V: {', '.join(over)}.")
        else:
            lines.append(f"Peak VDD stays at or below {RAIL_LIMIT_V:g} V at every step and corner.")

    lines += ["", "## Failed runs", ""]
    if failures:
        lines += [f"- {corner}: {reason}" for corner, reason in failures.items()]
    else:
        lines.append("None. Every corner finished.")
    return "\n".join(lines) + "\n"


def picture(results, path, netlist):
    """Peak VDD against the step's peak current and charging voltage, at the worse rise time."""
    worse = worse_by_corner(results)
    fast = min(HBM_RISES)
    volts_per_amp = extract.hbm_charge(1.0, extract.hbm_inductance(fast))
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        if corner in worse:
            steps = sorted(worse[corner])
            axis.plot(steps, [worse[corner][step]["peak"] for step in steps], marker="o",
                      markersize=3, label=corner)
    axis.axhline(RAIL_LIMIT_V, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("HBM peak current into a short (A)")
    axis.set_ylabel("Peak VDD (V)")
    top = axis.secondary_xaxis("top", functions=(lambda amps: amps * volts_per_amp / 1e3,
                                                 lambda kilovolts: kilovolts * 1e3 / volts_per_amp))
    top.set_xlabel(f"Charging voltage at a {fast * 1e9:g} ns rise (kV)", fontsize=8)
    axis.set_title(f"HBM on the clamp model ({netlist} leaves), worse of the 2 and 10 ns rise\n"
                   "Model figures, not a rating of the cell", fontsize=8)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        description="Run the clamp_model bench's fine HBM sweep at every corner and record it.")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "hbm"),
                        help="signoff output folder (default build/hbm)")
    parser.add_argument("--results", default=os.path.join(ROOT, "model", "hbm_results.md"),
                        help="report to write (default model/hbm_results.md)")
    parser.add_argument("--picture", default=os.path.join(ROOT, "doc", "hbm.png"),
                        help="plot to write (default doc/hbm.png)")
    parser.add_argument("--schematic", action="store_true",
                        help="extract the model from the schematic leaves, not the drawn ones")
    parser.add_argument("-j", "--cores", default="2", help="cores for signoff (default 2)")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    command = ["signoff", "sim", os.path.join("signoff", "haclamp.toml"), "clamp_model",
               "--corner", ",".join(CORNERS), "--samples", "0", "-j", arguments.cores,
               "-D", "hbm_sweep=fine", "--out", arguments.out]
    if arguments.schematic:
        command.append("--schematic")
    netlist = "schematic" if arguments.schematic else "extracted"
    print("running " + " ".join(command), flush=True)
    status = subprocess.run(command, cwd=ROOT).returncode

    # Collect every corner, and note each that left no results
    results, failures = {}, {}
    try:
        for corner in CORNERS:
            found = read_corner(arguments.out, corner)
            if found is None:
                failures[corner] = failure_note(arguments.out, corner)
                print(f"{corner}: failed, {failures[corner]}", flush=True)
            else:
                results[corner] = found
                print(f"{corner}: {len(found[0])} rows", flush=True)
        text = report(results, failures, netlist)
        if results:
            picture(results, arguments.picture, netlist)
            print(f"wrote {arguments.picture}", flush=True)
    except (ReportError, extract.ExtractionError) as problem:
        print(f"hbm_sweep: {problem}", file=sys.stderr)
        return 1
    with open(arguments.results, "w") as handle:
        handle.write(text)
    print(f"wrote {arguments.results}", flush=True)
    return 1 if failures or status != 0 else 0


if __name__ == "__main__":
    sys.exit(main())
