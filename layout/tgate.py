# Pad-to-core transmission gate

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import kit  # noqa: E402
import rings  # noqa: E402
from rings import VARIANTS, grow, shift  # noqa: E402

NMOS = (5.0, 0.45, 5)
PMOS = (15.0, 0.4, 10)

# Guard rings, drawn as the pad diodes' are but with wider ties, whose Metal2 holds more
# columns of cuts, because the rings carry the pad current to VDD and VSS. The P+ ring lies
# in the spacing to the n-well, so its width costs no block area.
TAP_WIDTH = 2.0
PTAP_WIDTH = 3.9
NWELL_RING_WIDTH = TAP_WIDTH + 2 * rings.NWELL_TIE_ENCLOSURE
NWELL_TIE_ENCLOSURE = rings.NWELL_TIE_ENCLOSURE
CORNER_GAP = rings.CORNER_GAP

# Ring Metal1 inset from the tap Activ, as the long ptap1 and ntap1 strips draw it
RING_METAL1_INSET = 0.03

# Space around a foreign wire where a ring's Metal2 and Via1 stop
RING_BREAK = 0.4

# P+ ring Activ to the NMOS wiring and thick oxide
PTAP_CLEARANCE = 0.5

# n-well tie Activ to the PMOS's thick oxide
PMOS_CLEARANCE = 1.0

# PAD landing below the rings and CORE landing above them
PAD_HEIGHT = 8.0
PAD_MIN_WIDTH = 12.0
CORE_WIDTH = 1.0
CORE_HEIGHT = 1.0
LANDING_GAP = 1.0

# Each device's drain bar and PAD strap by variant, filled by build()
DRAINS = {}

# Wire widths and spaces
PAD_STRAP = 1.0
CORE_STRAP = 0.5
GATE_STRAP = 1.0
PMOS_GATE_PAD = 0.6
WIRE_SPACE = 0.41


def spacing_floor(ptap_reach):
    """Smallest NMOS to n-well spacing that leaves room for a P+ ring reaching ptap_reach from the Activ."""
    return ptap_reach + rings.well_clearance()


def check_spacing(spacing, minimum, ptap_reach):
    if spacing < minimum:
        raise ValueError(f"NMOS to n-well spacing {spacing} um is below the variant's minimum of {minimum} um")
    floor = spacing_floor(ptap_reach)
    if spacing < floor:
        raise ValueError(f"NMOS to n-well spacing {spacing} um leaves no room for the P+ ring and the kit's "
                         f"well rules, which need {floor:.2f} um")


def spans(low, high, cuts):
    """Parts of [low, high] left after removing each (start, end) in cuts."""
    pieces = [(low, high)]
    for start, end in sorted(cuts):
        kept = []
        for a, b in pieces:
            if end <= a or start >= b:
                kept.append((a, b))
                continue
            if start > a:
                kept.append((a, start))
            if end < b:
                kept.append((end, b))
        pieces = kept
    return [(a, b) for a, b in pieces if b > a]


def overlaps(band, box):
    return box[0] < band[2] and box[2] > band[0] and box[1] < band[3] and box[3] > band[1]


def side_rail(cell, band, vertical, cut_span, foreign):
    """Metal2 over a ring band and Via1 down to its Metal1, both stopped around foreign wires.

    cut_span is the stretch of the band along its length where Via1 may go, before the
    cuts' enclosure. Returns the Metal2 pieces.
    """
    size, _, _, margin, _ = kit.CUT_RULES["Via1"]
    along = (1, 3) if vertical else (0, 2)
    across = (0, 2) if vertical else (1, 3)
    breaks = [(box[along[0]] - RING_BREAK, box[along[1]] + RING_BREAK) for box in foreign if overlaps(band, box)]
    inset = RING_METAL1_INSET + margin
    low, high = band[across[0]] + inset, band[across[1]] - inset
    pieces = []
    for a, b in spans(band[along[0]], band[along[1]], breaks):
        piece = tuple(round(value, 3) for value in ((band[0], a, band[2], b) if vertical else (a, band[1], b, band[3])))
        kit.rect(cell, "Metal2", *piece)
        pieces.append(piece)

        # fill the piece's share of the band with cuts
        start, end = max(a, cut_span[0]) + margin, min(b, cut_span[1]) - margin
        if end - start < size:
            continue
        if vertical:
            kit.cut_array(cell, "Via1", low, start, high, end)
        else:
            kit.cut_array(cell, "Via1", start, low, end, high)
    return pieces


def tap_ring(cell, kind, outer, walls=(), foreign=()):
    """A closed ring of tap strips whose outer edge is outer, with vertical walls across it.

    Each wall is the x of a strip that joins the top and bottom sides. The side strips stop
    short of the top and bottom strips to keep their contacts apart, and Activ and Metal1
    fill the corners, so both are closed. Metal2 and Via1 run along every side except around
    the foreign wires. Returns the Metal2 pieces by side.
    """
    layout = cell.layout()
    x1, y1, x2, y2 = outer
    width = PTAP_WIDTH if kind == "ptap1" else TAP_WIDTH
    inset = RING_METAL1_INSET

    # draw the strips
    horizontal = kit.tap_strip(layout, kind, x2 - x1, width)
    vertical = kit.tap_strip(layout, kind, width, y2 - y1 - 2 * width - 2 * CORNER_GAP)
    kit.place(cell, horizontal, x1, y1)
    kit.place(cell, horizontal, x1, y2 - width)
    columns = {"left": x1, "right": x2 - width}
    columns.update({f"wall{index}": x for index, x in enumerate(walls)})
    for x in columns.values():
        kit.place(cell, vertical, x, y1 + width + CORNER_GAP)

    # fill the corners
    for x in columns.values():
        for gap in ((y1 + width, y1 + width + CORNER_GAP), (y2 - width - CORNER_GAP, y2 - width)):
            kit.rect(cell, "Activ", x, gap[0], x + width, gap[1])
            if kind == "ptap1":
                kit.rect(cell, "pSD", x - 0.03, gap[0], x + width + 0.03, gap[1])

    # close Metal1 over every band
    kit.rect(cell, "Metal1", x1 + inset, y1 + inset, x2 - inset, y1 + width - inset)
    kit.rect(cell, "Metal1", x1 + inset, y2 - width + inset, x2 - inset, y2 - inset)
    for x in columns.values():
        kit.rect(cell, "Metal1", x + inset, y1 + inset, x + width - inset, y2 - inset)

    # run Metal2 and Via1 along the bands
    # The columns' cuts start 0.1 um past the top and bottom strips, clear of those strips' cuts.
    sides = {}
    row_span = (x1 + inset, x2 - inset)
    sides["bottom"] = side_rail(cell, (x1, y1, x2, y1 + width), False, row_span, foreign)
    sides["top"] = side_rail(cell, (x1, y2 - width, x2, y2), False, row_span, foreign)
    column_span = (y1 + width + 0.1, y2 - width - 0.1)
    for name, x in columns.items():
        sides[name] = side_rail(cell, (x, y1, x + width, y2), True, column_span, foreign)
    return sides


def device(cell, kind, size, x, y):
    """Place a MOS with its Activ corner at (x, y) and return its geometry in block coordinates."""
    mos, geometry = kit.mos(cell.layout(), kind, *size)
    kit.place(cell, mos, x, y)
    return {name: shift(box, x, y) for name, box in geometry.items() if box is not None}


def draw(layout, variant="base"):
    cell, ports, _ = build(layout, variant)
    return cell, ports


def build(layout, variant="base"):
    """Draw the block and return its cell, its port landings and its ring Metal2 by net."""
    spacing, minimum = rings.variant_spacing(variant)
    cell = layout.create_cell("tgate")

    # size the NMOS's P+ ring from its wiring
    nmos_cell, n_local = kit.mos(layout, "nmosHV", *NMOS)
    _, p_local = kit.mos(layout, "pmosHV", *PMOS)
    n_size = kit.bbox_um(nmos_cell, "Activ")
    ptap_local = grow(n_local["box"], PTAP_CLEARANCE + PTAP_WIDTH)
    ptap_reach = max(-ptap_local[0], -ptap_local[1], ptap_local[2] - n_size[2], ptap_local[3] - n_size[3])
    check_spacing(spacing, minimum, ptap_reach)

    # lay out the block from the NMOS's Activ
    guard_reach = spacing + NWELL_RING_WIDTH
    bottom = PAD_HEIGHT + LANDING_GAP - NWELL_TIE_ENCLOSURE
    n_x, n_y = guard_reach, bottom + guard_reach
    well_inner = (n_x - spacing, n_y - spacing, n_x + n_size[2] + spacing, n_y + n_size[3] + spacing)
    wall_x = well_inner[2] + NWELL_TIE_ENCLOSURE
    p_box = p_local["box"]
    p_x = wall_x + TAP_WIDTH + PMOS_CLEARANCE - p_box[0]

    # the PMOS gate strap runs level with the NMOS gate bar
    p_y = n_y + (n_local["gate"][1] + n_local["gate"][3]) / 2 - (p_local["gate"][1] + p_local["gate"][3]) / 2
    p_y = kit.snap(p_y)
    right_tap = p_x + p_box[2] + PMOS_CLEARANCE
    well_outer = (0.0, bottom, right_tap + TAP_WIDTH + NWELL_TIE_ENCLOSURE, well_inner[3] + NWELL_RING_WIDTH)

    # place the devices
    nmos = device(cell, "nmosHV", NMOS, n_x, n_y)
    pmos = device(cell, "pmosHV", PMOS, p_x, p_y)

    # draw the n-well, a ring round the NMOS and solid under the PMOS
    kit.rect(cell, "NWell", well_outer[0], well_outer[1], well_inner[0], well_outer[3])
    kit.rect(cell, "NWell", well_inner[0], well_outer[1], well_inner[2], well_inner[1])
    kit.rect(cell, "NWell", well_inner[0], well_inner[3], well_inner[2], well_outer[3])
    kit.rect(cell, "NWell", well_inner[2], well_outer[1], well_outer[2], well_outer[3])

    # PAD from both drain bars down to the landing
    # The straps leave from the bars' nearer ends, and the landing spans the two straps only.
    # Each micron of landing width adds about 0.12 fF at PAD, and a landing across the whole
    # wide block put the gate at 61 fF, over its row.
    n_bar, p_bar = nmos["even"], pmos["even"]
    pad_straps = [(n_bar[2] - PAD_STRAP, PAD_HEIGHT, n_bar[2], n_bar[3]),
                  (p_bar[0], PAD_HEIGHT, p_bar[0] + PAD_STRAP, p_bar[3])]
    for bar, strap in zip((n_bar, p_bar), pad_straps):
        kit.rect(cell, "Metal2", *bar)
        kit.cut_array(cell, "Via1", bar[0] + 0.05, bar[1] + 0.05, bar[2] - 0.05, bar[3] - 0.05)
        kit.rect(cell, "Metal2", *strap)
    DRAINS[variant] = {"NMOS": (n_bar, pad_straps[0]), "PMOS": (p_bar, pad_straps[1])}
    centre = (pad_straps[0][0] + pad_straps[1][2]) / 2
    half = max(PAD_MIN_WIDTH, pad_straps[1][2] - pad_straps[0][0]) / 2
    pad = (kit.snap(centre - half), 0.0, kit.snap(centre + half), PAD_HEIGHT)
    kit.rect(cell, "Metal2", *pad)

    # CORE from the NMOS source bar across to the PMOS, then up to the landing
    # The PMOS's line rises over its first source strip, clear of the PMOS gate strap.
    core_bottom = well_outer[3] - NWELL_TIE_ENCLOSURE + LANDING_GAP
    n_odd, p_odd = nmos["odd"], pmos["odd"]
    p_gate = pmos["gate"]
    p_gate_pad = (p_gate[0], p_gate[1] - 0.02, p_gate[0] + PMOS_GATE_PAD, p_gate[3] + 0.02)
    p_line_x = kit.snap(p_gate_pad[2] + WIRE_SPACE)
    p_line = (p_line_x, min(p_odd[1], n_odd[1]), p_line_x + CORE_STRAP, core_bottom)
    n_line = (n_odd[2], n_odd[1], p_line[0], n_odd[3])
    core_x = kit.snap((p_line[0] + p_line[2]) / 2 - CORE_WIDTH / 2)
    core = (core_x, core_bottom, core_x + CORE_WIDTH, core_bottom + CORE_HEIGHT)
    for box in (n_line, p_line, core):
        kit.rect(cell, "Metal2", *box)

    # NMOS gate up to the n-well ring's top side at VDD
    n_gate = nmos["gate"]
    n_gate_pad = (n_gate[0], n_gate[1] - 0.02, n_gate[0] + GATE_STRAP, n_gate[3] + 0.02)
    kit.via1_pad(cell, *n_gate_pad)
    ring_top = well_outer[3] - NWELL_TIE_ENCLOSURE
    vdd_strap = (n_gate_pad[0], n_gate_pad[1], n_gate_pad[2], ring_top - TAP_WIDTH / 2)
    kit.rect(cell, "Metal2", *vdd_strap)

    # PMOS gate across the wall to the P+ ring at VSS
    kit.via1_pad(cell, *p_gate_pad)
    ptap_outer = shift(ptap_local, n_x, n_y)
    vss_strap = (ptap_outer[2] - PTAP_WIDTH / 2, p_gate_pad[1] - 0.1, p_gate_pad[2], p_gate_pad[3] + 0.1)
    kit.rect(cell, "Metal2", *vss_strap)

    # draw the rings
    ptap = tap_ring(cell, "ptap1", ptap_outer, foreign=[pad_straps[0], n_line, vdd_strap])
    tie_outer = grow(well_outer, -NWELL_TIE_ENCLOSURE)
    ntap = tap_ring(cell, "ntap1", tie_outer, walls=[wall_x], foreign=pad_straps + [n_line, p_line, vss_strap])

    # label the port landings
    vdd = ntap["left"][0]
    vss = ptap["left"][0]
    ports = {"PAD": ("Metal2", pad), "CORE": ("Metal2", core), "VDD": ("Metal2", vdd), "VSS": ("Metal2", vss)}
    kit.label_ports(cell, ports)
    rails = {"VDD": [box for pieces in ntap.values() for box in pieces],
             "VSS": [box for pieces in ptap.values() for box in pieces]}
    return cell, ports, rails


def drains(variant="base"):
    """Each device's drain bar and the PAD strap that reaches it, in block coordinates."""
    if variant not in DRAINS:
        build(kit.new_layout(), variant)
    return DRAINS[variant]


def rails(variant="base"):
    """Metal2 pieces of the P+ ring (VSS) and the n-well rings (VDD), in block coordinates."""
    return build(kit.new_layout(), variant)[2]


def main():
    variant = sys.argv[1] if len(sys.argv) > 1 else "base"
    layout = kit.new_layout()
    cell, ports = draw(layout, variant)
    x1, y1, x2, y2 = kit.bbox_um(cell)
    print(f"tgate, {variant} variant, {x2 - x1:.2f} x {y2 - y1:.2f} um")
    print(f"NMOS to n-well spacing set {VARIANTS[variant][0]} um, minimum {VARIANTS[variant][1]} um, "
          f"drawn {rings.n_plus_well_spacing(cell):.3f} um")
    for name, (metal, box) in ports.items():
        print(f"{name} on {metal} at " + ", ".join(f"{value:.3f}" for value in box))
    if len(sys.argv) > 2:
        kit.write(layout, cell, sys.argv[2])
        print(f"wrote {sys.argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
