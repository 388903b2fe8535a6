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
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        for metal, box in shapes[name]:
            lines.append("    PORT")
            lines.append(rect(metal, box).rstrip("\n"))
            lines.append("    END")
        lines.append(f"  END {name}")
    lines.append("  OBS")
    for metal, top_y in OBS_TOP.items():
        lines.append(rect(metal, (0.0, 0.0, width, top_y)).rstrip("\n"))
    lines += ["  END", "END haclamp", "", "END LIBRARY", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
