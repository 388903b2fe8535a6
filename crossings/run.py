#!/usr/bin/env python3
# Haclamp crossings run

import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATIONS = ["crossings/haclamp.toml"]
CORNERS = ["slow_cold", "fast_hot", "slow_bcs", "fast_wcs"]
RESULTS = ROOT / "crossings" / "results.md"
RUNS = ROOT / "build" / "crossings" / "runs"

STEP_DECK = ROOT / "tb" / "step.sp"
RELEASE_DECK = ROOT / "build" / "crossings" / "step_release.sp"
RELEASE_TITLE = "Haclamp step_release: 0.4 V release step up to the corner supply with a 1 ns edge"
RELEASE_EDITS = [
    ("* settled at the nominal 3.3 V, then a 300 mV step standing in for digital switching",
     "* settled 0.4 V below the corner supply, where RC stands after a force window, then the release"),
    ("vsup sup 0 pwl(0 {3.3 + 0} 1u {3.3 + 0} 1.001u {3.6 + 0})",
     "vsup sup 0 pwl(0 {vdd - 0.4} 1u {vdd - 0.4} 1.001u {vdd})"),
]

FIGURE = re.compile(r"^[\w.]+=\S+$")
BENCH_LINE = re.compile(r"^(\w+) (\w+(?: [\w.]+=\S+)*): (.*)$")
ROW_LINE = re.compile(r"^row (\w+), (met|missed|not measured)(?: on the \w+)?: (.*)$")
ROW_WHERE = re.compile(r"^(.*?) at (\w+(?: [\w.]+=\S+)*)(?:; .*)?$")
LOG_PATH = re.compile(r"see (\S+run\.log)")
NGSPICE_ERROR = re.compile(r"error|timestep too small|singular|failed|abort|not converge", re.IGNORECASE)


def write_release_deck():
    text = STEP_DECK.read_text()

    # Stop if the step source has changed, because the copy would then run the old step under the new name
    for old, new in RELEASE_EDITS:
        if old not in text:
            sys.exit(f"crossings: {STEP_DECK.relative_to(ROOT)} no longer holds: {old}")
        text = text.replace(old, new)

    # Rebase relative includes onto the copy's folder
    lines = text.splitlines()
    lines[0] = RELEASE_TITLE
    for index, line in enumerate(lines):
        match = re.match(r"(\.include\s+)(\S+)\s*$", line, re.IGNORECASE)
        if match and not match.group(2).startswith(("/", "$")):
            target = (STEP_DECK.parent / match.group(2)).resolve()
            lines[index] = match.group(1) + os.path.relpath(target, RELEASE_DECK.parent)

    RELEASE_DECK.parent.mkdir(parents=True, exist_ok=True)
    RELEASE_DECK.write_text("\n".join(lines) + "\n")
    print(f"wrote {RELEASE_DECK.relative_to(ROOT)}", flush=True)


def read_configuration(name):
    with open(ROOT / name, "rb") as handle:
        configuration = tomllib.load(handle)
    rows = list(configuration.get("spec", []))
    if "include" in configuration:
        with open(ROOT / configuration["include"], "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    benches = [bench["name"] for bench in configuration.get("bench", [])]
    row_bench = {row["name"]: row["figure"].split(".")[0] for row in rows}
    return benches, row_bench


def run_signoff(name, benches, corner):
    out = RUNS / Path(name).stem / corner
    command = ["signoff", "sim", name, *benches, "--corner", corner, "--samples", "0", "-j", "3",
               "--out", str(out.relative_to(ROOT))]
    print("  " + " ".join(command), flush=True)

    # Echo signoff's lines as they arrive
    lines = []
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True)
    for line in process.stdout:
        line = line.rstrip("\n")
        print("    " + line, flush=True)
        lines.append(line)
    return process.wait(), lines


def ngspice_errors(message):
    match = LOG_PATH.search(message)
    if not match:
        return []
    path = ROOT / match.group(1)
    if not path.is_file():
        return []
    found = [line.strip() for line in path.read_text(errors="replace").splitlines()
             if NGSPICE_ERROR.search(line)]
    return found[:4]


def parse(lines, corner, benches, row_bench):
    runs = {}
    rows = {}
    failed = []
    for line in lines:
        row = ROW_LINE.match(line)
        if row:
            name, status, detail = row.groups()
            where = ROW_WHERE.match(detail)
            value, place = (where.group(1), where.group(2)) if where else (detail, corner)
            text = f"{name} {status}, {value}" if status != "not measured" else f"{name} not measured: {detail}"
            rows.setdefault((row_bench.get(name, "?"), place), []).append(text)
            continue

        bench = BENCH_LINE.match(line)
        if bench and bench.group(1) in benches:
            name, place, body = bench.groups()
            parts = body.split(", ")
            if all(FIGURE.match(part) for part in parts):
                runs[(name, place)] = ", ".join(parts)
            else:
                errors = [error for error in ngspice_errors(body) if error not in body]
                text = "run failed: " + body
                if errors:
                    text += " (ngspice: " + " / ".join(errors) + ")"
                runs[(name, place)] = text
                failed.append(f"{name} {place}")

    # Keep benches that printed nothing
    for name in benches:
        if not any(key[0] == name for key in runs):
            runs[(name, corner)] = "no output from signoff"
            failed.append(f"{name} {corner}")

    # Fold rows whose place printed no figures onto the plain corner
    for key in list(rows):
        if key not in runs and (key[0], corner) in runs:
            rows[(key[0], corner)].extend(rows.pop(key))
    for key in rows:
        runs.setdefault(key, "no figures printed")
    return runs, rows, failed


def cell(text):
    return text.replace("|", "\\|")


def write_results(table, commands):
    lines = [
        "# Haclamp crossings",
        "",
        f"Every bench of {', '.join(CONFIGURATIONS)} was run on the extracted leaves, wired by the hand-written top cell, at the crossings "
        f"{', '.join(CORNERS)} with `{commands}`, one call for each corner with all the benches.",
        "",
        "| Bench | Corner | Figures | Rows |",
        "|---|---|---|---|",
    ]
    for bench, place, figures, rows in table:
        lines.append(f"| {bench} | {place} | {cell(figures)} | {cell('; '.join(rows)) or 'none'} |")
    RESULTS.write_text("\n".join(lines) + "\n")
    print(f"wrote {RESULTS.relative_to(ROOT)}", flush=True)


def main():
    start = time.monotonic()
    os.chdir(ROOT)
    write_release_deck()

    table = []
    problems = []
    commands = []
    for name in CONFIGURATIONS:
        benches, row_bench = read_configuration(name)
        commands.append(f"signoff sim {name} BENCH... --corner CORNER --samples 0 -j 3")
        for corner in CORNERS:
            print(f"{name} at {corner}: {len(benches)} benches", flush=True)
            status, lines = run_signoff(name, benches, corner)
            runs, rows, failed = parse(lines, corner, benches, row_bench)

            # Count a non-zero exit as a failed call only when no missed row or failed run explains
            # it, because signoff sim also exits 1 on a missed row.
            refusal = next((line for line in lines if line.startswith("SIGNOFF")), None)
            explained = failed or any(" missed," in text or "not measured" in text
                                      for texts in rows.values() for text in texts)
            if refusal or (status != 0 and not explained):
                runs[("all", corner)] = f"signoff exit {status}: {refusal or 'no failed run or missed row printed'}"
                failed.append(f"{name} {corner}")

            for key, figures in runs.items():
                table.append((key[0], key[1], figures, rows.get(key, [])))
            problems += failed
            print(f"  {corner} done, {len(failed)} failed, {time.monotonic() - start:.0f} s so far",
                  flush=True)

    # Sort by bench, then corner
    bench_order = {}
    for name in CONFIGURATIONS:
        for index, bench in enumerate(read_configuration(name)[0]):
            bench_order.setdefault(bench, index)
    corner_order = {corner: index for index, corner in enumerate(CORNERS)}
    table.sort(key=lambda entry: (bench_order.get(entry[0], -1),
                                  corner_order.get(entry[1].split()[0], 0), entry[1]))
    write_results(table, "; ".join(commands))

    missed = [row for entry in table for row in entry[3] if " missed," in row or "not measured" in row]
    print(f"{len(table)} runs, {len(problems)} failed, {len(missed)} rows missed or not measured, "
          f"{time.monotonic() - start:.0f} s", flush=True)
    for problem in problems:
        print(f"  failed: {problem}", flush=True)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
