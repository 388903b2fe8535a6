# Clamp gate driver

import pya

import kit

# Floor plan, bottom to top: capacitor and resistor, VSS rail, NMOS row, channel,
# PMOS row, VDD rail
CAPACITOR_X = 0.6
CAPACITOR_Y = 1.1
RESISTOR_X = 38.4
RESISTOR_TOP = 37.5
BAND = (38.7, 41.7)
VSS_RAIL = (42.5, 43.5)
NMOS_TOP = 54.3
PMOS_BOTTOM = 63.3
# The 12 um fingers of stage 1's PMOS set PMOS_BOTTOM, because their thick oxide must stay
# 0.27 um from the n-well tie (TGO.b).
VDD_RAIL = (76.2, 77.2)
LEFT = -1.0
RIGHT = 46.0

# Height of the GATE landing on the link, where the whole cell's Metal3 arrives (um)
GATE_LANDING = (55.0, 59.7)

# Gate bars, poly from the Activ edge towards the channel: near and far level (um)
# Where neighbouring fingers of a chain take different gate nets, one net's bar moves to
# the far level, so that the other's Metal1 can reach past it to a free Via1 column.
LEVELS = {1: (0.18, 0.53), 2: (0.73, 1.08)}

# Channel: Metal1 tracks across, Metal2 columns up and down
TRACK_BOTTOM = NMOS_TOP + 1.25
TRACK_TOP = PMOS_BOTTOM - 1.25
TRACK_PITCH = 0.55
TRACK_WIDTH = 0.3
COLUMN_WIDTH = 0.3
COLUMN_SPACE = 0.21

RAILS = {"n": "VSS", "p": "VDD"}

# ThickGateOx extension over Activ (TGO.a)
OXIDE_OVER_ACTIV = 0.27

# Nets joined inside a row, never taken into the channel
LOCAL = {"GATE", "HOLD", "LATCH", "N2A", "PULSEA", "STAGE1_FOOT", "FORCE_EN"}

# Diffusion chains, named by their instances: Activ left edge (um), finger width (um),
# length (um), net of each source/drain strip, net of each finger's gate. Neighbouring
# fingers of a chain share a strip, so a series stack needs no metal between its devices.
# The stage 3 PMOS chain ends in the force enable and switch.
S3P = " ".join(["VDD", "GATE"] * 12)
NMOS = [
    ("s3n", 0.0, 10, 0.45, "VSS GATE VSS GATE VSS GATE VSS", "N2N " * 6),
    ("rep", 5.88, 10, 0.5, "VSS GATE", "GATE"),
    ("s2pn", 10.66, 10, 0.45, "VSS N2P", "N1"),
    ("s2na", 12.59, 4, 0.45, "VSS N2N", "N1"),
    ("s2nb", 14.52, 2, 0.45, "VSS N2N", "PULSE"),
    ("s1n_s1ne", 16.45, 8, 0.45, "VSS STAGE1_FOOT VSS STAGE1_FOOT N1 STAGE1_FOOT VSS",
     "PULSE_B PULSE_B PULSE_B RC RC PULSE_B"),
    ("pin_pna_pnb", 22.53, 2, 0.45, "PULSE_B VSS PULSE VSS", "PULSE FORCE_B DELAYED"),
    ("d2n", 26.12, 1, 0.45, "VSS DELAYED", "DELAY_N"),
    ("fin_d1n", 30.5, 1, 0.45, "FORCE_B VSS DELAY_N", "FORCE_HV DELAY"),
    ("d3a_d3b", 33.7, 6, 0.45, "DELAY_N HOLD VSS", "DELAYED FORCE_HV"),
]
PMOS = [
    ("s3p_force", 0.0, 10, 0.4, S3P + " VDD FORCE_EN FORCE_UP FORCE_EN VDD",
     "N2P " * 24 + "PULSE_B N2N N2N PULSE_B"),
    ("s2pp", 22.94, 7.5, 0.4, "VDD N2P VDD", "N1 N1"),
    ("s1la_s1lb", 25.6, 2, 0.4, "N1 LATCH VDD", "PULSE_B N2P"),
    ("s1p", 28.26, 12, 0.4, "VDD N1 VDD N1 VDD", "RC " * 4),
    ("pip", 35.2, 4, 0.4, "VDD PULSE_B", "PULSE"),
    ("fip_ppa_ppb", 37.08, 8, 0.4, "FORCE_B VDD PULSEA PULSE", "FORCE_HV FORCE_B DELAYED"),
    ("d1p_d2p", 40.52, 3, 0.4, "DELAY_N VDD DELAYED", "DELAY DELAY_N"),
]

# Gate bars of each chain: fingers, level, strip whose x takes the Via1, shift from it (um)
GATES = {
    "s3n": [(range(6), 1, 6, 0.0)],
    "rep": [],
    "s2pn": [([0], 1, 0, 0.0)],
    "s2na": [([0], 1, 0, 0.0)],
    "s2nb": [([0], 1, 0, 0.0)],
    "s1n_s1ne": [([0, 1, 2], 1, 2, 0.0), ([3, 4], 2, 5, 0.0), ([5], 1, 6, 0.0)],
    "pin_pna_pnb": [([0], 2, 2, 0.0), ([1], 1, 1, 0.0), ([2], 1, 3, 0.0)],
    "d2n": [([0], 1, 0, 0.0)],
    "fin_d1n": [([0], 1, 1, 0.0), ([1], 2, 2, 0.55)],
    "d3a_d3b": [([0], 1, 1, 0.0), ([1], 2, 2, 0.0)],
    "s3p_force": [(range(24), 1, 0, 11.49), ([25, 26], 1, 25, 0.0), ([24, 27], 2, 27, 0.0)],
    "s2pp": [([0, 1], 1, 0, 0.0)],
    "s1la_s1lb": [([0], 1, 1, 0.0), ([1], 2, 2, 0.0)],
    "s1p": [(range(4), 1, 2, 0.0)],
    "pip": [([0], 1, 0, 0.0)],
    "fip_ppa_ppb": [([0], 1, 1, 0.0), ([1], 2, 0, 0.0), ([2], 1, 2, 0.0)],
    "d1p_d2p": [([0], 1, 1, 0.0), ([1], 2, 0, 0.0)],
}

# Nets whose strips are joined on Metal2 across the rail-side half of the row
JOINS = {"STAGE1_FOOT": "s1n_s1ne", "FORCE_EN": "s3p_force"}

# RC landing and its column into the channel (um)
RC_X = 29.5

# Long devices turned a quarter, channel up the row: kind, right Activ edge, bottom (um),
# finger width, length, strips bottom to top, gates bottom to top. The weak stage 1 NMOS
# takes its gate from the RC column beside it, and its thick oxide must stay 0.27 um from
# the substrate tie (TGO.b).
S1NW = ("n", RC_X - 0.355, 44.05, 1, 10, "VSS N1", "RC")
S2P = ("p", 33.68, PMOS_BOTTOM, 1, 2, "N2N N2A VDD", "N1 PULSE")


def center(box):
    return (box[0] + box[2]) / 2


def open_oxide(cell, resistor):
    """Clear the NMOS row's thick oxide across a poly resistor, to the full height of the row.

    The kit's LVS deck drops a poly resistor under ThickGateOx, so the opening spans the gaps
    to the Activ on either side, less the oxide's 0.27 um extension over Activ (TGO.a).
    """
    layout = cell.layout()
    oxide = kit.layer(layout, "ThickGateOx")
    row = pya.Region(cell.shapes(oxide)).merged()
    band = pya.Region(pya.Box(kit.um(resistor[0] - 5.0), kit.um(resistor[1]), kit.um(resistor[2] + 5.0),
                              kit.um(resistor[3])))
    activ = pya.Region(cell.begin_shapes_rec(kit.layer(layout, "Activ"))) & band
    lefts = [box.right * kit.DBU for box in (p.bbox() for p in activ.each()) if box.right * kit.DBU <= resistor[0]]
    rights = [box.left * kit.DBU for box in (p.bbox() for p in activ.each()) if box.left * kit.DBU >= resistor[2]]
    left = max(lefts) + OXIDE_OVER_ACTIV if lefts else resistor[0] - 1.0
    right = min(rights) - OXIDE_OVER_ACTIV if rights else resistor[2] + 1.0
    extent = row.bbox()
    opening = pya.Region(pya.Box(kit.um(left), extent.bottom, kit.um(right), extent.top))
    cell.shapes(oxide).clear()
    cell.shapes(oxide).insert(row - opening)


def shift_box(box, x, y):
    return (box[0] + x, box[1] + y, box[2] + x, box[3] + y)


def via1(cell, x, y):
    kit.rect(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via_pad(cell, x, y):
    """Via1 with its Metal1 and Metal2 pads."""
    kit.rect(cell, "Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    via1(cell, x, y)
    kit.rect(cell, "Metal2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


class Chain:
    """One nmosHV or pmosHV of several fingers, each strip and gate on its own net."""

    def __init__(self, cell, kind, name, x, finger, length, strips, gates):
        strips, gates = strips.split(), gates.split()
        if len(strips) != len(gates) + 1:
            raise RuntimeError(f"{name}: {len(strips)} strips for {len(gates)} gates")
        pcell_name = "nmosHV" if kind == "n" else "pmosHV"
        device = kit.pcell(cell.layout(), pcell_name, w=f"{finger * len(gates):g}u", l=f"{length:g}u",
                           ng=len(gates))
        y = NMOS_TOP - finger if kind == "n" else PMOS_BOTTOM
        kit.place(cell, device, x, y)
        self.cell = cell
        self.kind = kind
        self.name = name
        self.bottom = y
        self.top = y + finger
        self.nets = strips
        self.gate_nets = gates
        self.strips = sorted((box[0] + x, box[2] + x) for box in kit.shapes_um(device, "Metal1"))
        self.fingers = sorted((box[0] + x, box[2] + x) for box in kit.shapes_um(device, "GatPoly"))
        if len(self.strips) != len(strips) or len(self.fingers) != len(gates):
            raise RuntimeError(f"{name}: the PCell drew {len(self.strips)} strips and {len(self.fingers)} fingers")
        self.thick_oxide = [(box[0] + x, box[1] + y, box[2] + x, box[3] + y)
                            for box in kit.shapes_um(device, "ThickGateOx")]
        self.right = x + kit.bbox_um(device, "Activ")[2]
        self.pins = []

    @property
    def side(self):
        return "bottom" if self.kind == "n" else "top"

    def edge(self, offset):
        """A height offset from the channel-side Activ edge towards the channel."""
        return self.top + offset if self.kind == "n" else self.bottom - offset

    def strip_center(self, index):
        return sum(self.strips[index]) / 2

    def strips_of(self, net):
        return [index for index, name in enumerate(self.nets) if name == net]

    def half(self, channel_side):
        """The rail-side or channel-side half of the strips, as (y1, y2)."""
        middle = (self.bottom + self.top) / 2
        lower = (self.bottom + 0.3, middle - 0.5)
        upper = (middle + 0.5, self.top - 0.3)
        return upper if channel_side == (self.kind == "n") else lower

    def gate(self, fingers, level, via_strip, shift):
        """Poly bar over some fingers at one level, a contact on each, Metal1 and a Via1."""
        cell = self.cell
        near, far = LEVELS[level]
        y1, y2 = sorted((self.edge(near), self.edge(far)))
        fingers = list(fingers)
        if level > 1:
            for index in fingers:
                x1, x2 = self.fingers[index]
                kit.rect(cell, "GatPoly", x1, self.edge(0.0), x2, self.edge(far))
        left = self.fingers[fingers[0]][0] - 0.07
        right = self.fingers[fingers[-1]][1] + 0.07
        kit.rect(cell, "GatPoly", left, y1, right, y2)
        middle = (y1 + y2) / 2
        for index in fingers:
            x = sum(self.fingers[index]) / 2
            kit.rect(cell, "Cont", x - 0.08, middle - 0.08, x + 0.08, middle + 0.08)
        net = self.gate_nets[fingers[0]]
        if via_strip is None:
            kit.rect(cell, "Metal1", left, middle - 0.13, right, middle + 0.13)
            return middle
        via_x = self.strip_center(via_strip) + shift
        kit.rect(cell, "Metal1", min(left, via_x - 0.145), middle - 0.13, max(right, via_x + 0.145), middle + 0.13)
        via1(cell, via_x, middle)
        kit.rect(cell, "Metal2", via_x - 0.15, middle - 0.15, via_x + 0.15, middle + 0.15)
        self.pins.append((net, via_x, self.side, middle))
        return middle

    def strip_vias(self, index, y1=None, y2=None):
        """Widen one strip for Via1 and fill it with a column of cuts under Metal2."""
        x = self.strip_center(index)
        y1 = self.bottom if y1 is None else y1
        y2 = self.top if y2 is None else y2
        kit.rect(self.cell, "Metal1", x - 0.145, y1, x + 0.145, y2)
        kit.cut_array(self.cell, "Via1", x - 0.095, y1 + 0.05, x + 0.095, y2 - 0.05)
        kit.rect(self.cell, "Metal2", x - 0.15, y1, x + 0.15, y2)

    def plate(self, net):
        """Join every strip of a net on Metal2 over the row; return the plate.

        The plate stops 0.1 um short of the channel-side edge, so that gate vias under it
        keep the Metal2 space.
        """
        indices = self.strips_of(net)
        y1, y2 = (self.bottom, self.top - 0.1) if self.kind == "n" else (self.bottom + 0.1, self.top)
        for index in indices:
            self.strip_vias(index, y1, y2)
        box = (self.strip_center(indices[0]) - 0.15, y1, self.strip_center(indices[-1]) + 0.15, y2)
        kit.rect(self.cell, "Metal2", *box)
        return box

    def to_rail(self, rail_edge):
        for index in self.strips_of(RAILS[self.kind]):
            x1, x2 = self.strips[index]
            if self.kind == "n":
                kit.rect(self.cell, "Metal1", x1, rail_edge, x2, self.bottom)
            else:
                kit.rect(self.cell, "Metal1", x1, self.top, x2, rail_edge)

    def strip_pins(self, joined):
        """A channel pin on the first strip of each net that leaves the row."""
        for net in dict.fromkeys(self.nets):
            if net in LOCAL or net == RAILS[self.kind]:
                continue
            index = self.strips_of(net)[0]
            if joined:
                y1, y2 = self.half(channel_side=True)
                self.strip_vias(index, y1, y2)
                far = y1 if self.kind == "n" else y2
            else:
                self.strip_vias(index)
                far = self.bottom if self.kind == "n" else self.top
            self.pins.append((net, self.strip_center(index), self.side, far))


class Turned:
    """A MOS chain turned a quarter: strips across, bottom to top, gates contacted on the right."""

    def __init__(self, cell, kind, right, bottom, finger, length, strips, gates):
        strips, gates = strips.split(), gates.split()
        pcell_name = "nmosHV" if kind == "n" else "pmosHV"
        device = kit.pcell(cell.layout(), pcell_name, w=f"{finger * len(gates):g}u", l=f"{length:g}u",
                           ng=len(gates))
        kit.place(cell, device, right, bottom, rotation=1)
        self.cell = cell
        self.kind = kind
        self.left = right - finger
        self.right = right
        self.nets = strips
        self.gate_nets = gates
        self.strips = sorted((box[0] + bottom, box[2] + bottom) for box in kit.shapes_um(device, "Metal1"))
        self.fingers = sorted((box[0] + bottom, box[2] + bottom) for box in kit.shapes_um(device, "GatPoly"))
        self.thick_oxide = [(right - box[3], box[0] + bottom, right - box[1], box[2] + bottom)
                            for box in kit.shapes_um(device, "ThickGateOx")]
        self.bottom = bottom
        self.top = bottom + kit.bbox_um(device, "Activ")[2]
        self.pins = []

    def strip_y(self, index):
        return sum(self.strips[index]) / 2

    def strip_pin(self, index):
        """Via1 on one strip's middle and a channel pin there."""
        x, y = (self.left + self.right) / 2, self.strip_y(index)
        via_pad(self.cell, x, y)
        self.pins.append((self.nets[index], x, "bottom" if self.kind == "n" else "top", y))

    def strip_to(self, index, y):
        """Metal1 from one strip straight to a height, for a rail."""
        y1, y2 = self.strips[index]
        kit.rect(self.cell, "Metal1", self.left, min(y1, y), self.right, max(y2, y))

    def gate(self, index, via_dx, via_dy, pin=True):
        """A poly pad right of one finger with a contact, Metal1 to a Via1 offset from it."""
        cell = self.cell
        y = sum(self.fingers[index]) / 2
        kit.rect(cell, "GatPoly", self.right, y - 0.175, self.right + 0.53, y + 0.175)
        x = self.right + 0.355
        kit.rect(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        via_x, via_y = x + via_dx, y + via_dy
        kit.rect(cell, "Metal1", min(x, via_x) - 0.145, min(y, via_y) - 0.145,
                 max(x, via_x) + 0.145, max(y, via_y) + 0.145)
        via1(cell, via_x, via_y)
        kit.rect(cell, "Metal2", via_x - 0.15, via_y - 0.15, via_x + 0.15, via_y + 0.15)
        if pin:
            self.pins.append((self.gate_nets[index], via_x, "bottom" if self.kind == "n" else "top", via_y))


def draw(layout):
    cell = layout.create_cell("driver")
    vss_edge = VSS_RAIL[0] + 0.1
    vdd_edge = VDD_RAIL[1] - 0.1

    # place the chains and the two turned devices
    nmos = {row[0]: Chain(cell, "n", *row) for row in NMOS}
    pmos = {row[0]: Chain(cell, "p", *row) for row in PMOS}
    s1nw = Turned(cell, *S1NW)
    s2p = Turned(cell, *S2P)
    s3n, s3p, rep = nmos["s3n"], pmos["s3p_force"], nmos["rep"]
    chains = list(nmos.values()) + list(pmos.values())

    # place the substrate and n-well ties
    vss_tap = kit.tap_strip(layout, "ptap1", RIGHT - LEFT, VSS_RAIL[1] - VSS_RAIL[0])
    kit.place(cell, vss_tap, LEFT, VSS_RAIL[0])
    well = (LEFT, max(device.right for device in pmos.values()) + 1.2)
    vdd_tap = kit.tap_strip(layout, "ntap1", well[1] - well[0] - 1.24, VDD_RAIL[1] - VDD_RAIL[0])
    kit.place(cell, vdd_tap, well[0] + 0.62, VDD_RAIL[0])

    # cover each row with one thick-oxide area and the PMOS row with one n-well
    boxes = [box for device in list(nmos.values()) + [s1nw] for box in device.thick_oxide]
    kit.rect(cell, "ThickGateOx", min(b[0] for b in boxes), min(b[1] for b in boxes),
             max(b[2] for b in boxes), NMOS_TOP + LEVELS[2][1] + 0.3)
    boxes = [box for device in list(pmos.values()) + [s2p] for box in device.thick_oxide]
    kit.rect(cell, "ThickGateOx", min(b[0] for b in boxes), PMOS_BOTTOM - LEVELS[2][1] - 0.3,
             max(b[2] for b in boxes), max(b[3] for b in boxes))
    kit.rect(cell, "NWell", well[0], PMOS_BOTTOM - LEVELS[2][1] - 0.5, well[1], VDD_RAIL[1] + 0.62)

    # tie sources to the rails
    for device in chains:
        device.to_rail(vss_edge if device.kind == "n" else vdd_edge)
    kit.rect(cell, "Metal1", s3n.strips[0][0], vss_edge, s3n.strips[-1][1], s3n.bottom - 0.25)
    kit.rect(cell, "Metal1", s3p.strips[0][0], s3p.top + 0.25, s3p.strips[-1][1], vdd_edge)
    s1nw.strip_to(0, vss_edge)
    s2p.strip_to(2, vdd_edge)

    # double both rails on Metal2, leaving the VSS rail's right end to the passive links
    vss_strap = (LEFT + 0.3, VSS_RAIL[0] - 0.2, 37.6, VSS_RAIL[1] + 0.2)
    vdd_strap = (well[0] + 0.9, VDD_RAIL[0] - 0.2, well[1] - 0.9, VDD_RAIL[1] + 0.2)
    for strap, rail in ((vss_strap, VSS_RAIL), (vdd_strap, VDD_RAIL)):
        kit.rect(cell, "Metal2", *strap)
        kit.cut_array(cell, "Via1", strap[0] + 0.3, rail[0] + 0.15, strap[2] - 0.3, rail[1] - 0.15)

    # join the GATE drains of stage 3 into plates and link them across the channel
    s3n_plate = s3n.plate("GATE")
    s3p.plate("GATE")
    gate_link = (s3n_plate[0], NMOS_TOP - 0.1, s3n_plate[2], PMOS_BOTTOM + 0.1)
    kit.rect(cell, "Metal2", *gate_link)

    # tie the replica's gate to its drain, and its drain to the stage 3 plate on the rail side
    y1, y2 = rep.half(channel_side=False)
    rep.strip_vias(1, y1, y2)
    kit.rect(cell, "Metal2", s3n_plate[2] - 0.3, y1, rep.strip_center(1) + 0.15, y2)
    middle = rep.gate([0], 1, None, 0.0)
    drain = rep.strips[1]
    kit.rect(cell, "Metal1", rep.fingers[0][0] - 0.07, middle - 0.13, drain[1], middle + 0.13)
    kit.rect(cell, "Metal1", drain[0], rep.top, drain[1], middle)

    # force pull-up resistor beside the replica, FORCE_UP at the channel end, GATE at the rail end
    resistor = kit.pcell(layout, "rppd", w="2u", l="9u")
    ends = sorted(kit.shapes_um(resistor, "Metal1"), key=lambda box: box[1])
    resistor_x = rep.right + 0.8
    resistor_y = NMOS_TOP - ends[1][3]
    kit.place(cell, resistor, resistor_x, resistor_y)
    low, high = [(box[0] + resistor_x, box[1] + resistor_y, box[2] + resistor_x, box[3] + resistor_y)
                 for box in ends]
    kit.rect(cell, "Metal1", drain[0], low[1], low[0] + 0.1, low[3])
    force_up = (center(high), (high[1] + high[3]) / 2)
    via1(cell, *force_up)
    kit.rect(cell, "Metal2", force_up[0] - 0.15, high[1], force_up[0] + 0.15, high[3])
    pins = [("FORCE_UP", force_up[0], "bottom", high[1])]
    open_oxide(cell, shift_box(kit.bbox_um(resistor), resistor_x, resistor_y))

    # join the series nodes that a chain leaves on more than one strip
    for net, name in JOINS.items():
        device = nmos.get(name) or pmos[name]
        y1, y2 = device.half(channel_side=False)
        indices = device.strips_of(net)
        for index in indices:
            device.strip_vias(index, y1, y2)
        kit.rect(cell, "Metal2", device.strip_center(indices[0]) - 0.15, y1,
                 device.strip_center(indices[-1]) + 0.15, y2)

    # join the drains of stage 1's PMOS into a plate
    s1p = pmos["s1p"]
    s1p.plate("N1")
    s1p.pins.append(("N1", s1p.strip_center(1), "top", s1p.top))

    # gate bars and strip pins of every chain
    for device in chains:
        for fingers, level, via_strip, shift in GATES[device.name]:
            device.gate(fingers, level, via_strip, shift)
        if device is not s1p:
            device.strip_pins(joined=device.name in JOINS.values())

    # the turned devices: drains into the channel, gates beside them
    s1nw.strip_pin(1)
    s1nw.gate(0, 0.0, 0.4, pin=False)
    s2p.strip_pin(0)
    s2p.gate(0, 0.0, -0.4)
    s2p.gate(1, 0.55, 0.0)
    for device in chains + [s1nw, s2p]:
        pins += device.pins

    # draw the passives and their links into the channel
    landings, links = passives(cell, layout)
    pins += links
    route(cell, pins)

    # label the landings
    ports = {
        "VDD": ("Metal2", (vdd_strap[0], vdd_strap[1], vdd_strap[0] + 4.0, vdd_strap[3])),
        "VSS": ("Metal2", (vss_strap[0], vss_strap[1], vss_strap[0] + 4.0, vss_strap[3])),
        "RC": ("Metal2", landings["RC"]),
        "FORCE_HV": ("Metal2", landings["FORCE_HV"]),
        "GATE": ("Metal2", (gate_link[0], GATE_LANDING[0], gate_link[2], GATE_LANDING[1])),
    }
    for name, (metal, box) in ports.items():
        kit.label(cell, metal, center(box), (box[1] + box[3]) / 2, name, box)
    return cell, ports


def route(cell, pins):
    """Give each channel net a track, refuse touching columns, and draw columns and tracks."""
    nets = {}
    for net, x, side, far in pins:
        nets.setdefault(net, []).append((x, side, far))

    # a column from below must end under any column from above that it would touch
    below = {net: set() for net in nets}
    for low in [pin for pin in pins if pin[2] == "bottom"]:
        for high in [pin for pin in pins if pin[2] == "top"]:
            if low[0] != high[0] and abs(low[1] - high[1]) < COLUMN_WIDTH + COLUMN_SPACE:
                below[high[0]].add(low[0])

    # fill tracks from the bottom, left edge first, nets sharing a track where they do not overlap
    extent = {net: (min(x for x, _, _ in items), max(x for x, _, _ in items)) for net, items in nets.items()}
    track = {}
    remaining = sorted(nets, key=lambda net: extent[net][0])
    level = 0
    while remaining:
        done = set(track)
        reach = None
        for net in list(remaining):
            if not below[net] <= done:
                continue
            if reach is not None and extent[net][0] - 0.2 < reach + 0.2 + 0.25:
                continue
            track[net] = level
            reach = extent[net][1]
            remaining.remove(net)
        if reach is None:
            raise RuntimeError(f"channel columns block each other: {sorted(remaining)}")
        level += 1
    capacity = int((TRACK_TOP - TRACK_BOTTOM - TRACK_WIDTH) // TRACK_PITCH) + 1
    if level > capacity:
        raise RuntimeError(f"the channel needs {level} tracks and holds {capacity}")

    def track_center(net):
        return TRACK_BOTTOM + track[net] * TRACK_PITCH + TRACK_WIDTH / 2

    # refuse columns of different nets closer than the Metal2 space
    columns = []
    for net, x, side, far in pins:
        y1, y2 = sorted((far, track_center(net)))
        columns.append((net, (x - COLUMN_WIDTH / 2, y1 - 0.15, x + COLUMN_WIDTH / 2, y2 + 0.15)))
    for index, (net, box) in enumerate(columns):
        for other, other_box in columns[index + 1:]:
            if net != other and kit.distance(box, other_box) < COLUMN_SPACE - 1e-6:
                raise RuntimeError(f"channel columns of {net} and {other} touch at {box} and {other_box}")

    # draw the columns, bridging close ones of one net and giving them one track via
    vias = []
    for index, ((net, box), (_, x, _, _)) in enumerate(zip(columns, pins)):
        kit.rect(cell, "Metal2", *box)
        for other, other_box in columns[:index]:
            if other == net and kit.distance(box, other_box) < COLUMN_SPACE:
                low, high = max(box[1], other_box[1]), min(box[3], other_box[3])
                kit.rect(cell, "Metal2", min(box[0], other_box[0]), low, max(box[2], other_box[2]), high)
        if not any(other == net and abs(other_x - x) < COLUMN_WIDTH + COLUMN_SPACE for other, other_x in vias):
            via1(cell, x, track_center(net))
            vias.append((net, x))

    # draw the tracks
    for net, (low, high) in extent.items():
        y = track_center(net)
        kit.rect(cell, "Metal1", low - 0.2, y - TRACK_WIDTH / 2, high + 0.2, y + TRACK_WIDTH / 2)


def passives(cell, layout):
    """Delay resistor and capacitor below the VSS rail, with their landings and channel links."""
    resistor = kit.pcell(layout, "rppd", w="0.5u", l="35u", b="9")
    capacitor = kit.pcell(layout, "cmim", w="36u", l="36u")
    kit.place(cell, capacitor, CAPACITOR_X, CAPACITOR_Y)

    # mirror the resistor so that both ends face the VSS rail
    kit.place(cell, resistor, RESISTOR_X, RESISTOR_TOP, mirror=True)
    flip = pya.DTrans(0, True, RESISTOR_X, RESISTOR_TOP)
    ends = sorted(pya.DBox(*box).transformed(flip) for box in kit.shapes_um(resistor, "Metal1"))
    ends = {"DELAY": ends[0], "FORCE_HV": ends[1]}

    # lift both resistor ends onto Metal2 pads in the band
    pad_y = (BAND[0] + 0.2, BAND[0] + 1.2)
    pads = {}
    for net, end in ends.items():
        kit.rect(cell, "Metal1", end.left, end.bottom, end.right, pad_y[1])
        x = end.center().x
        pads[net] = (x - 0.5, pad_y[0], x + 0.5, pad_y[1])
        kit.via1_pad(cell, *pads[net])

    # lift DELAY to the top plate beside the capacitor
    top_stack = (CAPACITOR_X + 30.4, BAND[0], CAPACITOR_X + 33.4, BAND[1])
    kit.via_stack(cell, *top_stack, "Metal2", "TopMetal1")
    kit.rect(cell, "TopMetal1", top_stack[0], CAPACITOR_Y + 35.0, top_stack[2], top_stack[3])
    kit.rect(cell, "Metal2", top_stack[0], pad_y[0], pads["DELAY"][2], pad_y[1])

    # drop the bottom plate to the VSS rail
    bottom_stack = (CAPACITOR_X + 2.4, BAND[0], CAPACITOR_X + 5.4, BAND[1])
    kit.via_stack(cell, *bottom_stack, "Metal1", "Metal5")
    kit.rect(cell, "Metal5", bottom_stack[0], CAPACITOR_Y + 36.0, bottom_stack[2], bottom_stack[3])
    kit.rect(cell, "Metal1", bottom_stack[0], bottom_stack[1], bottom_stack[2], VSS_RAIL[0] + 0.5)

    # run DELAY and FORCE_HV up beside the NMOS row, with the FORCE_HV landing on the way
    links = [(net, center(pads[net]), "bottom", pad_y[0] + 0.15) for net in ("DELAY", "FORCE_HV")]
    force_x = center(pads["FORCE_HV"])
    landings = {"FORCE_HV": (force_x - 0.75, 46.0, force_x + 0.75, 47.5)}

    # bring RC down from its track to a landing below the weak stage 1 NMOS's gate
    landings["RC"] = (RC_X - 0.75, 46.0, RC_X + 0.75, 47.5)
    links.append(("RC", RC_X, "bottom", landings["RC"][3] - 0.15))
    for box in landings.values():
        kit.rect(cell, "Metal2", *box)
    return landings, links
