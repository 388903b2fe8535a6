# Haclamp whole cell

import kit

# channel widths and rail sizes (um)
LEFT = 12.0
ROW_Y = 10.0
GAP = 6.0
RAIL = 3.0
TRACK = 1.0
VDD_RAIL_TOP = 14.0
PAD_SIZE = 70.0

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

    def stack(self, box, bottom, top):
        """Metals from the one above bottom up to top over a box, with every cut between."""
        low, high = kit.METALS.index(bottom), kit.METALS.index(top)
        for level in range(low + 1, high + 1):
            self.rect(kit.METALS[level], *box)
        for level in range(low, high):
            self.cuts(kit.METALS[level], box)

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
    for name in row:
        for net, rail in (("VSS", vss_rail), ("VDD", vdd_rail)):
            if net in blocks[name][1]:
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
    for name in ("driver", "level_down"):
        span = riser(top, name, "GATE", gate_track[1])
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

    return top, {"vss_rail": vss_rail, "vdd_rail": vdd_rail, "clamp_box": clamp_box, "width": width}
