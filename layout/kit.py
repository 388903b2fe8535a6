# Kit layers, PCells and drawing helpers

import atexit
import math
import os
import shutil
import sys
import tempfile

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

# Give the PCell library a private temporary folder. It writes and deletes fixed file names
# there while it loads, so two drawings that start together would delete each other's files.
tempfile.tempdir = tempfile.mkdtemp(prefix="haclamp-pcells-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LIBRARY = "SG13_dev"
DBU = 0.001

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0),
    "Metal1": (8, 0), "Passiv": (9, 0), "Metal2": (10, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "nBuLay": (32, 0), "MIM": (36, 0), "ThickGateOx": (44, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "Substrate": (40, 0), "Recog": (99, 31),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# Cut size, space, space in large arrays, enclosure below and above (um)
CUT_RULES = {
    "Cont": (0.16, 0.18, 0.20, 0.07, 0.05),
    "Via1": (0.19, 0.22, 0.29, 0.05, 0.05),
    "Via2": (0.19, 0.22, 0.29, 0.05, 0.05),
    "Via3": (0.19, 0.22, 0.29, 0.05, 0.05),
    "Via4": (0.19, 0.22, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.42, 0.1, 0.42),
    "TopVia2": (0.9, 1.06, 1.06, 0.5, 0.5),
}

# Sheet resistance at 27 C (ohm/sq) and one cut's resistance (ohm), typical values of the kit
SHEET = {"Metal1": 0.135, "Metal2": 0.103, "Metal3": 0.103, "Metal4": 0.103, "Metal5": 0.103,
         "TopMetal1": 0.021, "TopMetal2": 0.0145}
CUT_OHM = {"Via1": 4.5, "Via2": 4.5, "Via3": 4.5, "Via4": 4.5, "TopVia1": 2.2, "TopVia2": 1.1}

PIN = 2
TEXT = 25


def um(value):
    return int(round(value / DBU))


def new_layout():
    layout = pya.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    return layout


def layer(layout, name, datatype=None):
    number, kind = LAYERS[name]
    return layout.layer(number, kind if datatype is None else datatype)


def rect(cell, name, x1, y1, x2, y2, datatype=None):
    box = pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    cell.shapes(layer(cell.layout(), name, datatype)).insert(box)
    return box


def pcell(layout, name, **params):
    """Instantiate one kit PCell and refuse an empty or broken result."""
    values = {key: str(value) for key, value in params.items()}
    cell = layout.create_cell(name, LIBRARY, values)
    if cell is None:
        raise RuntimeError(f"PCell {name} {values}: the library returned nothing")
    need = {"rppd": "PolyRes", "cmim": "MIM", "dantenna": "Activ", "dpantenna": "Activ",
            "nmosHV": "Cont", "pmosHV": "Cont", "ptap1": "Cont", "ntap1": "Cont"}.get(name)
    if need:
        index = layer(layout, need) if need in LAYERS else layout.layer(128, 0)
        if cell.bbox_per_layer(index).empty():
            raise RuntimeError(f"PCell {name} {values}: no {need} drawn")
    return cell


def place(parent, child, x=0.0, y=0.0, rotation=0, mirror=False):
    transform = pya.Trans(rotation, mirror, um(x), um(y))
    return parent.insert(pya.CellInstArray(child.cell_index(), transform))


def bbox_um(cell, name=None):
    box = cell.bbox() if name is None else cell.bbox_per_layer(layer(cell.layout(), name))
    return box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU


def shapes_um(cell, name, datatype=None):
    """Boxes of one layer of a cell, flattened, in um."""
    index = layer(cell.layout(), name, datatype)
    boxes = []
    for item in cell.begin_shapes_rec(index):
        if item.shape().is_text():
            continue
        box = item.shape().bbox().transformed(item.trans())
        boxes.append((box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU))
    return boxes


def snap(value, grid=0.005):
    return round(value / grid) * grid


def cut_array(cell, cut, x1, y1, x2, y2):
    """Fill a box with as many cuts as fit, centred, and return their count."""
    size, space, wide_space, _, _ = CUT_RULES[cut]
    counts = []
    for pitch_space in (space, wide_space):
        nx = max(1, int((x2 - x1 + pitch_space) // (size + pitch_space)))
        ny = max(1, int((y2 - y1 + pitch_space) // (size + pitch_space)))
        counts.append((nx, ny, pitch_space))
    nx, ny, pitch_space = counts[0]
    if nx > 3 and ny > 3:
        nx, ny, pitch_space = counts[1]
    pitch = size + pitch_space
    x0 = snap((x1 + x2) / 2 - (nx * size + (nx - 1) * pitch_space) / 2)
    y0 = snap((y1 + y2) / 2 - (ny * size + (ny - 1) * pitch_space) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(cell, cut, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
    return nx * ny


def via_stack(cell, x1, y1, x2, y2, bottom, top):
    """Metals from bottom to top over the box, with cut arrays between, and the cut count per level."""
    low, high = METALS.index(bottom), METALS.index(top)
    counts = {}
    for level in range(low, high + 1):
        rect(cell, METALS[level], x1, y1, x2, y2)
    for level in range(low, high):
        cut = CUTS[level]
        _, _, _, below, above = CUT_RULES[cut]
        margin = max(below, above)
        counts[cut] = cut_array(cell, cut, x1 + margin, y1 + margin, x2 - margin, y2 - margin)
    return counts


def tap_strip(layout, kind, width, height):
    """A ptap1 or ntap1 strip of width x height um."""
    return pcell(layout, kind, w=f"{width:.3f}u", l=f"{height:.3f}u")


def tap_ring(cell, kind, x1, y1, x2, y2, width):
    """A ring of tap strips whose outer edge is the box, corners bridged with Metal1.

    The side strips stop 0.4 um short of the top and bottom strips, because strips that
    touch put their contacts 0.14 um apart, and Metal1 joins each side to its ends.
    """
    layout = cell.layout()
    horizontal = tap_strip(layout, kind, x2 - x1, width)
    vertical = tap_strip(layout, kind, width, y2 - y1 - 2 * width - 0.8)
    place(cell, horizontal, x1, y1)
    place(cell, horizontal, x1, y2 - width)
    place(cell, vertical, x1, y1 + width + 0.4)
    place(cell, vertical, x2 - width, y1 + width + 0.4)
    inset = 0.21
    for x in (x1, x2 - width):
        rect(cell, "Metal1", x + inset, y1 + inset, x + width - inset, y2 - inset)


def label(cell, name, x, y, text, pin_box=None):
    """A port label on a metal, with its pin shape where a box is given."""
    layout = cell.layout()
    cell.shapes(layer(layout, name, TEXT)).insert(pya.Text(text, pya.Trans(um(x), um(y))))
    if pin_box is not None:
        rect(cell, name, *pin_box, datatype=PIN)


def squares(length, width):
    return length / width


def wire_ohm(metal, length, width):
    return SHEET[metal] * squares(length, width)


def cut_ohm(cut, count):
    return CUT_OHM[cut] / count


def write(layout, cell, path):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.clear_cells()
    options.add_cell(cell.cell_index())
    layout.write(path, options)


def distance(box_a, box_b):
    dx = max(0.0, box_b[0] - box_a[2], box_a[0] - box_b[2])
    dy = max(0.0, box_b[1] - box_a[3], box_a[1] - box_b[3])
    return math.hypot(dx, dy)


def mos(layout, kind, w, l, ng):
    """A MOS PCell with a gate bar on top and its source/drain strips joined in two groups.

    The even strips run down to a Metal1 bar, the odd strips end in Via1 pads under a
    Metal2 bar, so the two groups cross on different metals. Returns the cell and the
    Metal1 gate bar, the even group's Metal1 bar and the odd group's Metal2 bar.
    """
    name = f"{kind}_w{w:g}_l{l:g}_ng{ng}".replace(".", "p")
    existing = layout.cell(name)
    if existing is not None:
        return existing, MOS_GEOMETRY[name]
    device = pcell(layout, kind, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
    cell = layout.create_cell(name)
    place(cell, device)
    _, _, _, active_top = bbox_um(device, "Activ")
    active_bottom = bbox_um(device, "Activ")[1]
    gates = sorted(box for box in shapes_um(device, "GatPoly"))
    strips = sorted(box for box in shapes_um(device, "Metal1") if box[3] - box[1] > 0.2)

    # gate bar
    left, right = gates[0][0], gates[-1][2]
    bar_bottom = gates[0][3] - 0.01
    rect(cell, "GatPoly", left, bar_bottom, right, bar_bottom + 0.36)
    for gate in gates:
        centre = (gate[0] + gate[2]) / 2
        rect(cell, "Cont", centre - 0.08, bar_bottom + 0.1, centre + 0.08, bar_bottom + 0.26)
    gate_bar = (left - 0.05, bar_bottom + 0.05, right + 0.05, bar_bottom + 0.31)
    rect(cell, "Metal1", *gate_bar)

    # even strips to a Metal1 bar
    even, odd = strips[0::2], strips[1::2]
    low_bar = (even[0][0], active_bottom - 1.3, even[-1][2], active_bottom - 1.0)
    for strip in even:
        rect(cell, "Metal1", strip[0], low_bar[1], strip[2], strip[1] + 0.01)
    rect(cell, "Metal1", *low_bar)

    # odd strips to a Metal2 bar
    high_bar = None
    if odd:
        for strip in odd:
            centre = (strip[0] + strip[2]) / 2
            rect(cell, "Metal1", strip[0], active_bottom - 0.5, strip[2], strip[1] + 0.01)
            rect(cell, "Metal1", centre - 0.145, active_bottom - 0.55, centre + 0.145, active_bottom - 0.26)
            rect(cell, "Via1", centre - 0.095, active_bottom - 0.5, centre + 0.095, active_bottom - 0.31)
        high_bar = (odd[0][0] - 0.065, active_bottom - 0.55, odd[-1][2] + 0.065, active_bottom - 0.26)
        rect(cell, "Metal2", *high_bar)
    geometry = {"gate": gate_bar, "even": low_bar, "odd": high_bar, "box": bbox_um(cell)}
    MOS_GEOMETRY[name] = geometry
    return cell, geometry


MOS_GEOMETRY = {}


def via1_pad(cell, x1, y1, x2, y2):
    """Metal1 and Metal2 over the box, joined by as many Via1 as fit."""
    rect(cell, "Metal1", x1, y1, x2, y2)
    rect(cell, "Metal2", x1, y1, x2, y2)
    cut_array(cell, "Via1", x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)


def cmos_pair(cell, nmos, pmos, pmos_x, tie_bottom, tie_top):
    """Place an NMOS at the origin and a PMOS at pmos_x, with their ties and wells.

    A substrate tie stands left of the NMOS and an n-well tie right of the PMOS, both
    from tie_bottom to tie_top. One thick-oxide region covers both devices, because two
    would need 0.86 um between them (TGO.e). Returns the x of both ties' left edges.
    """
    layout = cell.layout()
    place(cell, nmos, 0, 0)
    place(cell, pmos, pmos_x, 0)
    n_active = bbox_um(nmos, "Activ")
    p_active = bbox_um(pmos, "Activ")
    n_oxide = bbox_um(nmos, "ThickGateOx")
    p_oxide = bbox_um(pmos, "ThickGateOx")
    rect(cell, "ThickGateOx", n_oxide[0], min(n_oxide[1], p_oxide[1]),
         pmos_x + p_oxide[2], max(n_oxide[3], p_oxide[3]))
    ptap_x = n_active[0] - 2.5
    ntap_x = pmos_x + p_active[2] + 1.1
    place(cell, tap_strip(layout, "ptap1", 1.0, tie_top - tie_bottom), ptap_x, tie_bottom)
    place(cell, tap_strip(layout, "ntap1", 1.0, tie_top - tie_bottom), ntap_x, tie_bottom)
    rect(cell, "NWell", pmos_x + p_active[0] - 0.62, tie_bottom - 0.24, ntap_x + 1.24, tie_top + 0.24)
    return ptap_x, ntap_x


def label_ports(cell, ports):
    for name, (metal, box) in ports.items():
        label(cell, metal, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2, name, box)


def mim_cap(cell, w, l, x=0.0, y=0.0):
    """A cmim at (x, y) with both plates brought down to Metal2 landings.

    The bottom plate (Metal5) leaves on the left, the top plate (TopMetal1) on the right
    through TopVia1 onto a Metal5 island. Returns the top and bottom landings.
    """
    layout = cell.layout()
    cap = pcell(layout, "cmim", w=f"{w:g}u", l=f"{l:g}u")
    place(cell, cap, x, y)
    plate = bbox_um(cap, "Metal5")
    top_plate = bbox_um(cap, "TopMetal1")

    # bottom plate to the left
    bottom = (x + plate[0] - 3.0, y, x + plate[0] - 1.0, y + 2.0)
    rect(cell, "Metal5", bottom[0], y, x + plate[0] + 0.1, y + 2.0)
    via_stack(cell, *bottom, "Metal2", "Metal5")

    # top plate to the right
    top = (x + plate[2] + 1.0, y, x + plate[2] + 3.0, y + 2.0)
    rect(cell, "TopMetal1", x + top_plate[2] - 0.1, y, top[2], y + 2.0)
    rect(cell, "TopMetal1", *top)
    cut_array(cell, "TopVia1", top[0] + 0.42, top[1] + 0.42, top[2] - 0.42, top[3] - 0.42)
    via_stack(cell, *top, "Metal2", "Metal5")
    return top, bottom
