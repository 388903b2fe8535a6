# Haclamp layout

import argparse
import importlib
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import kit  # noqa: E402
import lef  # noqa: E402
import rings  # noqa: E402
import row  # noqa: E402
import top  # noqa: E402

BLOCKS = ["clamp", "pad_diodes", "detector", "driver", "level_up", "level_down", "tgate"]
VARIANT_BLOCKS = {"pad_diodes", "tgate"}
# the esd variant draws the kit's ESD diodes in place of the antenna diodes
PAD_BLOCKS = {"esd": "pad_diodes_esd"}
BENCHES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tb")

# rails whose resistance across the cell goes into the include: name, net, y range (um)
RAILS = [("rail_vss", "VSS", 7.0, 32.5), ("rail_vss_clamp", "VSS_CLAMP", 34.5, 60.0),
         ("rail_vdd", "VDD", 66.0, 119.0), ("rail_vss_inner", "VSS", 126.0, 134.0),
         ("rail_vddc", "VDDC", 140.0, 178.0), ("rail_vssc", "VSSC", 140.0, 178.0)]


def buses_path(variant):
    return os.path.join(BENCHES, f"bus_resistance_{variant}.spice")


def blocks_of(variant):
    return [PAD_BLOCKS.get(variant, name) if name == "pad_diodes" else name for name in BLOCKS]


def draw_block(layout, name, variant):
    """Draw one leaf block and return its cell and its port landings."""
    module = importlib.import_module(name)
    cell, ports = module.draw(layout, variant) if name in VARIANT_BLOCKS else module.draw(layout)
    if cell.name != name:
        raise RuntimeError(f"block {name} drew a cell named {cell.name}")
    return cell, ports


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the Haclamp leaf blocks and the whole cell.")
    parser.add_argument("--out", default="build/gds", help="folder for the GDS files")
    parser.add_argument("--variant", default="base", choices=sorted(rings.VARIANTS),
                        help="pad ring variant")
    parser.add_argument("--blocks", nargs="*", default=None, help="leaf blocks to draw (default: the variant's)")
    parser.add_argument("--no-top", action="store_true", help="draw the leaf blocks only")
    arguments = parser.parse_args(argv)

    # draw each leaf into its own file
    variant = arguments.variant
    os.makedirs(arguments.out, exist_ok=True)
    for name in arguments.blocks or blocks_of(variant):
        print(f"drawing {name}, {variant} variant", file=sys.stderr)
        layout = kit.new_layout()
        cell, _ = draw_block(layout, name, variant)
        path = os.path.join(arguments.out, f"{name}.gds")
        kit.write(layout, cell, path)
        print(f"  wrote {path}", file=sys.stderr)
    if arguments.no_top:
        return 0

    # assemble the whole cell from fresh copies of every leaf
    print(f"drawing haclamp, {variant} variant", file=sys.stderr)
    layout = kit.new_layout()
    blocks = {name: draw_block(layout, name, variant) for name in blocks_of(variant)}
    whole = top.draw(layout, blocks, variant)
    path = os.path.join(arguments.out, "haclamp.gds")
    kit.write(layout, whole.cell, path)
    x1, y1, x2, y2 = kit.bbox_um(whole.cell)
    print(f"  wrote {path}, {x2 - x1:.1f} x {y2 - y1:.1f} um on a {whole.width:g} x {top.HEIGHT:g} um site",
          file=sys.stderr)

    # LEF of the cell on the kit's site
    lef_path = os.path.join(arguments.out, "haclamp.lef")
    lef.write(whole, lef_path)
    print(f"  wrote {lef_path}", file=sys.stderr)
    view_path = os.path.join(arguments.out, "haclamp.v")
    lef.write_verilog(view_path)
    print(f"  wrote {view_path}", file=sys.stderr)

    # count the clamp buses, the pad paths and the rails from the drawing
    clamp = importlib.import_module("clamp").bus_resistance()
    _, vdd_landing = whole.port("clamp", "VDD")
    _, return_landing = whole.port("clamp", "VSS_CLAMP")
    values = {
        "rbus_vdd": clamp["VDD"] + top.bus_ohm(whole, "VDD", 66.0, 119.0, vdd_landing),
        "rbus_return": clamp["VSS_CLAMP"] + top.bus_ohm(whole, "VSS_CLAMP", 34.5, 60.0, return_landing),
        "rpad_vdd": whole.resistance["pad_vdd"],
        "rpad_vss": whole.resistance["pad_vss"],
        "rpad_tgate": whole.resistance["pad_tgate"],
        "rpad_tgate_vss": whole.resistance["pad_tgate_vss"],
    }
    for name, net, low, high in RAILS:
        values[name] = top.rail_ohm(whole, net, low, high)
    buses = buses_path(variant)
    write_buses(buses, variant, values)
    for name, value in values.items():
        print(f"  {name} {value:.4f} ohm at 27 C", file=sys.stderr)

    # stress paths for the rule script
    paths = {"stress_a": top.STRESS, "paths": []}
    counted = {"pad_vdd": "rpad_vdd", "pad_vss": "rpad_vss", "pad_tgate": "rpad_tgate", "pad_tgate_vss": "rpad_tgate_vss",
               "clamp_vdd": "rbus_vdd", "clamp_return": "rbus_return"}
    for name, path_items in whole.paths.items():
        paths["paths"].append({"name": name, "resistance_ohm": round(values[counted[name]], 5), **path_items})
    with open(os.path.join(arguments.out, "pad_path.json"), "w") as handle:
        json.dump(paths, handle, indent=1)

    # short rows with the kit's cells for the abutment checks
    for name in row.ROWS:
        row_path = os.path.join(arguments.out, f"{name}.gds")
        row.write(path, row_path, whole.width, name)
        print(f"  wrote {row_path}", file=sys.stderr)
    return 0


def write_buses(path, variant, values):
    with open(path, "w") as handle:
        handle.write(f"* Counted metal resistance at 27 C, {variant} variant, generated by layout/draw.py\n")
        handle.write("* from the drawn cell. rbus_vdd runs from the VDD rail at both side edges to the clamp\n")
        handle.write("* drains, rbus_return from the sources to the VSS_CLAMP rail at both edges. rpad_vdd is the\n")
        if variant == "esd":
            handle.write("* drop at 1 A from the strip up the PAD column, through the cuts onto and off a diodevdd_4kv's\n")
            handle.write("* combs, its Metal4 plate, the stack and the strap into the clamp's plate, each part weighted\n")
            handle.write("* by its share of the current, along the branch with the most; the PCells' own metal is left\n")
            handle.write("* to the kit's model. rpad_vss is the same to a diodevss_4kv's stack, and the VSS rail to both\n")
            handle.write("* edges in parallel;\n")
        else:
            handle.write("* pad strip, the P+ diode's plate, its tie ring's cuts and the strap into the clamp's plate;\n")
            handle.write("* rpad_vss the strip, the N+ diode's plate, its ring and the VSS rail to both side edges;\n")
        handle.write("* rpad_tgate the transmission gate's pad strap, its n-well ring and its strap into the clamp's\n")
        handle.write("* plate, rpad_tgate_vss its pad strap, its P+ ring and the VSS rail to both side edges. The\n")
        handle.write("* rings and the VSS rail are solved as drawn. The rail_ values\n")
        handle.write("* are each rail from one side edge to the other, its drawn layers in parallel.\n")
        for name, value in values.items():
            handle.write(f".param {name} = {value:.5f}\n")


if __name__ == "__main__":
    sys.exit(main())
