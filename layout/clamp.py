# Rail clamp array

import sys

import kit

# Unit device, as in cells/clamp.spice
UNIT = {"w": "100u", "l": "0.5u", "ng": 10}
COLUMNS = 15
ROWS = 2

# Unit pitch
PITCH_X = 9.5
PITCH_Y = 12.0

# Source and drain strap widths
STRIP_METAL1 = 0.29
STRIP_METAL2 = 0.44

# Gate feed, in um beyond the Activ edge
POLY_BAR = (0.10, 0.46)
GATE_CONTACT = (0.22, 0.38)
GATE_METAL1 = (0.20, 0.82)
GATE_VIA1 = (0.53, 0.72)
GATE_LINE = (0.40, 1.40)
GATE_BAR = 1.5
GATE_BAR_GAP = 0.9

# Metal3 to Metal5 bands over each row, bottom to top
BAND_NETS = ["VSS_CLAMP", "VDD", "VSS_CLAMP", "VDD"]
BAND_GAP = 0.24

# TopMetal1 stripes, one source and one drain stripe per column
STRIPE = 3.1
STRIPE_GAP = 1.65
STRIPE_OVERHANG = 0.4
DRAIN_STRIPE_DROP = 0.36
SPINE_GAP = 1.7
SPINE_HEIGHT = 9.5

# TopMetal2 plate and the two bus landings
PLATE_DROP = 0.2
PLATE_OVERHANG = 1.5
LANDING_VDD = 4.0
LANDING_VSS_CLAMP = 5.0

# Widest top metal without slits (Slt.c)
SLIT_FREE = 30.0

# Substrate tie ring
RING = 1.4
RING_GAP = 0.7

# Counted bus resistance at 27 C, filled by draw()
BUS = {}
GATE_LANDINGS = []


def ohm_per_um(*layers):
    """Resistance per um of metals in parallel, each given as (metal, width)."""
    return 1.0 / sum(width / kit.SHEET[metal] for metal, width in layers)


def tapped_ohm(resistance_per_um, span, taps):
    """Resistance of a line that takes its current evenly along span and meets the next level at taps.

    An end stretch is fed from one side and counts a third of its resistance, a stretch
    between taps is fed from both sides, and each counts by the square of its current share.
    """
    low, high = span
    length = high - low
    taps = sorted((max(low, a), min(high, b)) for a, b in taps)
    ends = [(low, taps[0][0]), (taps[-1][1], high)]
    inner = [(taps[k][1], taps[k + 1][0]) for k in range(len(taps) - 1)]
    total = 0.0
    for a, b in ends:
        piece = max(0.0, b - a)
        total += (piece / length) ** 2 * resistance_per_um * piece / 3
    for a, b in inner:
        piece = max(0.0, b - a)
        total += (piece / length) ** 2 * resistance_per_um * piece / 12
    return total


def effective_count(currents):
    """Number of equal lines that dissipate as these unequal ones do."""
    return sum(currents) ** 2 / sum(value * value for value in currents)


def overlap(box_a, box_b):
    x1, y1 = max(box_a[0], box_b[0]), max(box_a[1], box_b[1])
    x2, y2 = min(box_a[2], box_b[2]), min(box_a[3], box_b[3])
    return (x1, y1, x2, y2) if x2 > x1 and y2 > y1 else None


def row_bands(height):
    """Band intervals in y over one row of units, each with its net."""
    count = len(BAND_NETS)
    size = (height - (count - 1) * BAND_GAP) / count
    return [(round(k * (size + BAND_GAP), 3), round(k * (size + BAND_GAP) + size, 3), net)
            for k, net in enumerate(BAND_NETS)]


def gate_feed(cell, poly_x, x1, x2, top, sign):
    """Poly bar, contacts, Metal1 bar and a Via1 row beyond one end of the fingers."""

    def span(pair):
        a, b = top + sign * pair[0], top + sign * pair[1]
        return min(a, b), max(a, b)

    poly_low, poly_high = span(POLY_BAR)
    kit.rect(cell, "GatPoly", poly_x[0], poly_low, poly_x[1], poly_high)

    # place contacts every 0.44 um along the bar
    contact_low, contact_high = span(GATE_CONTACT)
    x = poly_x[0] + 0.17
    while x + 0.16 <= poly_x[1] - 0.17 + 1e-9:
        kit.rect(cell, "Cont", x, contact_low, x + 0.16, contact_high)
        x += 0.44

    metal_low, metal_high = span(GATE_METAL1)
    kit.rect(cell, "Metal1", x1, metal_low, x2, metal_high)
    via_low, via_high = span(GATE_VIA1)
    kit.cut_array(cell, "Via1", x1 + 0.1, via_low, x2 - 0.1, via_high)


def unit_cell(layout):
    """One nmosHV with its strips strapped to Metal2, Via2 into the bands and a gate feed at both ends."""
    device = kit.pcell(layout, "nmosHV", w=UNIT["w"], l=UNIT["l"], ng=UNIT["ng"])
    cell = layout.create_cell("clamp_unit")
    kit.place(cell, device)

    active = kit.bbox_um(device, "Activ")
    strips = sorted(kit.shapes_um(device, "Metal1"))
    fingers = sorted(kit.shapes_um(device, "GatPoly"))
    if len(strips) != UNIT["ng"] + 1 or len(fingers) != UNIT["ng"]:
        raise RuntimeError(f"nmosHV drew {len(strips)} strips and {len(fingers)} fingers")
    bands = row_bands(active[3] - active[1])
    info = {"active": active, "bands": bands, "strips": [], "via1": {}, "via2": {}}

    # strap every strip, even strips to the sources and odd ones to the drains
    for index, strip in enumerate(strips):
        net = "VSS_CLAMP" if index % 2 == 0 else "VDD"
        centre = (strip[0] + strip[2]) / 2
        low, high = strip[1], strip[3]
        kit.rect(cell, "Metal1", centre - STRIP_METAL1 / 2, low, centre + STRIP_METAL1 / 2, high)
        kit.rect(cell, "Metal2", centre - STRIP_METAL2 / 2, low, centre + STRIP_METAL2 / 2, high)
        via1 = kit.cut_array(cell, "Via1", centre - 0.095, low + 0.1, centre + 0.095, high - 0.1)
        info["via1"][net] = info["via1"].get(net, 0) + via1

        # drop Via2 where the strip crosses a band of its own net
        for band_low, band_high, band_net in bands:
            if band_net == net:
                via2 = kit.cut_array(cell, "Via2", centre - 0.17, band_low + 0.05,
                                     centre + 0.17, band_high - 0.05)
                info["via2"][net] = info["via2"].get(net, 0) + via2

        shared = 1 if index in (0, len(strips) - 1) else 2
        info["strips"].append((net, centre, shared))

    # feed the gate from both ends of the fingers
    poly_x = (fingers[0][0], fingers[-1][2])
    for top, sign in ((active[3], 1), (active[1], -1)):
        gate_feed(cell, poly_x, active[0] + 0.2, active[2] - 0.2, top, sign)
    return cell, info


def draw(layout):
    cell = layout.create_cell("clamp")
    unit, info = unit_cell(layout)
    active = info["active"]
    bands = info["bands"]

    # place the units in rows
    for row in range(ROWS):
        for column in range(COLUMNS):
            kit.place(cell, unit, column * PITCH_X, row * PITCH_Y)
    left = active[0]
    right = (COLUMNS - 1) * PITCH_X + active[2]
    bottom = active[1]
    top = (ROWS - 1) * PITCH_Y + active[3]

    # cover the array with one thick-oxide region, because the units' own are 0.13 um apart (TGO.e)
    kit.rect(cell, "ThickGateOx", left - 0.6, bottom - 1.0, right + 0.6, top + 1.0)

    # draw the Metal3 to Metal5 bands over each row
    band_left = left - 0.1
    band_right = right + 0.1
    band_boxes = []
    via3 = {}
    via4 = {}
    for row in range(ROWS):
        for low, high, net in bands:
            box = (band_left, row * PITCH_Y + low, band_right, row * PITCH_Y + high)
            counts = kit.via_stack(cell, *box, "Metal3", "Metal5")
            via3[net] = via3.get(net, 0) + counts["Via3"]
            via4[net] = via4.get(net, 0) + counts["Via4"]
            band_boxes.append((box, net))

    # run the GATE line on Metal2 below, between and above the rows, joined at both ends
    gate_lines = [(bottom - GATE_LINE[1], bottom - GATE_LINE[0])]
    for row in range(ROWS - 1):
        gate_lines.append((row * PITCH_Y + active[3] + GATE_LINE[0],
                           (row + 1) * PITCH_Y + active[1] - GATE_LINE[0]))
    gate_lines.append((top + GATE_LINE[0], top + GATE_LINE[1]))
    bar_left = (left - GATE_BAR_GAP - GATE_BAR, left - GATE_BAR_GAP)
    bar_right = (right + GATE_BAR_GAP, right + GATE_BAR_GAP + GATE_BAR)
    for low, high in gate_lines:
        kit.rect(cell, "Metal2", bar_left[0], low, bar_right[1], high)
    gate_bottom, gate_top = gate_lines[0][0], gate_lines[-1][1]
    for x1, x2 in (bar_left, bar_right):
        kit.rect(cell, "Metal2", x1, gate_bottom, x2, gate_top)

    # land GATE at each end of the array, beside the middle line
    middle = (gate_lines[len(gate_lines) // 2][0] + gate_lines[len(gate_lines) // 2][1]) / 2
    GATE_LANDINGS.clear()
    for x1, x2 in (bar_left, bar_right):
        box = (x1, middle - GATE_BAR / 2, x2, middle + GATE_BAR / 2)
        GATE_LANDINGS.append(tuple(round(value, 3) for value in box))

    # ring the block with substrate ties
    ring = (bar_left[0] - RING_GAP - RING, gate_bottom - RING_GAP - RING,
            bar_right[1] + RING_GAP + RING, gate_top + RING_GAP + RING)
    kit.tap_ring(cell, "ptap1", *ring, RING)

    # land VSS on the bottom ring strip
    vss_x = left + 5.0
    vss_landing = (vss_x - 0.6, ring[1] + 0.1, vss_x + 0.6, ring[1] + RING - 0.1)
    kit.rect(cell, "Metal2", *vss_landing)
    kit.cut_array(cell, "Via1", vss_landing[0] + 0.05, vss_landing[1] + 0.05,
                  vss_landing[2] - 0.05, vss_landing[3] - 0.05)

    # draw the TopMetal1 stripes, sources joined by the spine below the array
    drain_bottom = min(box[1] for box, net in band_boxes if net == "VDD") - DRAIN_STRIPE_DROP
    stripe_top = top + STRIPE_OVERHANG
    spine = (left - 0.5, drain_bottom - SPINE_GAP - SPINE_HEIGHT, right + 0.5, drain_bottom - SPINE_GAP)
    stripes = []
    for column in range(COLUMNS):
        x = left + column * PITCH_X
        stripes.append(((x, spine[1], x + STRIPE, stripe_top), "VSS_CLAMP"))
        x += STRIPE + STRIPE_GAP
        stripes.append(((x, drain_bottom, x + STRIPE, stripe_top), "VDD"))
    kit.rect(cell, "TopMetal1", *spine)
    for box, _ in stripes:
        kit.rect(cell, "TopMetal1", *box)

    # drop TopVia1 where a stripe crosses a band of its own net
    top_via1 = {}
    crossings = {}
    for stripe, net in stripes:
        for band, band_net in band_boxes:
            if band_net != net:
                continue
            inner = overlap((stripe[0] + 0.42, stripe[1] + 0.42, stripe[2] - 0.42, stripe[3] - 0.42),
                            (band[0] + 0.1, band[1] + 0.1, band[2] - 0.1, band[3] - 0.1))
            if inner:
                top_via1[net] = top_via1.get(net, 0) + kit.cut_array(cell, "TopVia1", *inner)
                crossings.setdefault(band, []).append((stripe[0], stripe[2]))

    # join the drain stripes to the TopMetal2 plate
    plate = (left - 0.5, drain_bottom - PLATE_DROP, right + 0.5, ring[3] + PLATE_OVERHANG)
    if min(plate[2] - plate[0], plate[3] - plate[1]) > SLIT_FREE:
        raise RuntimeError(f"TopMetal2 plate {plate} would need slits")
    kit.rect(cell, "TopMetal2", *plate)
    top_via2 = 0
    drain_vias = []
    for box, net in stripes:
        if net == "VDD":
            via_box = (box[0] + 0.5, box[1] + 0.5, box[2] - 0.5, box[3] - 0.5)
            top_via2 += kit.cut_array(cell, "TopVia2", *via_box)
            drain_vias.append(via_box)

    # label the landings, GATE at both ends
    ports = {
        "VDD": ("TopMetal2", (plate[0], plate[3] - LANDING_VDD, plate[2], plate[3])),
        "GATE": ("Metal2", GATE_LANDINGS[0]),
        "VSS_CLAMP": ("TopMetal1", (spine[0], spine[1], spine[2], spine[1] + LANDING_VSS_CLAMP)),
        "VSS": ("Metal2", vss_landing),
    }
    ports = {name: (metal, tuple(round(value, 3) for value in box)) for name, (metal, box) in ports.items()}
    for name, (metal, box) in ports.items():
        kit.label(cell, metal, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2, name, box)
    right_gate = GATE_LANDINGS[1]
    kit.label(cell, "Metal2", (right_gate[0] + right_gate[2]) / 2, (right_gate[1] + right_gate[3]) / 2,
              "GATE", right_gate)

    # count both buses from what was drawn
    geometry = {
        "info": info, "bands": band_boxes, "crossings": crossings, "stripes": stripes,
        "spine": spine, "plate": plate, "drain_vias": drain_vias,
        "via3": via3, "via4": via4, "top_via1": top_via1, "top_via2": top_via2,
        "landings": ports,
    }
    BUS.clear()
    BUS.update(count_buses(geometry))
    print(f"  clamp VDD bus {BUS['VDD']:.4f} ohm, VSS_CLAMP bus {BUS['VSS_CLAMP']:.4f} ohm at 27 C",
          file=sys.stderr)
    return cell, ports


def count_buses(geometry):
    """Resistance at 27 C of each bus, from its landing down to the device strips."""
    info = geometry["info"]
    units = ROWS * COLUMNS
    band_sheet = 1.0 / sum(1.0 / kit.SHEET[metal] for metal in ("Metal3", "Metal4", "Metal5"))
    active = info["active"]
    strip_span = (active[1], active[3])
    strip_ohm = ohm_per_um(("Metal1", STRIP_METAL1), ("Metal2", STRIP_METAL2))
    result = {}
    for net in ("VDD", "VSS_CLAMP"):
        parts = {}

        # top metal from the landing to the stripes
        landing = geometry["landings"][net][1]
        if net == "VDD":
            plate = geometry["plate"]
            width = plate[2] - plate[0]
            via_low = min(box[1] for box in geometry["drain_vias"])
            via_high = max(box[3] for box in geometry["drain_vias"])
            parts["TopMetal2 landing to vias"] = kit.wire_ohm("TopMetal2", max(0.0, landing[1] - via_high), width)
            parts["TopMetal2 over vias"] = kit.wire_ohm("TopMetal2", via_high - via_low, width) / 3
            parts["TopVia2"] = kit.cut_ohm("TopVia2", geometry["top_via2"])
            stripe_taps = [(box[1], box[3]) for box, band_net in geometry["bands"] if band_net == net]
            drains = [box for box, stripe_net in geometry["stripes"] if stripe_net == net]
            per_stripe = tapped_ohm(kit.SHEET["TopMetal1"] / STRIPE, (via_low, via_high), stripe_taps)
            parts["TopMetal1 stripes"] = per_stripe / len(drains)
        else:
            spine = geometry["spine"]
            parts["TopMetal1 spine"] = kit.wire_ohm("TopMetal1", spine[3] - landing[3], spine[2] - spine[0])
            sources = [box for box, stripe_net in geometry["stripes"] if stripe_net == net]
            reach = max(box[3] for box, band_net in geometry["bands"] if band_net == net)
            per_stripe = kit.wire_ohm("TopMetal1", reach - spine[3], STRIPE) / 3
            parts["TopMetal1 stripes"] = per_stripe / len(sources)
        parts["TopVia1"] = kit.cut_ohm("TopVia1", geometry["top_via1"][net])

        # bands along the rows, fed at the stripe crossings
        bands = [box for box, band_net in geometry["bands"] if band_net == net]
        band_ohm = 0.0
        for box in bands:
            per_um = band_sheet / (box[3] - box[1])
            band_ohm += tapped_ohm(per_um, (box[0], box[2]), geometry["crossings"][box])
        parts["Metal3 to Metal5 bands"] = band_ohm / len(bands) ** 2
        parts["Via4"] = kit.cut_ohm("Via4", geometry["via4"][net])
        parts["Via3"] = kit.cut_ohm("Via3", geometry["via3"][net])
        parts["Via2"] = kit.cut_ohm("Via2", info["via2"][net] * units)

        # strapped strips, fed at the bands of their net
        strip_taps = [(low, high) for low, high, band_net in info["bands"] if band_net == net]
        shares = [shared for strip_net, _, shared in info["strips"] if strip_net == net] * units
        parts["Metal1 and Metal2 strips"] = tapped_ohm(strip_ohm, strip_span, strip_taps) / effective_count(shares)
        parts["Via1"] = kit.cut_ohm("Via1", info["via1"][net] * units)

        result[net] = sum(parts.values())
        result[net + " parts"] = parts
    return result


def bus_resistance():
    """Counted resistance at 27 C of the VDD and VSS_CLAMP buses, in ohm."""
    if not BUS:
        draw(kit.new_layout())
    return {"VDD": BUS["VDD"], "VSS_CLAMP": BUS["VSS_CLAMP"]}
