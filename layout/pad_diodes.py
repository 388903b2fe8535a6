# Pad diodes

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import numpy  # noqa: E402
import pya  # noqa: E402

import kit  # noqa: E402

# Diode sizes, one (w, l) in um for each PCell, equal to the schematic
N_DIODES = [(19.0, 19.0)]
P_DIODES = [(0.78, 46.0)] * 7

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
TAP_WIDTH = 1.0
PTAP_GAP = 1.0
NWELL_RING_WIDTH = 2.0
NWELL_TIE_ENCLOSURE = 0.5
PTIE_GAP = 1.0
WELL_GAP = 1.5
STRAP_CLEARANCE = 1.0

# PAD Metal2 band across the diodes
# Metal2 covers only a 10 um band over the diodes, which carries 1 A at 0.1 A per um of
# width. A band over the whole height of the N+ diode's Metal1 added about 6 fF of PAD
# wiring in extraction.
PAD_BAND = 10.0
PAD_BAND_INSET = 0.5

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
    ptap_outer = PTAP_GAP + TAP_WIDTH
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


def band_inset(metal):
    """Inset of the PAD band and its cuts on a diode's Metal1, none on a stripe too narrow for it."""
    size, _, _, margin, _ = kit.CUT_RULES["Via1"]
    return PAD_BAND_INSET if metal[2] - metal[0] >= 2 * (PAD_BAND_INSET + margin) + size else 0.0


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


def ring_sides(layout, kind, outer, width):
    """Metal1 boxes of the four strips that kit.tap_ring draws inside outer."""
    x1, y1, x2, y2 = outer
    horizontal = kit.bbox_um(kit.tap_strip(layout, kind, x2 - x1, width), "Metal1")
    vertical = kit.bbox_um(kit.tap_strip(layout, kind, width, y2 - y1 - 2 * width - 2 * CORNER_GAP), "Metal1")
    return {
        "bottom": shift(horizontal, x1, y1),
        "top": shift(horizontal, x1, y2 - width),
        "left": shift(vertical, x1, y1 + width + CORNER_GAP),
        "right": shift(vertical, x2 - width, y1 + width + CORNER_GAP),
    }


def ring_rail(cell, kind, outer, width, crossed=None, band=None):
    """A tap ring with Metal2 over its sides, split where the PAD band crosses one side."""
    kit.tap_ring(cell, kind, *outer, width)
    sides = ring_sides(cell.layout(), kind, outer, width)
    x1, y1, x2, y2 = outer
    strips = {"bottom": (x1, y1, x2, y1 + width), "top": (x1, y2 - width, x2, y2),
              "left": (x1, y1, x1 + width, y2), "right": (x2 - width, y1, x2, y2)}
    size, _, _, margin, _ = kit.CUT_RULES["Via1"]
    for name, strip in strips.items():
        metal = sides[name]
        pieces = [(strip, metal)]
        if name == crossed:
            low, high = band[1] - STRAP_CLEARANCE, band[3] + STRAP_CLEARANCE
            pieces = [((strip[0], strip[1], strip[2], low), (metal[0], metal[1], metal[2], low)),
                      ((strip[0], high, strip[2], strip[3]), (metal[0], high, metal[2], metal[3]))]
        for metal2, metal1 in pieces:
            if metal2[3] > metal2[1]:
                kit.rect(cell, "Metal2", *metal2)

            # skip a piece too short for one cut, as where the band covers a whole side
            if min(metal1[2] - metal1[0], metal1[3] - metal1[1]) >= size + 2 * margin:
                kit.cut_array(cell, "Via1", metal1[0] + margin, metal1[1] + margin,
                              metal1[2] - margin, metal1[3] - margin)
    return strips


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


def draw(layout, variant="base"):
    if variant not in VARIANTS:
        raise ValueError(f"unknown variant {variant!r}, expected one of {', '.join(VARIANTS)}")
    spacing, minimum = VARIANTS[variant]
    check_spacing(spacing, minimum)
    cell = layout.create_cell("pad_diodes")

    # size both wells
    # The striped P+ diode is taller than the N+ diode's rings, so the n-well ring spans the
    # full block height. Its top and bottom strips then line up with the tie ring's for the
    # VDD joins, and only its left and right sides sit at the set spacing.
    n_width, n_height = row_size(N_DIODES)
    _, p_height = row_size(P_DIODES, STRIPE_GAP)
    tie_reach = PTIE_GAP + TAP_WIDTH + NWELL_TIE_ENCLOSURE
    guard_reach = spacing + NWELL_RING_WIDTH
    height = kit.snap(max(n_height + 2 * guard_reach, p_height + 2 * tie_reach))
    guard_width = kit.snap(n_width + 2 * guard_reach)
    tie_x = guard_width + WELL_GAP
    centre = kit.snap(height / 2)

    # place the diodes
    n_activ, n_metal = place_diodes(cell, "dantenna", N_DIODES, guard_reach, centre)
    p_activ, p_metal = place_diodes(cell, "dpantenna", P_DIODES, tie_x + tie_reach, centre, STRIPE_GAP)
    n_box = (min(b[0] for b in n_activ), min(b[1] for b in n_activ),
             max(b[2] for b in n_activ), max(b[3] for b in n_activ))
    p_box = (min(b[0] for b in p_activ), min(b[1] for b in p_activ),
             max(b[2] for b in p_activ), max(b[3] for b in p_activ))

    # connect the diodes to PAD on Metal2
    margin = kit.CUT_RULES["Via1"][3]
    metals = [grow(box, METAL1_GROWTH) for box in n_metal + p_metal]
    low, high = max(m[1] for m in metals), min(m[3] for m in metals)
    if PAD_BAND < high - low:
        low, high = kit.snap(centre - PAD_BAND / 2), kit.snap(centre + PAD_BAND / 2)
    band = (metals[0][0] + band_inset(metals[0]), low, metals[-1][2] - band_inset(metals[-1]), high)
    kit.rect(cell, "Metal2", *band)
    for metal in metals:
        inset = band_inset(metal)
        kit.rect(cell, "Metal1", *metal)
        kit.cut_array(cell, "Via1", metal[0] + inset + margin, low + margin,
                      metal[2] - inset - margin, high - margin)

    # draw the P+ ring at VSS around the N+ diode
    ptap_outer = grow(n_box, PTAP_GAP + TAP_WIDTH)
    vss = ring_rail(cell, "ptap1", ptap_outer, TAP_WIDTH, "right", band)["bottom"]

    # draw the n-well ring around it, placed from the diode's edge
    guard_outer = (n_box[0] - guard_reach, 0.0, n_box[2] + guard_reach, height)
    ring_box(cell, "NWell", guard_outer, NWELL_RING_WIDTH)
    guard_tap = grow(guard_outer, -NWELL_TIE_ENCLOSURE)
    guard_sides = ring_rail(cell, "ntap1", guard_tap, TAP_WIDTH, "right", band)

    # draw the P+ diode's n-well and tie ring
    tie_outer = (p_box[0] - tie_reach, 0.0, p_box[2] + tie_reach, height)
    kit.rect(cell, "NWell", *tie_outer)
    tie_tap = grow(tie_outer, -NWELL_TIE_ENCLOSURE)
    tie_sides = ring_rail(cell, "ntap1", tie_tap, TAP_WIDTH, "left", band)

    # join the two n-well rings at VDD across the gap
    for side in ("bottom", "top"):
        left, right = guard_sides[side], tie_sides[side]
        kit.rect(cell, "Metal2", left[2], left[1], right[0], left[3])
    first, last = guard_sides["bottom"], tie_sides["bottom"]
    vdd = (first[0], first[1], last[2], first[3])

    # label the port landings
    ports = {"PAD": ("Metal2", band), "VDD": ("Metal2", vdd), "VSS": ("Metal2", vss)}
    for name, (metal, box) in ports.items():
        kit.label(cell, metal, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2, name, box)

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
