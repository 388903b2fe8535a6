# Pad ring rails of the kit's I/O site

import os
import re

import pya

import kit

LEF = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_io", "lef",
                   "sg13g2_io.lef")

# The one-micron filler carries every rail of the site and nothing else.
FILLER = "sg13g2_Filler200"
SITE = "sg13g2_ioSite"
HEIGHT = 180.0

LEF_LAYERS = {"Metal3": "Metal3", "Metal4": "Metal4", "Metal5": "Metal5", "TopMetal1": "TopMetal1",
              "TopMetal2": "TopMetal2"}

# Kit pin to Haclamp net. The second wide iovss rail takes the clamp's sources; the core rails
# become VDDC and VSSC.
CORE_NETS = {"vdd": "VDDC", "vss": "VSSC", "iovdd": "VDD"}
CLAMP_RETURN = (34.5, 60.0)

# Clearance of a rail from other nets' metal inside the cell (um)
# Metal3 to Metal5 keep the project's 0.6 um wide-line space with margin, TopMetal1 its kit
# space for wide lines, TopMetal2 the 5 um the deck asks beside wide lines.
CLEARANCE = {"Metal3": 1.0, "Metal4": 1.0, "Metal5": 1.0, "TopMetal1": 2.0, "TopMetal2": 5.0}

# Narrowest rail piece kept after the cut-outs (um)
SLIVER = 2.0

# Cut between each metal and the one above
CUT_ABOVE = {"Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1", "TopMetal1": "TopVia2"}


def read_filler(path=LEF):
    """Every rail rectangle of the kit filler as (kit pin, metal, y1, y2)."""
    with open(path) as handle:
        text = handle.read()
    match = re.search(rf"MACRO {FILLER}\b(.*?)END {FILLER}\b", text, re.S)
    if match is None:
        raise RuntimeError(f"{path} has no macro {FILLER}")
    rails = []
    for pin, body in re.findall(r"PIN (\w+)(.*?)END \1", match.group(1), re.S):
        metal = None
        for line in body.splitlines():
            words = line.replace(";", " ").split()
            if words[:1] == ["LAYER"]:
                metal = LEF_LAYERS.get(words[1])
            elif words[:1] == ["RECT"] and metal is not None:
                _, y1, _, y2 = (float(value) for value in words[1:5])
                rails.append((pin, metal, y1, y2))
    if not rails:
        raise RuntimeError(f"no rail rectangles in {FILLER} of {path}")
    return rails


def net_of(pin, y1, y2):
    if pin == "iovss":
        return "VSS_CLAMP" if y1 >= CLAMP_RETURN[0] - 2.0 and y2 <= CLAMP_RETURN[1] + 2.0 else "VSS"
    if pin in CORE_NETS:
        return CORE_NETS[pin]
    raise RuntimeError(f"unexpected pin {pin} in {FILLER}")


def rails():
    """The site's rails as (net, metal, y1, y2), each the kit's rectangle, with its Haclamp net."""
    return [(net_of(pin, y1, y2), metal, y1, y2) for pin, metal, y1, y2 in read_filler()]


def region(box):
    return pya.Region(pya.Box(kit.um(box[0]), kit.um(box[1]), kit.um(box[2]), kit.um(box[3])))


def boxes_of(reg):
    """Rectangles that tile a rectilinear region, in um."""
    out = []
    for polygon in reg.merged().decompose_trapezoids_to_region().each():
        box = polygon.bbox()
        out.append((box.left * kit.DBU, box.bottom * kit.DBU, box.right * kit.DBU, box.top * kit.DBU))
    return out
