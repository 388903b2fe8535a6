#!/usr/bin/env python3
# Pad diodes in an extracted netlist

import argparse
import sys

# PAD's position among each pad diode's terminals, and the side of the pad it protects
PAD_TERMINAL = {
    "dantenna": (1, "vss"),
    "dpantenna": (0, "vdd"),
    "diodevss_4kv": (1, "vss"),
    "diodevdd_4kv": (1, "vdd"),
}


class NetlistError(RuntimeError):
    pass


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def pad_diodes(text, cell, pad="PAD"):
    """(model, pad net) of every pad diode instance in the cell's subcircuit."""
    found, inside, seen = [], False, False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"unreadable line: {line}")
            inside = words[1] == cell
            if inside:
                seen = True
                if pad not in words[2:]:
                    raise NetlistError(f"subcircuit {cell} has no port {pad}")
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] != "x":
            continue
        nets = [word for word in words[1:] if "=" not in word]
        model = nets[-1].lower() if nets else ""
        if model in PAD_TERMINAL:
            position, _ = PAD_TERMINAL[model]
            if len(nets) - 1 <= position:
                raise NetlistError(f"too few terminals: {line}")
            found.append((model, nets[position]))
    if not seen:
        raise NetlistError(f"no subcircuit {cell} in the netlist")
    return found


def figures(found, pad="PAD"):
    """Count of pad diodes off PAD; each side must have a diode on PAD."""
    if not found:
        raise NetlistError("the subcircuit holds no pad diode")
    off = [(model, net) for model, net in found if net != pad]
    for side in ("vss", "vdd"):
        if not any(PAD_TERMINAL[model][1] == side and net == pad for model, net in found):
            raise NetlistError(f"no diode to {side.upper()} is on {pad}")
    return {"pad_diodes_on_pad": len(found) - len(off), "pad_diodes_off_pad": len(off)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print how many pad diodes sit on PAD in an extracted netlist.")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="pad_diodes")
    arguments = parser.parse_args(argv)
    try:
        print(f"reading {arguments.netlist}, subcircuit {arguments.cell}", file=sys.stderr)
        with open(arguments.netlist) as handle:
            found = pad_diodes(handle.read(), arguments.cell)
        for model, net in found:
            print(f"  {model} on {net}", file=sys.stderr)
        result = figures(found)
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
