# LEF of the whole cell on the kit's pad-ring site

import rails

PINS = {
    "PAD": ("INOUT", "SIGNAL"), "CORE": ("INOUT", "SIGNAL"), "FORCE": ("INPUT", "SIGNAL"),
    "GATE_N": ("OUTPUT", "SIGNAL"), "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"),
    "VSS_CLAMP": ("INOUT", "GROUND"), "VDDC": ("INOUT", "POWER"), "VSSC": ("INOUT", "GROUND"),
}

# blockages as the kit's pad cells draw them: the whole cell below the core rails' top
OBS_TOP = {"Metal1": 180.0, "Metal2": 180.0, "Metal3": 178.0, "Metal4": 178.0, "Metal5": 178.0,
           "TopMetal1": 178.0, "TopMetal2": 132.5}


def rect(metal, box):
    return f"      LAYER {metal} ;\n        RECT {box[0]:.3f} {box[1]:.3f} {box[2]:.3f} {box[3]:.3f} ;\n"


def write(top, path):
    """Write the cell's LEF from its drawn pins and rail stubs."""
    width = top.width
    shapes = {name: [] for name in PINS}
    for net, metal, y1, y2 in rails.rails():
        for x1, x2 in ((0.0, top.stub), (width - top.stub, width)):
            shapes[net].append((metal, (x1, y1, x2, y2)))
    for net, metal, box in top.pins:
        shapes[net].append((metal, box))
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             "MACRO haclamp", "  CLASS PAD INOUT ;", "  ORIGIN 0.000 0.000 ;", "  FOREIGN haclamp 0.000 0.000 ;",
             f"  SIZE {width:.3f} BY {rails.HEIGHT:.3f} ;", "  SYMMETRY X Y R90 ;", f"  SITE {rails.SITE} ;"]
    for name, (direction, use) in PINS.items():
        if not shapes[name]:
            raise RuntimeError(f"pin {name} has no drawn shape")
        pin = rails.PIN_NAMES[name]
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        for metal, box in shapes[name]:
            lines.append("    PORT")
            lines.append(rect(metal, box).rstrip("\n"))
            lines.append("    END")
        lines.append(f"  END {pin}")
    lines.append("  OBS")
    for metal, top_y in OBS_TOP.items():
        lines.append(rect(metal, (0.0, 0.0, width, top_y)).rstrip("\n"))
    lines += ["  END", "END haclamp", "", "END LIBRARY", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


# Verilog view: supplies first, then signals, in the order of the kit's pad cells
VIEW_ORDER = ["VDD", "VSS", "VSS_CLAMP", "VDDC", "VSSC", "PAD", "CORE", "FORCE", "GATE_N"]
VIEW_DIRECTIONS = {"INOUT": "inout", "INPUT": "input", "OUTPUT": "output"}

# force is a Verilog keyword, so that pin is an escaped identifier
KEYWORDS = {"force", "release", "assign", "input", "output", "inout", "wire", "module"}


def identifier(name):
    pin = rails.PIN_NAMES[name]
    return f"\\{pin} " if pin in KEYWORDS else pin


def verilog():
    """The cell's Verilog view, with the LEF's pin names and directions."""
    if sorted(VIEW_ORDER) != sorted(PINS):
        raise RuntimeError("the Verilog view's port order does not list every LEF pin once")
    names = [identifier(name) for name in VIEW_ORDER]
    lines = ["// Haclamp analog I/O pad cell, Verilog view written by layout/lef.py beside the LEF",
             "`timescale 1ns/10ps", "`celldefine", f"module haclamp ({', '.join(names)});"]
    for name in VIEW_ORDER:
        lines.append(f"\t{VIEW_DIRECTIONS[PINS[name][0]]} {identifier(name)};")
    lines += ["",
              "\t// Function",
              "\t// The transmission gate joins pad and core while iovdd is up, as the kit's analog pad",
              "\t// joins pad and padres. A force raises the clamp gate, so gate_n falls; the one-shot's",
              "\t// 150 to 400 ns bound on a held force is left to the cell.",
              f"\tassign {identifier('PAD')} = {identifier('CORE')};",
              f"\tassign {identifier('CORE')} = {identifier('PAD')};",
              f"\tassign {identifier('GATE_N')} = ~{identifier('FORCE')};",
              "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def write_verilog(path):
    with open(path, "w") as handle:
        handle.write(verilog())
