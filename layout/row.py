# Abutment rows of the kit's pad-ring cells and Haclamp

import os

import pya

import kit

KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_io", "gds",
                       "sg13g2_io.gds")
FILLER = "sg13g2_Filler2000"
ANALOG = "sg13g2_IOPadAnalog"
KIT_WIDTH = {FILLER: 10.0, ANALOG: 80.0}

# Rows by name, left to right
# The first holds kit fillers alone, so that the four supplies stay apart in it. In the second
# each side of the cell meets a filler and the kit's analog pad.
ROWS = {
    "abut_row": (FILLER, "cell", FILLER, "mirrored", FILLER),
    "abut_row_pad": (FILLER, "cell", ANALOG, "cell", FILLER),
}

# rail labels of the row, on Metal3 in the first filler (kit net, y)
RAIL_LABELS = [("iovss", 20.0), ("iovss_clamp", 47.0), ("iovdd", 80.0), ("vss", 149.0), ("vdd", 169.0)]

# signal pins of each cell, labelled apart in the row
CELL_PINS = ("pad", "core", "force", "gate_n")
ANALOG_PINS = ("pad", "padres")
ANALOG_SUFFIX = "_analog"


def write(cell_path, path, width, name):
    """Place one row of ROWS and label the rails once and every cell's signal pins apart."""
    kit_layout = pya.Layout()
    kit_layout.read(KIT_GDS)
    layout = kit.new_layout()
    row = layout.create_cell(name)
    kit_cells = {}
    for kit_name in sorted(set(ROWS[name]) & set(KIT_WIDTH)):
        kit_cells[kit_name] = layout.create_cell(kit_name)
        kit_cells[kit_name].copy_tree(kit_layout.cell(kit_name))
    cell_layout = pya.Layout()
    cell_layout.read(cell_path)
    haclamp = layout.create_cell("haclamp")
    haclamp.copy_tree(cell_layout.cell("haclamp"))
    cell_pins = pins_of(cell_layout.cell("haclamp"), CELL_PINS)
    analog_pins = pins_of(kit_layout.cell(ANALOG), ANALOG_PINS)

    # place the row
    x = 0.0
    places = []
    count = 0
    for item in ROWS[name]:
        if item in kit_cells:
            row.insert(pya.DCellInstArray(kit_cells[item].cell_index(), pya.DTrans(x, 0.0)))
            if item == ANALOG:
                places.append((x, KIT_WIDTH[ANALOG], False, analog_pins, ANALOG_SUFFIX))
            x += KIT_WIDTH[item]
            continue
        mirrored = item == "mirrored"
        trans = pya.DTrans(pya.DTrans.M90, x + width, 0.0) if mirrored else pya.DTrans(x, 0.0)
        row.insert(pya.DCellInstArray(haclamp.cell_index(), trans))
        count += 1
        places.append((x, width, mirrored, cell_pins, str(count)))
        x += width

    # label the rails once and each cell's own pins apart
    for net, y in RAIL_LABELS:
        kit.label(row, "Metal3", KIT_WIDTH[FILLER] / 2, y, net)
    for left, cell_width, mirrored, pins, suffix in places:
        for net, (px, py) in pins:
            px = left + cell_width - px if mirrored else left + px
            kit.label(row, "Metal2", px, py, f"{net}{suffix}")
    kit.write(layout, row, path)


def pins_of(cell, names):
    """Each named Metal2 label among a cell's own shapes, once, as (name, (x, y)) in um."""
    layout = cell.layout()
    number, _ = kit.LAYERS["Metal2"]
    index = layout.find_layer(number, kit.TEXT)
    found = {}
    if index is not None:
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.text.string in names:
                point = shape.text.trans.disp
                found.setdefault(shape.text.string, (point.x * layout.dbu, point.y * layout.dbu))
    missing = set(names) - set(found)
    if missing:
        raise RuntimeError(f"{cell.name} has no Metal2 label for {', '.join(sorted(missing))}")
    return sorted(found.items())
