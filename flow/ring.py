#!/usr/bin/env python3
# Haclamp pad ring example

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as kdb

from run import fail

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "ring"
CONFIG = ROOT / "flow" / "ring.mk"
TOP = ROOT / "flow" / "ring.sv"
CHECK = ROOT / "flow" / "ring_check.py"
VIEWS = ROOT / "build" / "gds" / "base"
CORES = 2
CELLS = 2

RENAME_PY = """\
import sys
import odb

database = odb.dbDatabase.create()
odb.read_db(database, sys.argv[1])
inst = database.getChip().getBlock().findInst(sys.argv[3])
if inst is None:
    sys.exit(f"no instance {sys.argv[3]}")
inst.rename(sys.argv[4])
odb.write_db(database, sys.argv[2])
"""

# Metal stack from Metal1 to TopMetal2, cuts between the metals
STACK = [("Metal1", 8), ("Via1", 19), ("Metal2", 10), ("Via2", 29), ("Metal3", 30), ("Via3", 49),
         ("Metal4", 50), ("Via4", 66), ("Metal5", 67), ("TopVia1", 125), ("TopMetal1", 126),
         ("TopVia2", 133), ("TopMetal2", 134)]

# Layers of the kit's rail pins, where the rails meet at the cell edges
RAIL_LAYERS = {"Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"}

# The two wide iovss rails of the kit's cells (um, from the outer edge)
OUTER_IOVSS = (7.0, 32.5)
SECOND_IOVSS = (34.5, 60.0)

# The planted ring names its second Haclamp so that the ring script's sg13g2_IOPad* pattern
# misses it, and so that no bond pad is placed.
UNBONDED = ("sg13g2_IOPad_analog_b", "analog_b")


def run(command, log, env, cwd):
    with open(log, "a") as stream:
        stream.write(f"\n$ {' '.join(command)}\n")
        stream.flush()
        return subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env, cwd=cwd).returncode


def make_command(work, overrides=()):
    return ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={CORES}", *overrides]


def flow(work, env):
    work.mkdir(parents=True)
    log = work / "flow.log"
    print(f"ring: synthesis, floorplan and pad placement in {work.relative_to(ROOT)}", flush=True)
    status = run(make_command(work) + ["floorplan"], log, env, work)
    if status != 0:
        fail(f"make floorplan exited with {status}, see {log.relative_to(ROOT)}")
    database = work / "results" / "ihp-sg13g2" / "haclamp_ring" / "base" / "2_floorplan.odb"
    if not database.is_file():
        fail(f"the flow left no {database.relative_to(ROOT)}")
    return database


def check(database, log, env, plant=None):
    command = ["openroad", "-python", "-exit", "-no_init", "-no_splash", "-threads", "1", str(CHECK),
               str(database), "--cells", str(CELLS)]
    if plant:
        command += ["--plant", plant]
    status = run(command, log, env, WORK)
    text = log.read_text()
    counts = re.findall(r"^ring_faults = (\d+)$", text, re.M)
    if len(counts) != 1:
        fail(f"no ring_faults line in {log.relative_to(ROOT)} (exit {status})")
    faults = int(counts[0])
    if (status == 0) != (faults == 0):
        fail(f"the check exited with {status} and {faults} faults, see {log.relative_to(ROOT)}")
    return faults, text


def joins_rails(cell, width):
    """True when the cell's metal joins the two wide iovss rails at its side edges."""
    layout = cell.layout()
    dbu = layout.dbu
    shapes = [kdb.Region(cell.begin_shapes_rec(layout.layer(number, 0))).merged() for _, number in STACK]

    def edges(rail):
        low, high = (round(value / dbu) for value in rail)
        strip = round(0.5 / dbu)
        right = round(width / dbu)
        return kdb.Region([kdb.Box(0, low, strip, high), kdb.Box(right - strip, low, right, high)])

    # Grow the outer rail's metal through the cuts until nothing more joins it
    joined = [region.interacting(edges(OUTER_IOVSS)) if name in RAIL_LAYERS else kdb.Region()
              for (name, _), region in zip(STACK, shapes)]
    grown = True
    while grown:
        grown = False
        for index in range(len(STACK)):
            for neighbour in (index - 1, index + 1):
                if 0 <= neighbour < len(STACK):
                    more = shapes[index].interacting(joined[neighbour]) - joined[index]
                    if not more.is_empty():
                        joined[index] = (joined[index] + more).merged()
                        grown = True
    second = edges(SECOND_IOVSS)
    return any(not region.interacting(second).is_empty()
               for (name, _), region in zip(STACK, joined) if name in RAIL_LAYERS)


def rail_joins(masters):
    """Name the kit cells in the ring that join the two wide iovss rails in metal."""
    platform = Path(os.environ["FLOW_HOME"], "platforms", "ihp-sg13g2")
    gds = platform / "gds" / "sg13g2_io.gds"
    lef = platform / "lef" / "sg13g2_io.lef"
    for path in (gds, lef):
        if not path.is_file():
            fail(f"missing {path}")
    widths = {name: float(width) for name, width in
              re.findall(r"^MACRO (\S+)\n(?:(?!END).*\n)*?\s*SIZE ([\d.]+) BY", lef.read_text(), re.M)}
    layout = kdb.Layout()
    layout.read(str(gds))
    found = {}
    for name, count in masters.items():
        cell = layout.cell(name)
        if cell is None or name not in widths:
            fail(f"the kit's GDS or LEF has no cell {name}")
        if joins_rails(cell, widths[name]):
            found[name] = count
    return found


def place(env):
    """Run the ring through pad placement and check it, and return the placed database."""
    database = flow(WORK / "flow", env)
    for log in sorted((WORK / "flow" / "logs").rglob("*.log")):
        if "ODB-0186" in log.read_text():
            fail(f"a LEF names a site before its definition (ODB-0186), see {log.relative_to(ROOT)}")
    faults, text = check(database, WORK / "check.log", env)
    for line in text.splitlines():
        if line.startswith(("rule for ", "cell ", "  ", "fault: ")):
            print(f"check: {line.strip()}", flush=True)
    if faults:
        fail(f"{faults} faults in the placed ring, see build/ring/check.log")
    orientations = set(re.findall(r"^cell \S+ (\S+) at", text, re.M))
    if len(orientations) < 2:
        fail(f"the Haclamp cells share one orientation ({', '.join(orientations)}), so no rotated cell was checked")

    # Name the kit cells that join the clamp return to iovss in metal
    # The fillers, which leave the gap between the rails open, show that the analysis can say no.
    masters = {name: int(count) for name, count in re.findall(r"^kit cell (\S+) (\d+)$", text, re.M)}
    fillers = [name for name in masters if name.startswith("sg13g2_Filler")]
    if not fillers:
        fail("the check listed no kit fillers")
    joins = rail_joins(masters)
    if set(fillers) & set(joins):
        fail("the rail analysis joins the rails inside a kit filler")
    if not joins:
        fail("no kit cell in the ring joins the two wide iovss rails, so iovss_clamp is open in metal")
    listed = ", ".join(f"{count} {name}" for name, count in sorted(joins.items()))
    print(f"ring_rail_joins = {sum(joins.values())} ({listed})", flush=True)
    return database


def unbonded(database, env):
    """Place the ring again with the second Haclamp named outside the bond pad pattern."""
    old, new = UNBONDED
    if TOP.read_text().count(f" {old} ") != 1:
        fail(f"{TOP.relative_to(ROOT)} does not name {old} once")
    overrides = []
    for variable, value in re.findall(r"^export (IO_\w+_PINS) = ((?:.*\\\n)*.*)$", CONFIG.read_text(), re.M):
        names = value.replace("\\\n", " ").split()
        if old in names:
            overrides.append(f"{variable}={' '.join(new if name == old else name for name in names)}")
    if len(overrides) != 1:
        fail(f"{CONFIG.relative_to(ROOT)} does not list {old} in one IO_*_PINS row")

    # Copy the synthesised database with the instance renamed
    synthesised = database.parent
    results = WORK / "unbonded" / synthesised.relative_to(WORK / "flow")
    results.mkdir(parents=True)
    (WORK / "rename.py").write_text(RENAME_PY)
    log = WORK / "unbonded" / "flow.log"
    status = run(["openroad", "-python", "-exit", "-no_init", "-no_splash", "-threads", "1", str(WORK / "rename.py"),
                  str(synthesised / "1_synth.odb"), str(results / "1_synth.odb"), old, new], log, env, WORK)
    if status != 0:
        fail(f"renaming {old} exited with {status}, see {log.relative_to(ROOT)}")
    shutil.copy(synthesised / "1_synth.sdc", results / "1_synth.sdc")

    # Run the ring stage alone
    print(f"ring: pad placement with {old} named {new} in build/ring/unbonded", flush=True)
    status = run(make_command(WORK / "unbonded", overrides) + ["do-2_1_floorplan"], log, env, WORK / "unbonded")
    placed = results / "2_1_floorplan.odb"
    if status != 0 or not placed.is_file():
        fail(f"the planted pad placement exited with {status}, see {log.relative_to(ROOT)}")
    return new, placed


def main():
    # Check the tools and inputs
    if not Path(os.environ.get("FLOW_HOME", ""), "Makefile").is_file():
        fail("FLOW_HOME does not hold the ORFS Makefile")
    for tool in ["make", "yosys", "openroad"]:
        if shutil.which(tool) is None:
            fail(f"missing tool {tool}")
    for name in ["haclamp.lef", "haclamp.gds", "haclamp.v"]:
        if not (VIEWS / name).is_file():
            fail(f"missing {(VIEWS / name).relative_to(ROOT)}, run make layout")

    # Start from an empty work folder
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)

    # Yosys's abc can hang under a long TMPDIR or a dumb terminal.
    env = dict(os.environ, TMPDIR="/tmp", TERM="xterm")
    started = time.monotonic()

    # Place the ring and check it
    database = place(env)

    # Plant a clamp return off the ring net
    faults, text = check(database, WORK / "planted_clamp_return.log", env, plant="clamp_return_off")
    if faults == 0 or "iovss_clamp is on VSS_CLAMP_OPEN" not in text:
        fail("the check missed the clamp return planted off IOVSS")
    print("planted: clamp return off IOVSS, caught", flush=True)

    # Plant a Haclamp without a bond pad
    name, placed = unbonded(database, env)
    faults, text = check(placed, WORK / "planted_unbonded.log", env)
    if faults == 0 or f"{name} has no bondpad_70x70 over its pad pin" not in text:
        fail("the check missed the Haclamp without a bond pad")
    print(f"planted: {name} without a bond pad, caught", flush=True)

    # Report the figures
    print(f"ring_cells = {CELLS}")
    print("ring_faults = 0")
    print("planted_caught = 2")
    print(f"ring took {time.monotonic() - started:.0f} s", flush=True)


if __name__ == "__main__":
    main()
