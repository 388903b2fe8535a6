# Pad diodes

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import numpy  # noqa: E402
import pya  # noqa: E402

import kit  # noqa: E402

# Diode sizes, one (w, l) in um for each PCell, equal to the schematic
N_DIODES = [(30.0, 8.0)]
P_DIODES = [(0.78, 32.0)] * 10

# The P+ stripes sit at the kit's 0.21 um Activ spacing, which also gives the least PAD
# capacitance. Gaps of 0.5 um added about 4 fF of PAD wiring in extraction.
STRIPE_GAP = 0.21

# N+ diode Activ edge to the inner edge of the n-well ring
NDIODE_RING_SPACING = 6.0
# The lateral npn from the N+ diode through the p-well to the n-well ring carries ND-mode
# current that extraction cannot show, and the kit has no rule for it. The P+ VSS ring sits
# inside this gap and collects the base current, so the cell keeps at least 5 um.
NDIODE_RING_MIN = 5.0

# Wide variant
# Twice the base spacing, and the variant refuses less. The npn's gain falls at least as the
# inverse of its base width, and about as its inverse square while transport across the
# p-well limits it, so doubling the gap cuts the gain two to four times for 12 um more block width.
WIDE_RING_SPACING = 12.0
WIDE_RING_MIN = 12.0

# spacing and its floor for each variant
VARIANTS = {
    "base": (NDIODE_RING_SPACING, NDIODE_RING_MIN),
    "wide": (WIDE_RING_SPACING, WIDE_RING_MIN),
}

# Guard rings
# The diodes' own rings are 2.5 um wide, so that four rows of Via1 along three sides of each
# carry the 2 A stress current within the cut rule.
TAP_WIDTH = 1.0
TIE_RING = 2.5
PTAP_RING = 2.5
PTAP_GAP = 1.0
NWELL_RING_WIDTH = 2.0
NWELL_TIE_ENCLOSURE = 0.5
PTIE_GAP = 1.0
WELL_GAP = 1.5
STRAP_CLEARANCE = 1.0

# Kit rules the ring placement depends on
METAL1_GROWTH = 0.05
NWELL_TO_PTAP = 0.24
NBULAY_REACH = 0.24
NBULAY_TO_PTAP = 0.5
LATCHUP_REACH = 20.0

# Tap strips stop this far short of the ring corners in kit.tap_ring
CORNER_GAP = 0.4


def spacing_floor():
    """Smallest N+ diode to n-well ring spacing that the cell and the kit allow."""
    ptap_outer = PTAP_GAP + PTAP_RING
    kit_floor = max(ptap_outer + NWELL_TO_PTAP,
                    ptap_outer + NBULAY_TO_PTAP + NBULAY_REACH - NWELL_TIE_ENCLOSURE)
    return max(NDIODE_RING_MIN, kit_floor)


def check_spacing(spacing, minimum=NDIODE_RING_MIN):
    if spacing < minimum:
        raise ValueError(f"N+ diode to n-well ring spacing {spacing} um is below the variant's minimum "
                         f"of {minimum} um")
    floor = spacing_floor()
    if spacing < floor:
        raise ValueError(f"N+ diode to n-well ring spacing {spacing} um leaves no room for the P+ ring "
                         f"and the kit's well rules, which need {floor} um")


def grow(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def shift(box, x, y):
    return (box[0] + x, box[1] + y, box[2] + x, box[3] + y)


def row_size(diodes, gap=0.0):
    width = sum(w for w, _ in diodes) + gap * (len(diodes) - 1)
    height = max(l for _, l in diodes)
    return width, height


def place_diodes(cell, kind, diodes, x, y_centre, gap=0.0):
    """Place one kind of diode in a row from x, centred on y_centre; return Activ and Metal1 boxes."""
    layout = cell.layout()
    activ, metal = [], []
    for w, l in diodes:
        diode = kit.pcell(layout, kind, w=f"{w:g}u", l=f"{l:g}u")
        y = kit.snap(y_centre - l / 2)
        kit.place(cell, diode, x, y)
        activ.append(shift(kit.bbox_um(diode, "Activ"), x, y))
        metal.append(shift(kit.bbox_um(diode, "Metal1"), x, y))
        x += w + gap
    return activ, metal


def ring_box(cell, name, outer, width):
    x1, y1, x2, y2 = outer
    kit.rect(cell, name, x1, y1, x2, y1 + width)
    kit.rect(cell, name, x1, y2 - width, x2, y2)
    kit.rect(cell, name, x1, y1 + width, x1 + width, y2 - width)
    kit.rect(cell, name, x2 - width, y1 + width, x2, y2 - width)


def region(cell, name, datatype=None):
    index = kit.layer(cell.layout(), name, datatype)
    return pya.Region(cell.begin_shapes_rec(index)).merged()


def n_plus_outside_wells(cell):
    activ = region(cell, "Activ")
    return activ - region(cell, "pSD") - region(cell, "NWell")


def farthest_n_plus_um(cell, grid=0.25):
    """Largest distance from any point of an N+ area outside the wells to the nearest substrate tie."""
    ties = (region(cell, "Activ") & region(cell, "pSD")) - region(cell, "NWell")
    tie_boxes = numpy.array([[b.left, b.bottom, b.right, b.top] for b in
                             (polygon.bbox() for polygon in ties.each())]) * kit.DBU
    farthest = 0.0
    for polygon in n_plus_outside_wells(cell).each():
        box = polygon.bbox()
        xs = numpy.linspace(box.left, box.right, int((box.right - box.left) * kit.DBU / grid) + 2)
        ys = numpy.linspace(box.bottom, box.top, int((box.top - box.bottom) * kit.DBU / grid) + 2)
        points = numpy.array([(x, y) for x in xs for y in ys
                              if polygon.inside(pya.Point(int(x), int(y)))]) * kit.DBU
        if not len(points):
            continue
        if not len(tie_boxes):
            return math.inf
        dx = numpy.maximum(0.0, numpy.maximum(tie_boxes[None, :, 0] - points[:, None, 0],
                                              points[:, None, 0] - tie_boxes[None, :, 2]))
        dy = numpy.maximum(0.0, numpy.maximum(tie_boxes[None, :, 1] - points[:, None, 1],
                                              points[:, None, 1] - tie_boxes[None, :, 3]))
        farthest = max(farthest, float(numpy.hypot(dx, dy).min(axis=1).max()))

    # Points between samples lie at most half a grid diagonal farther.
    return farthest + grid / math.sqrt(2)


def check_latchup(cell):
    """Refuse an N+ area outside an n-well with any point beyond reach of a substrate tie."""
    farthest = farthest_n_plus_um(cell)
    if farthest > LATCHUP_REACH:
        raise ValueError(f"an N+ area reaches {farthest:.2f} um from the nearest substrate tie, "
                         f"beyond the {LATCHUP_REACH} um allowed")


def ring_metal(cell, outer, width, sides):
    """Metal2 over the named sides of a tap ring, joined to its Metal1 by Via1 along their length."""
    x1, y1, x2, y2 = outer
    strips = {"bottom": (x1, y1, x2, y1 + width), "top": (x1, y2 - width, x2, y2),
              "left": (x1, y1, x1 + width, y2), "right": (x2 - width, y1, x2, y2)}
    size, _, _, margin, _ = kit.CUT_RULES["Via1"]
    inset = 0.21 + margin
    drawn = {}
    for name in sides:
        strip = strips[name]
        kit.rect(cell, "Metal1", *grow(strip, -0.21))
        kit.rect(cell, "Metal2", *strip)
        cuts = strip
        if name in ("left", "right"):
            # leave the corners to the top and bottom sides' cuts
            cuts = (strip[0], y1 + width, strip[2], y2 - width)
        kit.cut_array(cell, "Via1", cuts[0] + inset, cuts[1] + inset, cuts[2] - inset, cuts[3] - inset)
        drawn[name] = strip
    return drawn


def place_stripes(cell, x, y):
    """Place the P+ stripes lying along x, stacked upwards from (x, y); return their Activ box."""
    layout = cell.layout()
    boxes = []
    for w, l in P_DIODES:
        stripe = kit.pcell(layout, "dpantenna", w=f"{w:g}u", l=f"{l:g}u")
        kit.place(cell, stripe, x + l, y, rotation=1)
        boxes.append((x, y, x + l, y + w))
        y += w + STRIPE_GAP
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def pad_plate(cell, active, bottom, via_rows):
    """The PAD Metal2 plate from the block's lower edge over a diode, with Via1 onto each row's Metal1."""
    plate = (active[0], bottom, active[2], active[3])
    kit.rect(cell, "Metal2", *plate)
    margin = kit.CUT_RULES["Via1"][3]
    for row in via_rows:
        kit.rect(cell, "Metal1", *row)
        kit.cut_array(cell, "Via1", row[0] + margin, row[1] + margin, row[2] - margin, row[3] - margin)
    return plate


def draw(layout, variant="base"):
    if variant not in VARIANTS:
        raise ValueError(f"unknown variant {variant!r}, expected one of {', '.join(VARIANTS)}")
    spacing, minimum = VARIANTS[variant]
    check_spacing(spacing, minimum)
    cell = layout.create_cell("pad_diodes")

    # size both parts, lower edges on y = 0 where the pad plates enter
    n_width, n_height = row_size(N_DIODES)
    stripes_height = sum(w for w, _ in P_DIODES) + STRIPE_GAP * (len(P_DIODES) - 1)
    stripes_width = max(l for _, l in P_DIODES)
    tie_reach = PTIE_GAP + TIE_RING + NWELL_TIE_ENCLOSURE
    guard_reach = spacing + NWELL_RING_WIDTH
    p_well = (0.0, 0.0, kit.snap(stripes_width + 2 * tie_reach), kit.snap(stripes_height + 2 * tie_reach))
    n_left = p_well[2] + WELL_GAP
    guard_outer = (n_left, 0.0, kit.snap(n_left + n_width + 2 * guard_reach),
                   kit.snap(n_height + 2 * guard_reach))

    # P+ stripes in their n-well, tie ring at VDD
    p_box = place_stripes(cell, tie_reach, tie_reach)
    kit.rect(cell, "NWell", *p_well)
    tie_outer = grow(p_well, -NWELL_TIE_ENCLOSURE)
    kit.tap_ring(cell, "ntap1", *tie_outer, TIE_RING)
    p_vdd = ring_metal(cell, tie_outer, TIE_RING, ("left", "right", "top"))

    # N+ diode, its P+ ring at VSS and the n-well ring at VDD, placed from the diode's edge
    n_activ, n_metal = place_diodes(cell, "dantenna", N_DIODES, guard_outer[0] + guard_reach,
                                    guard_reach + n_height / 2)
    n_box = n_activ[0]
    ptap_outer = grow(n_box, PTAP_GAP + PTAP_RING)
    kit.tap_ring(cell, "ptap1", *ptap_outer, PTAP_RING)
    n_vss = ring_metal(cell, ptap_outer, PTAP_RING, ("left", "right", "top"))
    ring_box(cell, "NWell", guard_outer, NWELL_RING_WIDTH)
    guard_tap = grow(guard_outer, -NWELL_TIE_ENCLOSURE)
    kit.tap_ring(cell, "ntap1", *guard_tap, TAP_WIDTH)
    guard = ring_metal(cell, guard_tap, TAP_WIDTH, ("left", "right", "top"))

    # join the guard ring to the tie ring at VDD on Metal2
    link_top = min(p_vdd["top"][3], guard["left"][3])
    kit.rect(cell, "Metal2", p_vdd["right"][2], link_top - TIE_RING, guard["left"][0], link_top)

    # pad plates from the lower edge over both diodes
    stripe_rows = []
    y = p_box[1]
    for w, _ in P_DIODES:
        stripe_rows.append(grow((p_box[0] + 0.14, y + 0.14, p_box[2] - 0.14, y + w - 0.14), METAL1_GROWTH))
        y += w + STRIPE_GAP
    p_plate = pad_plate(cell, p_box, 0.0, stripe_rows)
    n_plate = pad_plate(cell, n_box, 0.0, [grow(n_metal[0], METAL1_GROWTH)])

    # label the port landings
    ports = {
        "PAD": ("Metal2", p_plate),
        "PAD_N": ("Metal2", n_plate),
        "VDD": ("Metal2", p_vdd["top"]),
        "VDD_LEFT": ("Metal2", p_vdd["left"]),
        "VDD_RIGHT": ("Metal2", p_vdd["right"]),
        "VSS": ("Metal2", n_vss["top"]),
        "VSS_LEFT": ("Metal2", n_vss["left"]),
        "VSS_RIGHT": ("Metal2", n_vss["right"]),
        "GUARD": ("Metal2", guard["top"]),
    }
    for name in ("PAD", "VDD", "VSS"):
        metal, box = ports[name]
        kit.label(cell, metal, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2, name, box)

    # the two plates join on the whole cell's pad strip, so both carry the PAD label
    kit.label(cell, "Metal2", (n_plate[0] + n_plate[2]) / 2, (n_plate[1] + n_plate[3]) / 2, "PAD", n_plate)

    check_latchup(cell)
    return cell, ports


def main():
    variant = sys.argv[1] if len(sys.argv) > 1 else "base"
    layout = kit.new_layout()
    cell, ports = draw(layout, variant)
    width, height = kit.bbox_um(cell)[2:]
    print(f"pad_diodes, {variant} variant, {width:.2f} x {height:.2f} um")
    print(f"ring spacing set {VARIANTS[variant][0]} um, minimum {VARIANTS[variant][1]} um")
    print(f"farthest N+ point from a substrate tie {farthest_n_plus_um(cell):.2f} um")
    for name, (metal, box) in ports.items():
        print(f"{name} on {metal} at " + ", ".join(f"{value:.3f}" for value in box))
    return 0


if __name__ == "__main__":
    sys.exit(main())
