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
NMOS_TOP = 54.5
PMOS_BOTTOM = 60.2
VDD_RAIL = (76.2, 77.2)
LEFT = -1.0
RIGHT = 46.0

# Channel: Metal1 tracks across, Metal2 columns up and down
TRACK_BOTTOM = NMOS_TOP + 0.75
TRACK_PITCH = 0.55
TRACK_WIDTH = 0.3
COLUMN_WIDTH = 0.3
COLUMN_SPACE = 0.25
TRACKS = {"FORCE_HV": 0, "DELAYED": 1, "N2": 2, "DELAY_N": 2, "DELAY": 3,
          "FORCE_B": 4, "PULSE": 5, "RC": 6, "N1": 7}

# Transistors: instance, total width (um), fingers, Activ left edge (um),
# nets of the even and the odd Metal1 strips, gate net
NMOS = [
    ("s3n", 60, 6, 0.0, "VSS", "GATE", "N2"),
    ("s2na", 10, 1, 7.0, "VSS", "N2", "N1"),
    ("s2nb", 10, 1, 9.13, "VSS", "N2", "PULSE"),
    ("s1n", 2, 1, 11.26, "VSS", "N1", "RC"),
    ("pna", 2, 1, 13.39, "VSS", "PULSE", "FORCE_B"),
    ("pnb", 2, 1, 15.52, "VSS", "PULSE", "DELAYED"),
    ("fin", 1, 1, 17.65, "VSS", "FORCE_B", "FORCE_HV"),
    ("d3b", 2, 1, 19.78, "VSS", "HOLD", "FORCE_HV"),
    ("d3a", 2, 1, 21.91, "HOLD", "DELAY_N", "DELAYED"),
    ("d2n", 1, 1, 24.04, "VSS", "DELAYED", "DELAY_N"),
    ("d1n", 4, 1, 26.17, "VSS", "DELAY_N", "DELAY"),
]
PMOS = [
    ("s3p", 240, 24, 0.0, "VDD", "GATE", "N2"),
    ("s2pb", 30, 2, 20.0, "N2", "N2A", "N1"),
    ("s2pa", 30, 2, 22.86, "VDD", "N2A", "PULSE"),
    ("s1p", 6, 1, 25.72, "VDD", "N1", "RC"),
    ("ppb", 8, 1, 27.8, "PULSE", "PULSEA", "DELAYED"),
    ("ppa", 8, 1, 29.88, "PULSEA", "VDD", "FORCE_B"),
    ("fip", 8, 1, 31.96, "VDD", "FORCE_B", "FORCE_HV"),
    ("d2p", 3, 1, 34.04, "VDD", "DELAYED", "DELAY_N"),
    ("d1p", 1, 1, 36.12, "VDD", "DELAY_N", "DELAY"),
]
LENGTH = {"n": 0.45, "p": 0.4}

# Strip under each gate via where it is not strip 0, kept clear of the drain columns
GATE_VIA = {"s2pb": 2, "ppb": 1, "ppa": 1}

# Nets joined inside a row rather than through the channel
LOCAL = {"GATE", "HOLD", "N2A", "PULSEA"}


def center(box):
    return (box[0] + box[2]) / 2


def track_center(net):
    return TRACK_BOTTOM + TRACKS[net] * TRACK_PITCH + TRACK_WIDTH / 2


def via1(cell, x, y):
    kit.rect(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


class Mos:
    """One placed nmosHV or pmosHV with its strips and gates in cell coordinates."""

    def __init__(self, cell, kind, name, width, fingers, x, even, odd, gate):
        pcell_name = "nmosHV" if kind == "n" else "pmosHV"
        device = kit.pcell(cell.layout(), pcell_name, w=f"{width}u", l=f"{LENGTH[kind]}u", ng=fingers)
        finger = width / fingers
        y = NMOS_TOP - finger if kind == "n" else PMOS_BOTTOM
        kit.place(cell, device, x, y)
        self.cell = cell
        self.kind = kind
        self.name = name
        self.gate = gate
        self.bottom = y
        self.top = y + finger
        self.strips = sorted((box[0] + x, box[2] + x) for box in kit.shapes_um(device, "Metal1"))
        self.gates = sorted((box[0] + x, box[2] + x) for box in kit.shapes_um(device, "GatPoly"))
        self.nets = [odd if index % 2 else even for index in range(len(self.strips))]
        self.thick_oxide = [(box[0] + x, box[1] + y, box[2] + x, box[3] + y)
                            for box in kit.shapes_um(device, "ThickGateOx")]

    def strip_center(self, index):
        return sum(self.strips[index]) / 2

    def strips_of(self, net):
        return [index for index, name in enumerate(self.nets) if name == net]

    def gate_y(self):
        return self.top + 0.355 if self.kind == "n" else self.bottom - 0.355

    def gate_bar(self, via_x=None, reach=None):
        """Poly bar on the channel side of all fingers, a contact on each, and Metal1 over them."""
        cell = self.cell
        if self.kind == "n":
            poly = (self.top + 0.18, self.top + 0.53)
        else:
            poly = (self.bottom - 0.53, self.bottom - 0.18)
        left = self.gates[0][0] - 0.07
        right = self.gates[-1][1] + 0.07
        kit.rect(cell, "GatPoly", left, poly[0], right, poly[1])
        middle = self.gate_y()
        for x1, x2 in self.gates:
            x = (x1 + x2) / 2
            kit.rect(cell, "Cont", x - 0.08, middle - 0.08, x + 0.08, middle + 0.08)
        for x in (via_x, reach):
            if x is not None:
                left, right = min(left, x - 0.15), max(right, x + 0.15)
        kit.rect(cell, "Metal1", left, middle - 0.13, right, middle + 0.13)
        if via_x is not None:
            via1(cell, via_x, middle)
            kit.rect(cell, "Metal2", via_x - 0.15, middle - 0.15, via_x + 0.15, middle + 0.15)

    def strip_vias(self, index, y1=None, y2=None):
        """Widen one strip for Via1 and fill it with a column of cuts under Metal2."""
        x = self.strip_center(index)
        y1 = self.bottom if y1 is None else y1
        y2 = self.top if y2 is None else y2
        kit.rect(self.cell, "Metal1", x - 0.145, y1, x + 0.145, y2)
        kit.cut_array(self.cell, "Via1", x - 0.095, y1 + 0.05, x + 0.095, y2 - 0.05)
        kit.rect(self.cell, "Metal2", x - 0.15, y1, x + 0.15, y2)

    def to_rail(self, net, rail_edge):
        for index in self.strips_of(net):
            x1, x2 = self.strips[index]
            if self.kind == "n":
                kit.rect(self.cell, "Metal1", x1, rail_edge, x2, self.bottom)
            else:
                kit.rect(self.cell, "Metal1", x1, self.top, x2, rail_edge)


def draw(layout):
    cell = layout.create_cell("driver")

    # place the transistors
    nmos = {row[0]: Mos(cell, "n", *row) for row in NMOS}
    pmos = {row[0]: Mos(cell, "p", *row) for row in PMOS}
    s3n, s3p = nmos["s3n"], pmos["s3p"]

    # place the substrate and n-well ties
    vss_tap = kit.tap_strip(layout, "ptap1", RIGHT - LEFT, VSS_RAIL[1] - VSS_RAIL[0])
    kit.place(cell, vss_tap, LEFT, VSS_RAIL[0])
    well = (LEFT, pmos["d1p"].strips[-1][1] + 1.2)
    vdd_tap = kit.tap_strip(layout, "ntap1", well[1] - well[0] - 1.24, VDD_RAIL[1] - VDD_RAIL[0])
    kit.place(cell, vdd_tap, well[0] + 0.62, VDD_RAIL[0])
    vss_edge = VSS_RAIL[0] + 0.1
    vdd_edge = VDD_RAIL[1] - 0.1

    # cover each row with one thick-oxide area and the PMOS row with one n-well
    boxes = [box for device in nmos.values() for box in device.thick_oxide]
    kit.rect(cell, "ThickGateOx", min(b[0] for b in boxes), min(b[1] for b in boxes),
             max(b[2] for b in boxes), NMOS_TOP + 0.8)
    boxes = [box for device in pmos.values() for box in device.thick_oxide]
    kit.rect(cell, "ThickGateOx", min(b[0] for b in boxes), PMOS_BOTTOM - 0.8,
             max(b[2] for b in boxes), max(b[3] for b in boxes))
    kit.rect(cell, "NWell", well[0], PMOS_BOTTOM - 1.0, well[1], VDD_RAIL[1] + 0.62)

    # tie sources to the rails
    for device in nmos.values():
        device.to_rail("VSS", vss_edge)
    for device in pmos.values():
        device.to_rail("VDD", vdd_edge)
    kit.rect(cell, "Metal1", s3n.strips[0][0], vss_edge, s3n.strips[-1][1], s3n.bottom - 0.25)
    kit.rect(cell, "Metal1", s3p.strips[0][0], s3p.top + 0.25, s3p.strips[-1][1], vdd_edge)

    # double both rails on Metal2, leaving the VSS rail's right end to the passive links
    vss_strap = (LEFT + 0.3, VSS_RAIL[0] - 0.2, 37.6, VSS_RAIL[1] + 0.2)
    vdd_strap = (well[0] + 0.9, VDD_RAIL[0] - 0.2, well[1] - 0.9, VDD_RAIL[1] + 0.2)
    for strap, rail in ((vss_strap, VSS_RAIL), (vdd_strap, VDD_RAIL)):
        kit.rect(cell, "Metal2", *strap)
        kit.cut_array(cell, "Via1", strap[0] + 0.3, rail[0] + 0.15, strap[2] - 0.3, rail[1] - 0.15)

    # join the GATE drains of stage 3 into plates and link them across the channel
    for device in (s3n, s3p):
        drains = device.strips_of("GATE")
        for index in drains:
            device.strip_vias(index)
        kit.rect(cell, "Metal2", device.strip_center(drains[0]) - 0.15, device.bottom,
                 device.strip_center(drains[-1]) + 0.15, device.top)
    gate_link = (s3n.strip_center(1) - 0.15, NMOS_TOP, s3n.strip_center(5) + 0.15, PMOS_BOTTOM)
    kit.rect(cell, "Metal2", *gate_link)

    # join the stage 3 gate bars with Metal1 beside the GATE link
    n2_x = (5.7, 6.2)
    s3n.gate_bar(reach=n2_x[1] - 0.15)
    s3p.gate_bar()
    kit.rect(cell, "Metal1", n2_x[0], s3n.gate_y() - 0.13, n2_x[1], s3p.gate_y() + 0.13)

    # bridge HOLD below the NMOS pair and PULSEA above the PMOS pair
    for left, right, y, end in ((nmos["d3b"], nmos["d3a"], nmos["d3b"].bottom - 0.4, nmos["d3b"].bottom),
                                (pmos["ppb"], pmos["ppa"], pmos["ppb"].top + 0.4, pmos["ppb"].top)):
        kit.rect(cell, "Metal1", left.strips[1][0], y - 0.15, right.strips[0][1], y + 0.15)
        for strip in (left.strips[1], right.strips[0]):
            kit.rect(cell, "Metal1", strip[0], min(y, end), strip[1], max(y, end))

    # join N2 on the lower half of s2pb and N2A across the upper halves of both stage 2 PMOS
    s2pb, s2pa = pmos["s2pb"], pmos["s2pa"]
    lower = (PMOS_BOTTOM + 0.3, PMOS_BOTTOM + 7.0)
    upper = (PMOS_BOTTOM + 8.0, s2pb.top - 0.3)
    for index in (0, 2):
        s2pb.strip_vias(index, *lower)
    kit.rect(cell, "Metal2", s2pb.strip_center(0) - 0.15, lower[0], s2pb.strip_center(2) + 0.15, lower[1])
    for device in (s2pb, s2pa):
        device.strip_vias(1, *upper)
    kit.rect(cell, "Metal2", s2pb.strip_center(1) - 0.15, upper[0], s2pa.strip_center(1) + 0.15, upper[1])

    # collect channel pins as net, x, side and the column end away from the channel
    pins = []
    for device in list(nmos.values()) + list(pmos.values()):
        if device in (s3n, s3p):
            continue
        side = "bottom" if device.kind == "n" else "top"
        rail = "VSS" if device.kind == "n" else "VDD"
        for net in dict.fromkeys(device.nets):
            if net in LOCAL or net == rail:
                continue
            index = device.strips_of(net)[0]
            if device is s2pb:
                far = lower[0]
            else:
                device.strip_vias(index)
                far = device.bottom if device.kind == "n" else device.top
            pins.append((net, device.strip_center(index), side, far))
        via_x = device.strip_center(GATE_VIA.get(device.name, 0))
        device.gate_bar(via_x=via_x)
        pins.append((device.gate, via_x, side, device.gate_y()))

    # draw the passives and their links into the channel
    landings, links = passives(cell, layout)
    pins += links

    # refuse Metal2 columns from opposite sides that would touch
    def span(pin):
        return sorted((pin[3], track_center(pin[0])))

    for low in [pin for pin in pins if pin[2] == "bottom"]:
        for high in [pin for pin in pins if pin[2] == "top"]:
            if low[0] == high[0] or abs(low[1] - high[1]) >= COLUMN_WIDTH + COLUMN_SPACE:
                continue
            if span(low)[1] + COLUMN_WIDTH + COLUMN_SPACE > span(high)[0]:
                raise RuntimeError(f"channel columns collide: {low} and {high}")

    # draw the columns with their track vias, then the tracks
    extent = {"N2": (n2_x[0] + 0.2, n2_x[0] + 0.2)}
    for net, x, side, far in pins:
        y1, y2 = sorted((far, track_center(net)))
        kit.rect(cell, "Metal2", x - COLUMN_WIDTH / 2, y1 - 0.15, x + COLUMN_WIDTH / 2, y2 + 0.15)
        via1(cell, x, track_center(net))
        low, high = extent.get(net, (x, x))
        extent[net] = (min(low, x), max(high, x))
    for net, (low, high) in extent.items():
        y = track_center(net)
        kit.rect(cell, "Metal1", low - 0.2, y - TRACK_WIDTH / 2, high + 0.2, y + TRACK_WIDTH / 2)

    # label the landings
    ports = {
        "VDD": ("Metal2", (vdd_strap[0], vdd_strap[1], vdd_strap[0] + 4.0, vdd_strap[3])),
        "VSS": ("Metal2", (vss_strap[0], vss_strap[1], vss_strap[0] + 4.0, vss_strap[3])),
        "RC": ("Metal2", landings["RC"]),
        "FORCE_HV": ("Metal2", landings["FORCE_HV"]),
        "GATE": ("Metal2", (gate_link[0], NMOS_TOP + 0.5, gate_link[2], PMOS_BOTTOM - 0.5)),
    }
    for name, (metal, box) in ports.items():
        kit.label(cell, metal, center(box), (box[1] + box[3]) / 2, name, box)
    return cell, ports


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

    # bring RC down from its track to a landing beside the NMOS row
    rc_x = 29.5
    landings["RC"] = (rc_x - 0.75, 46.0, rc_x + 0.75, 47.5)
    links.append(("RC", rc_x, "bottom", landings["RC"][3] - 0.15))
    for box in landings.values():
        kit.rect(cell, "Metal2", *box)
    return landings, links
