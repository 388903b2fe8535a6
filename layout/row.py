# Abutment row of the kit's fillers and two Haclamp cells

import os

import pya

import kit

KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_io", "gds",
                       "sg13g2_io.gds")
FILLER = "sg13g2_Filler2000"
FILLER_WIDTH = 10.0

# rail labels of the row, on Metal3 in the first filler (kit net, y)
RAIL_LABELS = [("iovss", 20.0), ("iovss_clamp", 47.0), ("iovdd", 80.0), ("vss", 149.0), ("vdd", 169.0)]


def write(cell_path, path, width):
    """Filler, Haclamp, filler, Haclamp mirrored, filler; the cells' pins labelled apart."""
    kit_layout = pya.Layout()
    kit_layout.read(KIT_GDS)
    layout = kit.new_layout()
    row = layout.create_cell("abut_row")
    filler = layout.create_cell(FILLER)
    filler.copy_tree(kit_layout.cell(FILLER))
    cell_layout = pya.Layout()
    cell_layout.read(cell_path)
    haclamp = layout.create_cell("haclamp")
    haclamp.copy_tree(cell_layout.cell("haclamp"))

    # place the row
    x = 0.0
    places = []
    for item in ("filler", "cell", "filler", "mirrored", "filler"):
        if item == "filler":
            row.insert(pya.DCellInstArray(filler.cell_index(), pya.DTrans(x, 0.0)))
            x += FILLER_WIDTH
            continue
        mirrored = item == "mirrored"
        trans = pya.DTrans(pya.DTrans.M90, x + width, 0.0) if mirrored else pya.DTrans(x, 0.0)
        row.insert(pya.DCellInstArray(haclamp.cell_index(), trans))
        places.append((x, mirrored))
        x += width

    # label the rails once and each cell's own pins apart
    for net, y in RAIL_LABELS:
        kit.label(row, "Metal3", FILLER_WIDTH / 2, y, net)
    for index, (left, mirrored) in enumerate(places, start=1):
        for net, box in pins_of(cell_layout.cell("haclamp")):
            if mirrored:
                box = (left + width - box[2], box[1], left + width - box[0], box[3])
            else:
                box = (left + box[0], box[1], left + box[2], box[3])
            kit.label(row, "Metal2", (box[0] + box[2]) / 2, (box[1] + box[3]) / 2,
                      f"{net}{index}")
    kit.write(layout, row, path)


def pins_of(cell):
    """The signal pins of the drawn cell: each Metal2 label of pad, core, force and gate_n, once."""
    layout = cell.layout()
    index = kit.layer(layout, "Metal2", kit.TEXT)
    found = {}
    for shape in cell.shapes(index).each():
        if shape.is_text() and shape.text.string in ("pad", "core", "force", "gate_n"):
            point = shape.text.trans.disp
            x, y = point.x * layout.dbu, point.y * layout.dbu
            found.setdefault(shape.text.string, (x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    return sorted(found.items())
