# Force bit level shifter

import kit

# name, kind, (w, l, ng), x, gate net, drain net, source net
DEVICES = [
    ("xinn", "nmosHV", (2.0, 0.45, 1), 0.0, "FORCE", "FORCE_B", "VSSC"),
    ("xn1", "nmosHV", (10.0, 0.45, 1), 4.0, "FORCE", "FORCE_HV_B", "VSS"),
    ("xn2", "nmosHV", (20.0, 0.45, 1), 8.0, "FORCE_B", "FORCE_HV", "VSS"),
    ("xp1", "pmosHV", (1.0, 0.5, 1), 11.0, "FORCE_HV", "FORCE_HV_B", "VDD"),
    ("xp2", "pmosHV", (1.0, 0.5, 1), 15.0, "FORCE_HV_B", "FORCE_HV", "VDD"),
    ("xinp", "pmosHV", (4.0, 0.4, 1), 24.5, "FORCE", "FORCE_B", "VDDC"),
]

# Metal3 tracks above the devices
TRACKS = {"FORCE": 22.0, "FORCE_B": 23.0, "FORCE_HV_B": 24.0, "FORCE_HV": 25.0}
TRACK_LEFT, TRACK_RIGHT = -1.0, 37.0
STUB = 0.4

# taps: x of the strip, bottom, top
PTAP = (-2.5, -2.47, 29.0)
NTAP_VDD = (19.0, -1.5, 29.0)
NTAP_VDDC = (28.0, -1.5, 6.0)

# Metal1 source bars: bottom, top
# The VSS bar runs below the others to pass under the input inverter's VSSC source.
SOURCE_BARS = {"VSS": (-2.35, -2.05), "VDD": (-1.3, -1.0), "VDDC": (-1.3, -1.0)}

# core ground: Via1 pad at the input inverter's source, Metal2 line along the bottom, landing
VSSC_PAD = (0.3, -1.75, 0.9, -1.3)
VSSC_LINE = (-2.5, -2.1)
VSSC_LANDING = (29.5, -2.5, 30.5, -1.5)

# power-up capacitors, 7 x 7 um: x, top plate net, bottom plate net
CAPS = [(2.0, "FORCE_HV", "VSS"), (22.2, "FORCE_HV_B", "VDD")]
CAP_Y = 27.0
LANDING_TOP = 55.0

# keepers in rows above the capacitors: name, kind, (w, l, ng), x, y
# The low keeper is four devices in series, from FORCE_HV in the bottom row to VSS in the top
# one, joined by Metal1 links at LINK_X on the left and by Metal2 on the right.
LOW_KEEPER = [
    ("xkeep_low1", "nmosHV", (0.3, 30.0, 1), 3.0, 37.5),
    ("xkeep_low2", "nmosHV", (0.3, 30.0, 1), 3.0, 40.5),
    ("xkeep_low3", "nmosHV", (0.3, 30.0, 1), 3.0, 43.5),
    ("xkeep_low4", "nmosHV", (0.3, 30.0, 1), 3.0, 46.5),
]
HIGH_KEEPER = ("xkeep_high", "pmosHV", (0.3, 30.0, 1), 4.0, 52.5)
LINK_X = 2.4
# tap strips of the keepers: left, right, bottom
KEEPER_PTAP = (-2.5, 34.0, 48.5)
KEEPER_NTAP = (3.5, 34.0, 50.5)


def stub(cell, x, bottom, net):
    """A Metal2 riser from bottom to a Metal3 track, with one Via2 at the track."""
    track = TRACKS[net]
    kit.rect(cell, "Metal2", x, bottom, x + STUB, track + STUB)
    kit.rect(cell, "Via2", x + 0.105, track + 0.105, x + 0.295, track + 0.295)


def draw(layout):
    cell = layout.create_cell("level_up")
    supplies = {"VSS": [], "VDD": [], "VDDC": [], "VSSC": []}

    # devices, each gate and drain rising to its track
    for _, kind, size, x, gate_net, drain_net, source_net in DEVICES:
        device, geometry = kit.mos(layout, kind, *size)
        kit.place(cell, device, x, 0)
        gate = geometry["gate"]
        kit.via1_pad(cell, x + gate[0], gate[1] - 0.02, x + gate[0] + STUB, gate[3] + 0.02)
        stub(cell, x + gate[0], gate[1], gate_net)
        odd = geometry["odd"]
        kit.rect(cell, "Metal2", x + odd[0], odd[1], x + 2.0 + STUB, odd[3])
        stub(cell, x + 2.0, odd[1], drain_net)
        supplies[source_net].append(x + geometry["even"][0])

    # tracks
    for y in TRACKS.values():
        kit.rect(cell, "Metal3", TRACK_LEFT, y, TRACK_RIGHT, y + STUB)

    # taps and wells
    for kind, (x, bottom, top) in [("ptap1", PTAP), ("ntap1", NTAP_VDD), ("ntap1", NTAP_VDDC)]:
        kit.place(cell, kit.tap_strip(layout, kind, 1.0, top - bottom), x, bottom)
    kit.rect(cell, "NWell", 11.0 - 0.62, NTAP_VDD[1] - 0.24, NTAP_VDD[0] + 1.24, NTAP_VDD[2] + 0.24)
    kit.rect(cell, "NWell", 24.5 - 0.62, NTAP_VDDC[1] - 0.24, NTAP_VDDC[0] + 1.24, NTAP_VDDC[2] + 0.24)

    # sources to their taps on Metal1
    taps = {"VSS": PTAP[0], "VDD": NTAP_VDD[0], "VDDC": NTAP_VDDC[0]}
    for net, (bottom, top) in SOURCE_BARS.items():
        strips = supplies[net]
        for x in strips:
            kit.rect(cell, "Metal1", x, bottom, x + 0.16, -1.0)
        ends = strips + [taps[net] + 0.21, taps[net] + 0.79]
        kit.rect(cell, "Metal1", min(ends), bottom, max(ends) + 0.16, top)

    # input inverter's source to the core ground landing
    # Draw no tie on VSSC. Extraction makes every substrate tie one net, so a VSSC tie would
    # short VSSC to VSS.
    source = supplies["VSSC"][0]
    kit.rect(cell, "Metal1", source, VSSC_PAD[1], VSSC_PAD[0], -1.0)
    kit.via1_pad(cell, *VSSC_PAD)
    kit.rect(cell, "Metal2", VSSC_PAD[0], VSSC_LINE[0], VSSC_PAD[2], VSSC_PAD[3])
    kit.rect(cell, "Metal2", VSSC_PAD[0], VSSC_LINE[0], VSSC_LANDING[2], VSSC_LINE[1])
    kit.rect(cell, "Metal2", *VSSC_LANDING)

    # capacitors, bottom plates on the taps, top plates to their tracks
    for x, top_net, bottom_net in CAPS:
        top, bottom = kit.mim_cap(cell, 7.0, 7.0, x, CAP_Y)
        tap_x = taps[bottom_net]
        kit.via1_pad(cell, tap_x, CAP_Y, tap_x + 1.0, CAP_Y + 2.0)
        kit.rect(cell, "Metal2", min(tap_x, bottom[0]), CAP_Y, max(tap_x + 1.0, bottom[2]), CAP_Y + 2.0)
        stub(cell, top[0] + 0.05, TRACKS[top_net], top_net)
        kit.rect(cell, "Metal2", top[0] + 0.05, TRACKS[top_net], top[0] + 0.05 + STUB, top[1] + 0.1)

    draw_keepers(layout, cell)

    # port landings, supplies on top and FORCE below
    risers = {"VSS": PTAP[0], "VDD": NTAP_VDD[0]}
    for net, x in risers.items():
        kit.rect(cell, "Metal2", x, CAP_Y, x + 1.0, LANDING_TOP)
    kit.rect(cell, "Metal2", TRACK_LEFT, -2.5, TRACK_LEFT + 1.0, 22.7)
    kit.rect(cell, "Via2", TRACK_LEFT + 0.4, TRACKS["FORCE"] + 0.105, TRACK_LEFT + 0.59, TRACKS["FORCE"] + 0.295)
    ports = {
        "FORCE": ("Metal2", (TRACK_LEFT, -2.5, TRACK_LEFT + 1.0, -1.5)),
        "FORCE_HV_B": ("Metal3", (34.0, 23.7, 35.0, 24.7)),
        "FORCE_HV": ("Metal3", (36.0, 24.7, 37.0, 25.7)),
        "VSS": ("Metal2", (PTAP[0], LANDING_TOP - 1.0, PTAP[0] + 1.0, LANDING_TOP)),
        "VDD": ("Metal2", (NTAP_VDD[0], LANDING_TOP - 1.0, NTAP_VDD[0] + 1.0, LANDING_TOP)),
        "VDDC": ("Metal2", (NTAP_VDDC[0], NTAP_VDDC[1], NTAP_VDDC[0] + 1.0, NTAP_VDDC[1] + 1.0)),
        "VSSC": ("Metal2", VSSC_LANDING),
    }
    for net in ("FORCE_HV_B", "FORCE_HV"):
        kit.rect(cell, "Metal3", *ports[net][1])
    kit.via1_pad(cell, *ports["VDDC"][1])
    kit.label_ports(cell, ports)
    return cell, ports


def draw_keepers(layout, cell):
    """The core-off keepers, their taps and their links to the tracks and the supply risers."""
    vss_x, vdd_x = PTAP[0], NTAP_VDD[0]

    # low keeper rows
    rows = []
    for _, kind, size, x, y in LOW_KEEPER:
        device, geometry = kit.mos(layout, kind, *size)
        kit.place(cell, device, x, y)
        gate = geometry["gate"]
        kit.via1_pad(cell, vdd_x, y + gate[1] - 0.02, vdd_x + 1.0, y + gate[3] + 0.02)
        rows.append((x, y, geometry))

    # link the series devices
    for lower, upper in ((rows[0], rows[1]), (rows[2], rows[3])):
        for x, y, geometry in (lower, upper):
            even = geometry["even"]
            kit.rect(cell, "Metal1", LINK_X, y + even[1], x + even[2], y + even[3])
        kit.rect(cell, "Metal1", LINK_X, lower[1] + lower[2]["even"][1], LINK_X + 0.3,
                 upper[1] + upper[2]["even"][3])
    x, y, geometry = rows[1]
    odd = geometry["odd"]
    kit.rect(cell, "Metal2", x + odd[0], y + odd[1], x + odd[2], rows[2][1] + odd[3])

    # drop FORCE_HV to its track
    x, y, geometry = rows[0]
    odd = geometry["odd"]
    track = TRACKS["FORCE_HV"]
    kit.rect(cell, "Metal2", x + odd[0], track, x + odd[2], y + odd[3])
    kit.rect(cell, "Via2", x + odd[0] + 0.05, track + 0.105, x + odd[0] + 0.24, track + 0.295)

    # substrate tie and VSS end
    left, right, bottom = KEEPER_PTAP
    kit.place(cell, kit.tap_strip(layout, "ptap1", right - left, 1.0), left, bottom)
    kit.via1_pad(cell, vss_x, bottom, vss_x + 1.0, bottom + 1.0)
    x, y, geometry = rows[3]
    odd = geometry["odd"]
    kit.rect(cell, "Metal2", x + odd[0], y + odd[1], x + odd[2], bottom + 0.95)
    kit.via1_pad(cell, x + odd[0], bottom + 0.05, x + odd[2], bottom + 0.95)

    # n-well tie on VDD
    left, right, bottom = KEEPER_NTAP
    kit.place(cell, kit.tap_strip(layout, "ntap1", right - left, 1.0), left, bottom)
    kit.via1_pad(cell, vdd_x, bottom + 0.05, vdd_x + 1.0, bottom + 0.95)

    # high keeper and its well
    _, kind, size, x, y = HIGH_KEEPER
    device, geometry = kit.mos(layout, kind, *size)
    kit.place(cell, device, x, y)
    box = kit.bbox_um(device, "NWell")
    kit.rect(cell, "NWell", left - 0.24, bottom - 0.24, x + box[2], y + box[3])
    even = geometry["even"]
    kit.rect(cell, "Metal1", x + even[0], bottom + 0.5, x + even[2], y + even[3])

    # gate to the VSS riser
    gate = geometry["gate"]
    kit.via1_pad(cell, x + gate[0], y + gate[1] - 0.02, x + gate[0] + STUB, y + gate[3] + 0.02)
    kit.rect(cell, "Metal2", vss_x, y + gate[1] - 0.02, x + gate[0] + STUB, y + gate[3] + 0.02)

    # drop FORCE_HV_B to its track
    odd = geometry["odd"]
    track = TRACKS["FORCE_HV_B"]
    kit.rect(cell, "Metal2", x + odd[0], track, x + odd[2], y + odd[3])
    kit.rect(cell, "Via2", x + odd[0] + 0.05, track + 0.105, x + odd[0] + 0.24, track + 0.295)
