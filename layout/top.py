# Haclamp whole cell

import kit

# channel widths and rail sizes (um)
LEFT = 12.0
ROW_Y = 10.0
GAP = 6.0
RAIL = 3.0
TRACK = 1.0
# The pad-side VDD line keeps 5 um from the clamp's wide TopMetal2 plate (TM2.bR).
PAD_VDD_SPACE = 5.5
# bond pad to any Activ (Pad.d1R, 11.2 um)
PAD_CLEARANCE = 12.0
RETURN_RAIL_EXTRA = 5.0
PAD_SIZE = 70.0
NECK = 12.0

# left channel: VDD strap and VSS riser (x ranges)
VDD_STRAP = (6.0, 9.0)
VSS_RISER = (10.0, 11.5)

# core supply line under the row, Metal4 (y range)
CORE_SUPPLY = (4.0, 6.0)

# top-level metals
SIGNAL = "Metal3"
RISER = "Metal4"


class Top:
    """The whole cell under assembly, with the placed blocks and their port landings."""

    def __init__(self, layout, blocks):
        self.layout = layout
        self.cell = layout.create_cell("haclamp")
        self.blocks = blocks
        self.origin = {}
        self.resistance = {"VDD": 0.0, "VSS_CLAMP": 0.0}

    def place(self, name, x, y):
        cell, _ = self.blocks[name]
        kit.place(self.cell, cell, x, y)
        self.origin[name] = (x, y)

    def box(self, name):
        x, y = self.origin[name]
        left, bottom, right, top = kit.bbox_um(self.blocks[name][0])
        return left + x, bottom + y, right + x, top + y

    def port(self, name, net):
        x, y = self.origin[name]
        metal, box = self.blocks[name][1][net]
        return metal, (box[0] + x, box[1] + y, box[2] + x, box[3] + y)

    def rect(self, metal, x1, y1, x2, y2):
        return kit.rect(self.cell, metal, x1, y1, x2, y2)

    def cuts(self, lower, box):
        """Cuts between a metal and the one above it over a box."""
        cut = kit.CUTS[kit.METALS.index(lower)]
        _, _, _, below, above = kit.CUT_RULES[cut]
        margin = max(below, above)
        return kit.cut_array(self.cell, cut, box[0] + margin, box[1] + margin, box[2] - margin, box[3] - margin)

    def stack(self, box, bottom, top, landing=None):
        """Metals from the one above bottom up to top over a box, with every cut between.

        Where a landing is given, the lowest cuts stay inside it, because the bottom
        metal under the rest of the box may belong to another net.
        """
        low, high = kit.METALS.index(bottom), kit.METALS.index(top)
        for level in range(low + 1, high + 1):
            self.rect(kit.METALS[level], *box)
        if landing is not None:
            self.rect(kit.METALS[low + 1], *landing)
        for level in range(low, high):
            self.cuts(kit.METALS[level], landing if landing is not None and level == low else box)

    def rise(self, name, net, top=RISER):
        """Take a block's Metal2 landing up to the riser metal and return its box."""
        metal, box = self.port(name, net)
        self.stack(box, metal, top)
        return box

    def wire(self, metal, x1, y1, x2, y2):
        self.rect(metal, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def label(self, metal, box, text):
        kit.label(self.cell, metal, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2, text, box)

    def tag(self, name, net, text):
        """Label an inner net in the top cell on its landing, for the benches that read it."""
        metal, box = self.port(name, net)
        self.rect(metal, *box)
        kit.label(self.cell, metal, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2, text)


def riser(top, name, net, reach, x_range=None):
    """A Metal4 riser from a block landing up to y = reach, on part of the landing if given."""
    box = top.rise(name, net)
    x1, x2 = x_range if x_range else (box[0], box[2])
    top.wire(RISER, x1, box[1], x2, reach)
    return x1, x2


def drop(top, x_range, rail):
    """Join a Metal4 riser to the Metal3 rail it ends on."""
    top.cuts(SIGNAL, (x_range[0], rail[0], x_range[1], rail[1]))


def side(top, name, net, x_range, rail):
    """Leave a landing sideways on Metal3 to a riser at x_range, up to a Metal3 rail."""
    metal, box = top.port(name, net)
    top.stack(box, metal, SIGNAL)
    top.wire(SIGNAL, x_range[0], box[1], box[2], box[3])
    top.wire(RISER, x_range[0], box[1], x_range[1], rail[1])
    top.cuts(SIGNAL, (x_range[0], box[1], x_range[1], box[3]))
    drop(top, x_range, rail)
    return list(x_range)


def draw(layout, blocks):
    top = Top(layout, blocks)
    row = ["detector", "driver", "level_up", "level_down"]

    # bottom row, bottoms aligned
    x = LEFT
    for name in row:
        left, bottom, right, _ = kit.bbox_um(blocks[name][0])
        top.place(name, x - left, ROW_Y - bottom)
        x += right - left + GAP
    row_top = max(top.box(name)[3] for name in row)

    # channel rails and tracks over the row, Metal3
    vss_rail = (row_top + 4.0, row_top + 4.0 + RAIL)
    vdd_rail = (vss_rail[1] + 2.0, vss_rail[1] + 2.0 + RAIL)
    gate_track = (vdd_rail[1] + 2.0, vdd_rail[1] + 4.0)
    rc_track = (gate_track[1] + 1.5, gate_track[1] + 1.5 + TRACK)
    force_track = (rc_track[1] + 1.5, rc_track[1] + 1.5 + TRACK)
    channel_top = force_track[1] + 3.0

    # clamp above the channel
    clamp_cell = blocks["clamp"][0]
    left, bottom, right, upper = kit.bbox_um(clamp_cell)
    top.place("clamp", LEFT - left + 4.0, channel_top - bottom)
    clamp_box = top.box("clamp")
    width = max(x, clamp_box[2] + 8.0)
    for rail in (vss_rail, vdd_rail):
        top.wire(SIGNAL, 0.0, rail[0], width, rail[1])

    # supplies of the bottom row
    # The driver's VSS and GATE landings lie under its VDD landing, so they leave
    # sideways on Metal3 into the gap on the driver's left and rise there.
    gap_x = top.box("driver")[0] - GAP
    sideways = {"VSS": (gap_x + 0.5, gap_x + 1.5), "GATE": (gap_x + 3.0, gap_x + 5.0)}
    for name in row:
        for net, rail in (("VSS", vss_rail), ("VDD", vdd_rail)):
            if net not in blocks[name][1]:
                continue
            if name == "driver" and net == "VSS":
                side(top, name, net, sideways[net], rail)
            else:
                drop(top, riser(top, name, net, rail[1]), rail)

    # detector RC to the driver, FORCE_HV from the shifter to the driver
    for net, track in (("RC", rc_track), ("FORCE_HV", force_track)):
        ends = []
        for name in ("detector", "driver") if net == "RC" else ("level_up", "driver"):
            span = riser(top, name, net, track[1])
            drop(top, span, track)
            ends += span
        top.wire(SIGNAL, min(ends), track[0], max(ends), track[1])

    # GATE from the driver to the status shifter and both clamp ends
    ends = []
    ends += side(top, "driver", "GATE", sideways["GATE"], gate_track)
    span = riser(top, "level_down", "GATE", gate_track[1])
    drop(top, span, gate_track)
    ends += span
    _, clamp_gate = top.port("clamp", "GATE")
    gate_x = (2.0, 5.0)
    top.wire(SIGNAL, gate_x[0], gate_track[0], max(ends), gate_track[1])
    top.wire(RISER, gate_x[0], gate_track[0], gate_x[1], clamp_gate[3])
    top.cuts(SIGNAL, (gate_x[0], gate_track[0], gate_x[1], gate_track[1]))
    top.stack(clamp_gate, "Metal2", SIGNAL)
    top.wire(SIGNAL, gate_x[0], clamp_gate[1], clamp_gate[2], clamp_gate[3])
    top.cuts(SIGNAL, (gate_x[0], clamp_gate[1], gate_x[1], clamp_gate[3]))

    # clamp buses run out to both cell edges as the pad ring rails
    _, vdd_landing = top.port("clamp", "VDD")
    _, return_landing = top.port("clamp", "VSS_CLAMP")
    vdd_bus = (0.0, vdd_landing[1], width, vdd_landing[3])
    return_bus = (0.0, return_landing[1] - RETURN_RAIL_EXTRA, width, return_landing[3])
    top.rect("TopMetal2", *vdd_bus)
    top.rect("TopMetal1", *return_bus)
    top.label("TopMetal2", (0.5, vdd_bus[1] + 0.5, 4.5, vdd_bus[3] - 0.5), "VDD")
    top.label("TopMetal1", (0.5, return_bus[1] + 0.5, 4.5, return_bus[3] - 0.5), "VSS_CLAMP")
    for net, bus, landing, metal in (("VDD", vdd_bus, vdd_landing, "TopMetal2"),
                                     ("VSS_CLAMP", return_bus, return_landing, "TopMetal1")):
        height = bus[3] - bus[1]
        left_ohm = kit.wire_ohm(metal, landing[0] - bus[0], height)
        right_ohm = kit.wire_ohm(metal, bus[2] - landing[2], height)
        top.resistance[net] = left_ohm * right_ohm / (left_ohm + right_ohm)

    # channel VDD up the left channel to the TopMetal2 rail and on to the pad side
    strap = (VDD_STRAP[0], vdd_rail[0], VDD_STRAP[1], vdd_rail[1])
    top.stack(strap, SIGNAL, "TopMetal2")
    pad_vdd = (vdd_bus[3] + PAD_VDD_SPACE, vdd_bus[3] + PAD_VDD_SPACE + 2.2)
    top.rect("TopMetal2", strap[0], strap[1], strap[2], pad_vdd[1])

    # clamp ring to the channel VSS on a riser in the left channel
    _, clamp_vss = top.port("clamp", "VSS")
    top.stack(clamp_vss, "Metal2", SIGNAL)
    top.wire(SIGNAL, VSS_RISER[0], clamp_vss[1], clamp_vss[2], clamp_vss[3])
    top.cuts(SIGNAL, (VSS_RISER[0], clamp_vss[1], VSS_RISER[1], clamp_vss[3]))
    top.label(SIGNAL, (0.5, vss_rail[0] + 0.5, 2.5, vss_rail[1] - 0.5), "VSS")

    # pad diodes and transmission gate over the VDD rail
    diode_cell = blocks["pad_diodes"][0]
    _, vdd_strap = blocks["pad_diodes"][1]["VDD"]
    diode_y = pad_vdd[0] - vdd_strap[1]
    top.place("pad_diodes", LEFT - kit.bbox_um(diode_cell)[0], diode_y)
    diodes = top.box("pad_diodes")
    _, strap_landing = top.port("pad_diodes", "VDD")
    top.stack((strap_landing[0] + 0.5, strap_landing[1], strap_landing[2] - 0.5, strap_landing[1] + 2.2),
              "Metal2", "TopMetal2", landing=strap_landing)
    gate_cell = blocks["tgate"][0]
    _, gate_vdd = blocks["tgate"][1]["VDD"]
    top.place("tgate", diodes[2] + GAP - kit.bbox_um(gate_cell)[0], pad_vdd[0] - gate_vdd[1])
    _, gate_vdd = top.port("tgate", "VDD")
    top.stack((gate_vdd[0] - 0.6, pad_vdd[0], gate_vdd[2] + 0.6, pad_vdd[1]), "Metal2", "TopMetal2",
              landing=gate_vdd)
    top.rect("TopMetal2", strap[0], pad_vdd[0], gate_vdd[2] + 0.6, pad_vdd[1])

    # bond pad, and its neck down to the diodes' PAD band
    pad = top.layout.create_cell("bondpad", kit.LIBRARY, {"shape": "square", "diameter": f"{PAD_SIZE:g}u",
                                                         "topMetal": "TM2", "bottomMetal": "TM1",
                                                         "padPin": "PAD"})
    pad_centre = (LEFT + PAD_SIZE / 2, diodes[3] + PAD_CLEARANCE + PAD_SIZE / 2)
    kit.place(top.cell, pad, *pad_centre)
    _, band = top.port("pad_diodes", "PAD")
    band_stack = (band[0] + 1.0, band[1] + 1.0, band[2] - 1.0, band[3] - 1.0)
    top.stack(band_stack, "Metal2", "TopMetal1", landing=band_stack)
    neck = ((band[0] + band[2]) / 2 - NECK / 2, band_stack[1], (band[0] + band[2]) / 2 + NECK / 2,
            pad_centre[1] - PAD_SIZE / 2 + 1.0)
    top.rect("TopMetal1", *neck)
    top.label("TopMetal2", (pad_centre[0] - 2, pad_centre[1] - 2, pad_centre[0] + 2, pad_centre[1] + 2), "PAD")

    # transmission gate PAD up to the band on Metal3
    _, gate_pad = top.port("tgate", "PAD")
    top.stack(gate_pad, "Metal2", SIGNAL)
    pad_y = (band_stack[1] + band_stack[3]) / 2
    top.wire(SIGNAL, gate_pad[0], gate_pad[1], gate_pad[2], pad_y + 0.5)
    top.wire(SIGNAL, band_stack[2] - 1.0, pad_y - 0.5, gate_pad[2], pad_y + 0.5)

    # CORE out to the right edge
    _, core = top.port("tgate", "CORE")
    top.stack(core, "Metal2", SIGNAL)
    top.wire(SIGNAL, core[0], core[1], width, core[3])
    top.label(SIGNAL, (width - 1.5, core[1], width - 0.5, core[3]), "CORE")

    # pad-side VSS on Metal3, then down the left channel to the channel rail
    _, diode_vss = top.port("pad_diodes", "VSS")
    _, gate_vss = top.port("tgate", "VSS")
    top.stack(diode_vss, "Metal2", SIGNAL)
    top.stack(gate_vss, "Metal2", SIGNAL)
    vss_line = (diode_vss[1], diode_vss[3])
    top.wire(SIGNAL, VSS_RISER[0], vss_line[0], gate_vss[2], vss_line[1])
    top.wire(SIGNAL, gate_vss[0], gate_vss[1], gate_vss[2], vss_line[1])
    top.wire(RISER, VSS_RISER[0], vss_rail[0], VSS_RISER[1], vss_line[1])
    top.cuts(SIGNAL, (VSS_RISER[0], vss_rail[0], VSS_RISER[1], vss_rail[1]))
    top.cuts(SIGNAL, (VSS_RISER[0], vss_line[0], VSS_RISER[1], vss_line[1]))

    # core-side ports below the row
    for name, net in (("level_up", "FORCE"), ("level_down", "GATE_N")):
        _, landing = top.port(name, net)
        top.stack(landing, "Metal2", SIGNAL)
        top.wire(SIGNAL, landing[0], 0.0, landing[2], landing[3])
        top.label(SIGNAL, (landing[0], 0.5, landing[2], 1.5), net)
    ends = []
    for name in ("level_up", "level_down"):
        _, landing = top.port(name, "VDDC")
        top.stack(landing, "Metal2", RISER)
        top.wire(RISER, landing[0], CORE_SUPPLY[0], landing[2], landing[3])
        ends += [landing[0], landing[2]]
    top.wire(RISER, min(ends), CORE_SUPPLY[0], max(ends), CORE_SUPPLY[1])
    top.label(RISER, (min(ends), CORE_SUPPLY[0], min(ends) + 1.0, CORE_SUPPLY[1]), "VDDC")

    # inner nets that the benches read
    for name, net in (("driver", "GATE"), ("detector", "RC"), ("level_up", "FORCE_HV"),
                      ("level_up", "FORCE_HV_B")):
        top.tag(name, net, net)
    return top
