#!/usr/bin/env python3
# Own extracted netlist for a cell with the kit's ESD diodes

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech")
MAGICRC = os.path.join(KIT, "magic", "ihp-sg13g2.magicrc")
LVS_DECK = os.path.join(KIT, "klayout", "tech", "lvs", "sg13g2.lvs")

# The kit's deck writes an ESD diode's terminals as its bipolar's collector, base and emitter.
# The kit's subcircuits take (VDD PAD VSS): diodevdd_4kv has its collector on the P+ ring at VSS,
# its base on the n-well tie at VDD and its emitter on the P+ at PAD; diodevss_4kv has them on
# the n-well ring at VDD, the P+ at VSS and the N+ at PAD.
ESD_ORDER = {
    "diodevdd_4kv": (1, 2, 0),
    "diodevss_4kv": (0, 2, 1),
}

MAGIC_SCRIPT = """\
gds readonly true
gds read {gds}
load {cell}
flatten {flat}
load {flat}
select top cell
extract no all
extract do capacitance
extract do coupling
extract do local
extract all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o {flat}.spice {flat}
quit -noprompt
"""

MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class ExtractError(RuntimeError):
    pass


def run(command, folder, log_name):
    print(f"running {command[0]} in {folder}", file=sys.stderr)
    with open(os.path.join(folder, log_name), "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ExtractError(f"{command[0]} failed (exit {result.returncode}), see {os.path.join(folder, log_name)}")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line:
            lines.append(line)
    return lines


def schematic_ports(path, cell):
    for line in logical_lines(open(path).read()):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            return words[2:]
    raise ExtractError(f"no subcircuit {cell} in {path}")


def esd_devices(text, ports):
    """ESD diodes of the kit deck's netlist as (model, nets in the kit's order)."""
    devices = []
    for line in logical_lines(text):
        words = line.split()
        if words[0].startswith("*") or words[0].startswith("."):
            continue
        nets = [word for word in words[1:] if "=" not in word]
        model = nets[-1].lower() if nets else ""
        if model not in ESD_ORDER:
            continue
        terminals = nets[:-1]
        if len(terminals) != 3:
            raise ExtractError(f"an ESD device with {len(terminals)} terminals: {line}")
        ordered = [terminals[index] for index in ESD_ORDER[model]]
        for net in ordered:
            if net not in ports:
                raise ExtractError(f"{model} has a terminal on {net}, which is no port of the cell: {line}")
        devices.append((model, ordered))
    return devices


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ExtractError(f"unreadable number {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def parameters(words):
    return {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}


def named(net):
    return not (net.startswith("a_") or net.startswith("$") or net.startswith("\\$"))


def deck_resistors(text):
    """The kit deck's rppd as (ends, w, b, ps), b being the PCell's bends."""
    found = []
    for line in logical_lines(text):
        words = line.split()
        nets = [word for word in words[1:] if "=" not in word]
        if len(nets) == 4 and nets[-1].lower() == "rppd":
            values = parameters(words)
            found.append((set(nets[:2]), number(values["w"]), int(round(number(values.get("b", "0")))),
                          number(values.get("ps", "0.18u"))))
    return found


def mend_resistor(line, resistors):
    """Give a bent rppd its PCell's segment length and bends, from Magic's centre-line length.

    Magic writes the length along the whole bent body with no bends, and the kit's deck writes
    the bends with a length at least w too long. Each bend's centre line runs ps + 2 w.
    """
    words = line.split()
    values = parameters(words)
    if "b" in values:
        return line
    ends = [word for word in words[1:3]]
    width = number(values["w"])
    matches = [entry for entry in resistors if abs(entry[1] - width) < 1e-3 * width
               and any(named(net) and net in entry[0] for net in ends)]
    if not matches:
        print(f"  note: no rppd of the kit's deck matches Magic's {line}; Magic's length is kept", file=sys.stderr)
        return line
    if len(matches) > 1:
        raise ExtractError(f"{len(matches)} rppd of the kit's deck match Magic's {line}")
    _, _, bends, space = matches[0]
    if bends == 0:
        return line
    segment = (number(values["l"]) - bends * (space + 2 * width)) / (bends + 1)
    kept = [word for word in words if not word.lower().startswith("l=")]
    return " ".join(kept + [f"l={segment * 1e6:.4g}u", f"b={bends}", f"ps={space * 1e6:.4g}u"])


def merge(magic_text, flat, cell, ports, devices, resistors=()):
    """Magic's netlist with the ESD diodes added, as subcircuit cell with the schematic's port order."""
    body, seen = [], False
    for line in logical_lines(magic_text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == flat:
            missing = [port for port in ports if port not in words[2:]]
            if missing:
                raise ExtractError(f"Magic's netlist has no port {', '.join(missing)}")
            extra = [port for port in words[2:] if port not in ports]
            if extra:
                raise ExtractError(f"Magic's netlist has ports the schematic lacks: {', '.join(extra)}")
            seen = True
            continue
        if keyword == ".subckt":
            raise ExtractError(f"Magic's netlist holds a subcircuit other than {flat}: {line}")
        if keyword in (".ends", ".end") or keyword.startswith("*"):
            continue
        if not seen:
            raise ExtractError(f"Magic's netlist has a line before its subcircuit: {line}")
        if words[0][0] in "xX" and any(word in MOS for word in words):
            line += " pre_layout=0"
        if words[0][0] in "xX" and len(words) > 4 and words[4] == "rppd":
            line = mend_resistor(line, resistors)
        body.append(line)
    if not seen:
        raise ExtractError(f"Magic's netlist has no subcircuit {flat}")
    names = {line.split()[0] for line in body}
    added = []
    for index, (model, nets) in enumerate(devices):
        name = f"XESD{index}"
        if name in names:
            raise ExtractError(f"instance name {name} is taken in Magic's netlist")
        added.append(f"{name} {' '.join(nets)} {model}")
    header = [f"* {cell}, generated by layout/extract_own.py: Magic's extraction (capacitance only)",
              "* with the kit's ESD diodes on the nets that the kit's KLayout LVS deck extracts",
              f".subckt {cell} {' '.join(ports)}"]
    return "\n".join(header + added + body + [f".ends {cell}", ""])


def extract(gds, cell, schematic, out, keep=None):
    gds = os.path.abspath(gds)
    if not os.path.isfile(gds):
        raise ExtractError(f"no GDS {gds}")
    ports = schematic_ports(schematic, cell)
    folder = keep or tempfile.mkdtemp(prefix="haclamp-extract-")
    os.makedirs(folder, exist_ok=True)
    try:
        # Magic: devices, wiring capacitance and labelled nets, flattened
        flat = f"{cell}_flat"
        with open(os.path.join(folder, "extract.tcl"), "w") as handle:
            handle.write(MAGIC_SCRIPT.format(gds=gds, cell=cell, flat=flat))
        run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "extract.tcl"], folder, "magic.log")
        magic_path = os.path.join(folder, f"{flat}.spice")
        if not os.path.isfile(magic_path):
            raise ExtractError(f"Magic wrote no netlist, see {os.path.join(folder, 'magic.log')}")
        magic_text = open(magic_path).read()

        # the kit's deck: ESD diodes and their nets
        deck_netlist = os.path.join(folder, "deck.cir")
        run(["klayout", "-b", "-r", LVS_DECK, "-rd", f"input={gds}", "-rd", f"topcell={cell}",
             "-rd", f"target_netlist={deck_netlist}", "-rd", f"report={os.path.join(folder, 'deck.lvsdb')}",
             "-rd", f"log={os.path.join(folder, 'deck_run.log')}", "-rd", "run_mode=flat", "-rd", "thr=1",
             "-rd", "net_only=true", "-rd", "no_simplify=true", "-rd", "top_lvl_pins=true"],
            folder, "deck.log")
        if not os.path.isfile(deck_netlist):
            raise ExtractError(f"the kit's deck wrote no netlist, see {os.path.join(folder, 'deck.log')}")
        devices = esd_devices(open(deck_netlist).read(), ports)
        if not devices:
            raise ExtractError("the kit's deck found no ESD diode in the cell")
        for model in ESD_ORDER:
            count = sum(1 for found, _ in devices if found == model)
            print(f"  {count} {model}", file=sys.stderr)

        text = merge(magic_text, flat, cell, ports, devices, deck_resistors(open(deck_netlist).read()))
        os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
        with open(out, "w") as handle:
            handle.write(text)
        capacitors = [line for line in text.splitlines() if re.match(r"C\w*\s", line)]
        print(f"wrote {out}: {len(devices)} ESD diodes, {len(capacitors)} capacitors", file=sys.stderr)
    finally:
        if keep is None:
            shutil.rmtree(folder, ignore_errors=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a cell's netlist from Magic's extraction and the kit's ESD diodes.")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--schematic", required=True, help="SPICE file whose subcircuit gives the port order")
    parser.add_argument("--out", required=True)
    parser.add_argument("--keep", help="folder for the tools' files, kept after the run")
    arguments = parser.parse_args(argv)
    try:
        extract(arguments.gds, arguments.cell, arguments.schematic, arguments.out, arguments.keep)
    except (OSError, ExtractError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
