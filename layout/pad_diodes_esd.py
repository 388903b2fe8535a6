# ESD pad diodes of the esd variant

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pya  # noqa: E402

import kit  # noqa: E402
import rings  # noqa: E402

# PCells from PAD to VDD and from VSS to PAD, as in cells/pad_diodes_esd.spice
VDD_DIODE = "diodevdd_4kv"
VSS_DIODE = "diodevss_4kv"

# Left to right, (model, mirrored). A mirrored PCell has its PAD comb on the right, so each
# pair shares one PAD column and the right combs of like neighbours abut.
ORDER = [(VSS_DIODE, True), (VSS_DIODE, False), (VSS_DIODE, True),
         (VDD_DIODE, False), (VDD_DIODE, True), (VDD_DIODE, False)]

# Placement in the block (um). The PCells' lower edge sits above the pad strip (0 to 5 um) so
# that the VSS bar under them stays off the strip and PAD keeps its capacitance.
PCELL_Y = 5.3
LEFT = 1.2
# The gap under a PAD column is wider than the two PAD pins need, so that the Metal2 between
# the column's top and the upper fingers carries both PCells' share within the metal rule.
PAD_GAP = 5.0
STRIP_TOP = 5.0

# PAD bar along the lower edge, as high as the kit's pin (um)
BAR_TOP = 3.0

# PAD column on Metal3 to Metal5, from the block's lower edge up the PAD pins to just above the
# middle fingers (um above PCELL_Y). The pins' Metal2 above it feeds the upper fingers.
COLUMN_METALS = ("Metal3", "Metal4", "Metal5")
COLUMN_TOP = 21.0

# VDD stack over the diodevdd PCells, from Metal5 to TopMetal2 (um above PCELL_Y)
STACK_BOTTOM = 26.0
STACK_TOP = 33.5

# VSS stack over the diodevss PCells, inside the kit's iovss rail (cell y, um)
VSS_STACK = (10.0, 32.5)
# TopMetal1 starts where the rail's own does beside the pad strip, so that the two leave no
# notch at the cell's edge, and TopMetal2 keeps within the kit's rail.
VSS_STACK_LAYERS = {"TopMetal1": (11.0, 32.5), "TopMetal2": (10.0, 31.0)}
# diodevss copies on Metal3 end 1 um below the clamp return rail (cell y, um)
VSS_COPY_TOP = 33.5

# Ring bars on Metal2: VSS under the PCells, VDD over them (um above PCELL_Y)
# The outer rings carry only the kit's substrate diode, which conducts with the rails reversed
# and in no pad stress mode.
VSS_BAR = (0.2, 3.3)
VDD_BAR = (35.75, 38.85)
RING_VIA = 0.25
# Under each PAD column the VSS bar narrows to a neck along its upper edge, clear of the strip
NECK = 1.0
NECK_MARGIN = 1.0

# Spaces to other nets: Metal3 to Metal5 the project's wide-line space with margin, TopMetal1
# the rails' clearance
SPACE = {"Metal3": 1.0, "Metal4": 1.0, "Metal5": 1.0, "TopMetal1": 2.0, "TopMetal2": 5.0}

# Other nets keep wider spaces to the PAD columns, for PAD's capacitance (um)
COLUMN_SPACE = {"Metal3": 2.0, "Metal4": 2.5, "Metal5": 2.5, "TopMetal1": 3.0, "TopMetal2": 5.0}

# smallest margin of a cut array inside its box, as in the whole cell
CUT_MARGIN = 0.15

# Fillers join a ring bar to a comb under its spine (x in the PCell), which leaves the gaps
# beside the fingers open.
FILLER_X = (12.3, 15.0)


def cuts(cell, cut, box):
    _, _, _, below, above = kit.CUT_RULES[cut]
    margin = max(below, above, CUT_MARGIN)
    if box[2] - box[0] < kit.CUT_RULES[cut][0] + 2 * margin or box[3] - box[1] < kit.CUT_RULES[cut][0] + 2 * margin:
        return 0
    return kit.cut_array(cell, cut, box[0] + margin, box[1] + margin, box[2] - margin, box[3] - margin)


def boxes_um(region):
    return [(b.left * kit.DBU, b.bottom * kit.DBU, b.right * kit.DBU, b.top * kit.DBU)
            for b in (polygon.bbox() for polygon in region.each())]


def comb_parts(comb):
    """The spine and the fingers of a Metal2 comb, as boxes in um."""
    half = kit.um(2.0)
    spine = comb.sized(0, -half, 2).sized(0, half, 2) & comb
    fingers = (comb - spine).merged()
    return boxes_um(spine.merged()), sorted(boxes_um(fingers), key=lambda box: box[1])


def pcell_geometry(layout, model):
    """Read the kit PCell's outline, combs, Via1 rows and ring from its own shapes."""
    cell = layout.create_cell("esd", kit.LIBRARY, {"model": model})
    if cell is None:
        raise RuntimeError(f"PCell esd {model}: the library returned nothing")
    outline = cell.bbox_per_layer(kit.layer(layout, "Recog", 30))
    via1 = rings.region(cell, "Via1")
    metal2 = rings.region(cell, "Metal2")
    if outline.empty() or via1.count() != 360 or metal2.count() != 2:
        raise RuntimeError(f"PCell esd {model}: expected a Recog.esd outline, 360 Via1 and two Metal2 combs")
    box = (outline.left * kit.DBU, outline.bottom * kit.DBU, outline.right * kit.DBU, outline.top * kit.DBU)

    # PAD comb reaches left of the outline, the other comb right of it
    combs = sorted(metal2.each(), key=lambda polygon: polygon.bbox().left)
    geometry = {"cell": cell, "box": box}
    for name, polygon in (("pad", combs[0]), ("right", combs[1])):
        comb = pya.Region(polygon)
        spine, fingers = comb_parts(comb)
        if len(spine) != 1:
            raise RuntimeError(f"PCell esd {model}: the {name} comb has {len(spine)} spines")
        rows = boxes_um((via1 & comb).sized(kit.um(0.3)).merged())
        by_row = {}
        for row in rows:
            by_row.setdefault(round(row[1], 1), []).append(row)
        via_rows = [(min(r[0] for r in group), min(r[1] for r in group), max(r[2] for r in group), max(r[3] for r in group))
                    for group in by_row.values()]
        geometry[name] = {"spine": spine[0], "fingers": fingers, "via_rows": sorted(via_rows, key=lambda row: row[1]),
                          "via_count": (via1 & comb).count()}
    if (geometry["pad"]["via_count"], len(geometry["pad"]["fingers"])) != (144, 3) or \
            (geometry["right"]["via_count"], len(geometry["right"]["fingers"])) != (216, 4):
        raise RuntimeError(f"PCell esd {model}: combs differ from the kit's 4 kV layout this block is drawn for")

    # outer ring strips on Metal1, below and above the combs
    ring = [polygon for polygon in rings.region(cell, "Metal1").each() if polygon.holes() == 1
            and polygon.bbox() == outline]
    if len(ring) != 1:
        raise RuntimeError(f"PCell esd {model}: no outer Metal1 ring")
    hole = pya.Polygon(list(ring[0].each_point_hole(0))).bbox()
    geometry["ring_bottom"] = (box[0], box[1], box[2], hole.bottom * kit.DBU)
    geometry["ring_top"] = (box[0], hole.top * kit.DBU, box[2], box[3])
    return geometry


class Placed:
    """One PCell in the block: its transform and its parts in block coordinates."""

    def __init__(self, geometry, model, mirrored, x):
        self.model = model
        self.mirrored = mirrored
        width = geometry["box"][2] - geometry["box"][0]
        self.trans = pya.DTrans(pya.DTrans.M90, pya.DVector(x + width, PCELL_Y)) if mirrored else \
            pya.DTrans(pya.DVector(x, PCELL_Y))
        self.geometry = geometry
        self.box = self.map(geometry["box"])
        self.pad = {key: self.map_all(value) for key, value in geometry["pad"].items() if key != "via_count"}
        self.right = {key: self.map_all(value) for key, value in geometry["right"].items() if key != "via_count"}
        self.ring_bottom = self.map(geometry["ring_bottom"])
        self.ring_top = self.map(geometry["ring_top"])

    def map(self, box):
        a = self.trans * pya.DPoint(box[0], box[1])
        b = self.trans * pya.DPoint(box[2], box[3])
        return (min(a.x, b.x), min(a.y, b.y), max(a.x, b.x), max(a.y, b.y))

    def map_all(self, value):
        return [self.map(box) for box in value] if isinstance(value, list) else self.map(value)

    def local_x(self, x):
        """A block x of a distance x from the PCell's PAD side edge of its outline."""
        return self.box[2] - x if self.mirrored else self.box[0] + x


def span(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def build(layout):
    """Draw the block; return its cell, its port landings and the plan of its stress paths."""
    cell = layout.create_cell("pad_diodes_esd")
    geometries = {model: pcell_geometry(layout, model) for model in (VDD_DIODE, VSS_DIODE)}

    # place the PCells, a PAD gap after each mirrored one
    placed = []
    x = LEFT
    for model, mirrored in ORDER:
        one = Placed(geometries[model], model, mirrored, x)
        cell.insert(pya.DCellInstArray(geometries[model]["cell"].cell_index(), one.trans))
        placed.append(one)
        x = one.box[2] + (PAD_GAP if mirrored else 0.0)

    # PAD columns between each pair, Metal2 over both pins, Metal3 to Metal5 down to the strip
    columns = []
    for index in range(0, len(placed), 2):
        pair = placed[index:index + 2]
        spines = [one.pad["spine"] for one in pair]
        plate = (spines[0][0], max(s[1] for s in spines), spines[1][2], min(s[3] for s in spines))
        kit.rect(cell, "Metal2", *plate)
        column = (plate[0], 0.0, plate[2], PCELL_Y + COLUMN_TOP)
        for metal in COLUMN_METALS:
            kit.rect(cell, metal, *column)
        landing = (plate[0], plate[1], plate[2], column[3])
        pins = [(spine[0], plate[1], spine[2], column[3]) for spine in spines]
        counts = {"Via2": sum(cuts(cell, "Via2", pin) for pin in pins)}
        above = (column[0], STRIP_TOP, column[2], column[3])
        counts["Via3"] = cuts(cell, "Via3", above)
        counts["Via4"] = cuts(cell, "Via4", above)
        columns.append({"pcells": [index, index + 1], "plate": plate, "column": column,
                        "landing": landing, "pins": pins, "above": above, "counts": counts})

    # PAD bar joining the columns along the lower edge, under the whole cell's strip
    bar = (columns[0]["column"][0], 0.0, columns[-1]["column"][2], BAR_TOP)
    for metal in COLUMN_METALS:
        kit.rect(cell, metal, *bar)

    # VSS bar under the PCells: Via1 onto the diodevdd rings, fillers up to the diodevss combs
    vss_combs = [one for one in placed if one.model == VSS_DIODE]
    vdd_combs = [one for one in placed if one.model == VDD_DIODE]
    vss_bar = (vss_combs[0].right["spine"][0], PCELL_Y + VSS_BAR[0], placed[-1].box[2] - RING_VIA, PCELL_Y + VSS_BAR[1])
    necks = [(column["column"][0] - NECK_MARGIN, column["column"][2] + NECK_MARGIN) for column in columns]
    for left, right in spans(vss_bar[0], vss_bar[2], necks):
        kit.rect(cell, "Metal2", left, vss_bar[1], right, vss_bar[3])
    for left, right in necks:
        kit.rect(cell, "Metal2", left, vss_bar[3] - NECK, right, vss_bar[3])
    for one in vdd_combs:
        ring = one.ring_bottom
        for left, right in spans(ring[0] + RING_VIA, ring[2] - RING_VIA, necks):
            kit.cut_array(cell, "Via1", left, max(ring[1], vss_bar[1]) + 0.05, right, min(ring[3], vss_bar[3]) - 0.05)
    for one in vss_combs:
        finger = one.right["fingers"][0]
        left, right = sorted((one.local_x(FILLER_X[0]), one.local_x(FILLER_X[1])))
        kit.rect(cell, "Metal2", left, vss_bar[3] - 0.1, right, finger[1] + 0.1)

    # VDD bar over the PCells: Via1 onto the diodevss rings, fillers down to the diodevdd combs
    vdd_bar = (vss_combs[0].box[0] + RING_VIA, PCELL_Y + VDD_BAR[0], placed[-1].right["spine"][2], PCELL_Y + VDD_BAR[1])
    kit.rect(cell, "Metal2", *vdd_bar)
    for one in vss_combs:
        ring = one.ring_top
        kit.cut_array(cell, "Via1", ring[0] + RING_VIA, max(ring[1], vdd_bar[1]) + 0.05, ring[2] - RING_VIA,
                      min(ring[3], vdd_bar[3]) - 0.05)
    for one in vdd_combs:
        finger = one.right["fingers"][-1]
        left, right = sorted((one.local_x(FILLER_X[0]), one.local_x(FILLER_X[1])))
        kit.rect(cell, "Metal2", left, finger[3] - 0.1, right, vdd_bar[1] + 0.1)

    # groups of PCells whose right combs abut
    groups = [[0]]
    for index in range(1, len(placed)):
        if placed[index - 1].mirrored:
            groups.append([index])
        else:
            groups[-1].append(index)

    # each group's right combs copied onto Metal3, Via2 over their spines and fingers
    # The diodevss copies stop short of the iovss rail's upper edge, so that they keep clear
    # of the clamp return rail above it. Their top fingers feed the spine on Metal2.
    combs = []
    for group in groups:
        members = [placed[i] for i in group]
        copy_top = VSS_COPY_TOP if members[0].model == VSS_DIODE else members[0].box[3]
        parts = [span([one.right["spine"] for one in members])]
        parts += [finger for one in members for finger in one.right["fingers"]]
        comb = {"pcells": group, "parts": [], "Via2": 0, "Via3": 0}
        for part in parts:
            part = clear_of_columns((part[0], part[1], part[2], min(part[3], copy_top)), columns, "Metal3")
            if part[3] - part[1] < 1.0:
                continue
            kit.rect(cell, "Metal3", *part)
            comb["Via2"] += cuts(cell, "Via2", part)
            comb["parts"].append(part)
        combs.append(comb)

    # diodevdd: a Metal4 plate over each group of right combs up to the stack
    stack_bottom, stack_top = PCELL_Y + STACK_BOTTOM, PCELL_Y + STACK_TOP
    d_columns = [column for column in columns if any(placed[i].model == VDD_DIODE for i in column["pcells"])]
    mixed, inner = d_columns[0], d_columns[1]
    space = COLUMN_SPACE["Metal4"]
    plates = [(mixed["column"][2] + space, PCELL_Y + 3.5, inner["column"][0] - space, stack_top),
              (inner["column"][2] + space, PCELL_Y + 3.5, placed[-1].right["spine"][2], stack_top)]
    bridge = (inner["column"][0] - space, stack_bottom, inner["column"][2] + space, stack_top)
    for box in plates + [bridge]:
        kit.rect(cell, "Metal4", *box)
    for comb in combs:
        if placed[comb["pcells"][0]].model == VDD_DIODE:
            comb["Via3"] = sum(cuts(cell, "Via3", overlap(part, plate)) for part in comb["parts"] for plate in plates
                               if overlap(part, plate))

    # diodevdd: Metal5 to TopMetal2 across the tops of the plates
    stack = (plates[0][0] + SPACE["TopMetal1"] - SPACE["Metal4"], stack_bottom, plates[1][2], stack_top)
    for metal in ("Metal5", "TopMetal1", "TopMetal2"):
        kit.rect(cell, metal, *stack)
    stack_counts = {}
    for cut, box in (("Via4", overlap(plates[0], stack)), ("Via4", bridge_cut_box(bridge, stack_bottom)),
                     ("Via4", overlap(plates[1], stack)), ("TopVia1", stack), ("TopVia2", stack)):
        stack_counts.setdefault(cut, []).append((box, cuts(cell, cut, box)))

    # diodevss: Metal4 to TopMetal2 over each group of right combs, inside the iovss rail
    vss_stacks = []
    for comb in [comb for comb in combs if placed[comb["pcells"][0]].model == VSS_DIODE]:
        group = comb["pcells"]
        members = [placed[i] for i in group]
        left_column = [c for c in columns if centre(c["column"]) < centre(members[0].box)]
        right_column = [c for c in columns if centre(c["column"]) > centre(members[-1].box)]
        low = left_column[-1]["column"][2] if left_column else members[0].right["spine"][0]
        high = right_column[0]["column"][0] if right_column else members[-1].right["spine"][2]
        boxes = {}
        for metal in ("Metal4", "Metal5", "TopMetal1", "TopMetal2"):
            margin = COLUMN_SPACE["TopMetal1"] if metal in ("TopMetal1", "TopMetal2") else COLUMN_SPACE[metal]
            y1, y2 = VSS_STACK_LAYERS.get(metal, VSS_STACK)
            boxes[metal] = (low + (margin if left_column else 0.0), y1, high - (margin if right_column else 0.0), y2)
            kit.rect(cell, metal, *boxes[metal])
        counts = {"Via3": [], "Via4": [], "TopVia1": [], "TopVia2": []}
        for part in comb["parts"]:
            clipped = overlap(part, boxes["Metal4"])
            if clipped:
                number = cuts(cell, "Via3", clipped)
                comb["Via3"] += number
                counts["Via3"].append((clipped, number))
        for cut, lower, upper_metal in (("Via4", "Metal4", "Metal5"), ("TopVia1", "Metal5", "TopMetal1"),
                                        ("TopVia2", "TopMetal1", "TopMetal2")):
            box = overlap(boxes[lower], boxes[upper_metal])
            counts[cut].append((box, cuts(cell, cut, box)))
        vss_stacks.append({"pcells": group, "boxes": boxes, "counts": counts})

    # label the ports
    vss_port = max(spans(vss_bar[0], vss_bar[2], necks), key=lambda span: span[1] - span[0])
    ports = {"PAD": ("Metal3", bar), "VDD": ("Metal2", vdd_bar),
             "VSS": ("Metal2", (vss_port[0], vss_bar[1], vss_port[1], vss_bar[3]))}
    kit.label_ports(cell, ports)
    rings.check_latchup(cell)

    plan = {"pcells": placed, "columns": columns, "combs": combs, "plates": plates, "bridge": bridge,
            "stack": stack, "stack_counts": stack_counts, "vss_stacks": vss_stacks, "vss_bar": vss_bar,
            "vdd_bar": vdd_bar, "bar": bar}
    return cell, ports, plan


def overlap(a, b):
    """The common part of two boxes, or None."""
    box = (max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3]))
    return box if box[2] > box[0] and box[3] > box[1] else None


def spans(left, right, gaps):
    """The parts of an x range outside a list of gaps, each part at least 0.5 um long."""
    parts = []
    for low, high in sorted(gaps):
        if low > left:
            parts.append((left, min(low, right)))
        left = max(left, high)
    parts.append((left, right))
    return [part for part in parts if part[1] - part[0] >= 0.5]


def column_reach(column):
    """A PAD column with the pins' Metal2 plate above it, as one box."""
    return (column["column"][0], column["column"][1], column["column"][2], max(column["column"][3], column["plate"][3]))


def clear_of_columns(box, columns, metal):
    """A box cut back along x to keep COLUMN_SPACE from every PAD column and its plate beside it."""
    left, right = box[0], box[2]
    for column in columns:
        low, high = column["column"][0] - COLUMN_SPACE[metal], column["column"][2] + COLUMN_SPACE[metal]
        if box[1] >= column_reach(column)[3] + COLUMN_SPACE[metal] or right <= low or left >= high:
            continue
        if (left + right) / 2 < (column["column"][0] + column["column"][2]) / 2:
            right = min(right, low)
        else:
            left = max(left, high)
    return (left, box[1], right, box[3])


def centre(box):
    return (box[0] + box[2]) / 2


def bridge_cut_box(bridge, stack_bottom):
    return (bridge[0] + SPACE["Metal4"], stack_bottom, bridge[2] - SPACE["Metal4"], bridge[3])


def draw(layout):
    cell, ports, _ = build(layout)
    return cell, ports


def plan():
    """The block's stress path geometry in block coordinates, from a fresh drawing."""
    return build(kit.new_layout())[2]


def main():
    layout = kit.new_layout()
    cell, ports, layout_plan = build(layout)
    x1, y1, x2, y2 = kit.bbox_um(cell)
    print(f"pad_diodes_esd, {x2 - x1:.2f} x {y2 - y1:.2f} um from ({x1:.2f}, {y1:.2f})")
    for one in layout_plan["pcells"]:
        print(f"{one.model}{' mirrored' if one.mirrored else ''} at " + ", ".join(f"{v:.3f}" for v in one.box))
    print(f"N+ to n-well spacing {rings.n_plus_well_spacing(cell):.3f} um, farthest N+ point from a "
          f"substrate tie {rings.farthest_n_plus_um(cell):.2f} um")
    for name, (metal, box) in ports.items():
        print(f"{name} on {metal} at " + ", ".join(f"{value:.3f}" for value in box))
    if len(sys.argv) > 1:
        kit.write(layout, cell, sys.argv[1])
        print(f"wrote {sys.argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
