# Pad diodes

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import kit  # noqa: E402
from rings import (CORNER_GAP, NDIODE_RING_MIN, NWELL_TIE_ENCLOSURE, VARIANTS, check_latchup,  # noqa: E402,F401
                   farthest_n_plus_um, grow, ring_box, ring_metal, shift, variant_spacing, well_clearance)

# Diode sizes, one (w, l) in um for each PCell, equal to the schematic
N_DIODES = [(30.0, 8.0)]
P_DIODES = [(0.78, 32.0)] * 10

# The P+ stripes sit at the kit's 0.21 um Activ spacing, which also gives the least PAD
# capacitance. Gaps of 0.5 um added about 4 fF of PAD wiring in extraction.
STRIPE_GAP = 0.21

# Guard rings
# The diodes' own rings are 2.5 um wide, so that four rows of Via1 along three sides of each
# carry the 2 A stress current within the cut rule.
TAP_WIDTH = 1.0
TIE_RING = 2.5
PTAP_RING = 2.5
PTAP_GAP = 1.0
NWELL_RING_WIDTH = 2.0
PTIE_GAP = 1.0
WELL_GAP = 1.5
STRAP_CLEARANCE = 1.0

# Kit rule the plates depend on
METAL1_GROWTH = 0.05


def spacing_floor():
    """Smallest N+ diode to n-well ring spacing that the cell and the kit allow."""
    return max(NDIODE_RING_MIN, PTAP_GAP + PTAP_RING + well_clearance())


def check_spacing(spacing, minimum=NDIODE_RING_MIN):
    if spacing < minimum:
        raise ValueError(f"N+ diode to n-well ring spacing {spacing} um is below the variant's minimum "
                         f"of {minimum} um")
    floor = spacing_floor()
    if spacing < floor:
        raise ValueError(f"N+ diode to n-well ring spacing {spacing} um leaves no room for the P+ ring "
                         f"and the kit's well rules, which need {floor} um")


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
    spacing, minimum = variant_spacing(variant)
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
