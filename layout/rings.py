# Guard ring helpers and pad ring variants

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import numpy  # noqa: E402
import pya  # noqa: E402

import kit  # noqa: E402

# N+ area on PAD to the inner edge of its n-well ring
NDIODE_RING_SPACING = 6.0
# The lateral npn from an N+ area on PAD through the p-well to the n-well ring carries ND-mode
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
# The esd variant's pad diodes are the kit's ESD PCells with rings of their own, so its
# spacing applies to the transmission gate alone, at base's value.
VARIANTS = {
    "base": (NDIODE_RING_SPACING, NDIODE_RING_MIN),
    "wide": (WIDE_RING_SPACING, WIDE_RING_MIN),
    "esd": (NDIODE_RING_SPACING, NDIODE_RING_MIN),
}

# Kit rules the ring placement depends on
NWELL_TIE_ENCLOSURE = 0.5
NWELL_TO_PTAP = 0.24
NBULAY_REACH = 0.24
NBULAY_TO_PTAP = 0.5
LATCHUP_REACH = 20.0

# Tap strips stop this far short of the ring corners in kit.tap_ring
CORNER_GAP = 0.4


def variant_spacing(variant):
    """The ring spacing and its floor of a variant, refusing an unknown one."""
    if variant not in VARIANTS:
        raise ValueError(f"unknown variant {variant!r}, expected one of {', '.join(VARIANTS)}")
    return VARIANTS[variant]


def well_clearance():
    """Least space from a P+ ring's outer edge to the n-well ring that the kit's well rules allow."""
    return max(NWELL_TO_PTAP, NBULAY_TO_PTAP + NBULAY_REACH - NWELL_TIE_ENCLOSURE)


def grow(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def shift(box, x, y):
    return (box[0] + x, box[1] + y, box[2] + x, box[3] + y)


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


def n_plus_well_spacing(cell, limit=100.0):
    """Least distance from an N+ area outside the wells to any NWell, measured on the drawing."""
    pairs = n_plus_outside_wells(cell).separation_check(region(cell, "NWell"), kit.um(limit), False,
                                                        pya.Metrics.Euclidian)
    return min((pair.distance() for pair in pairs.each()), default=kit.um(limit)) * kit.DBU
