# Kit guard bands in the side strips

import pya

import kit
import rails

# FEOL bands of the kit's pad ring as its pad cells draw them at their edges
# (sg13g2_IOPadAnalog, sg13g2_IOPadIn, sg13g2_IOPadVss): (kind, NWell or pSD, Activ, Metal1, net),
# heights in um. An n-well band holds an N+ tie, a P+ band a P+ tie under the Substrate marker.
# The kit ties the band at 156.67 um to the core ground in its pad cells and leaves it open in
# its fillers. The cell leaves it open as the fillers do, because a tie in the cell would join
# VSSC to VSS through the substrate, and the neighbours' bands bring the core ground to it.
BANDS = [
    ("n", (5.38, 61.62), (6.0, 61.0), (6.0, 61.0), "VDD"),
    ("p", (64.82, 140.35), (65.0, 140.17), (65.0, 140.17), "VSS"),
    ("n", (147.73, 149.27), (148.35, 148.65), (148.35, 148.65), "VDD"),
    ("p", (156.67, 157.33), (156.85, 157.15), (156.855, 157.145), None),
    ("n", (166.23, 167.77), (166.85, 167.15), (166.855, 167.145), "VDDC"),
]

# Depths from the cell edge (um)
# NWell and pSD stop at the edge, because the kit's cells overhang theirs into the neighbour.
# The ties keep the kit's NWell enclosure (NW.e) and pSD enclosure from the edge.
NWELL = (0.0, 1.5)
N_TIE = (0.24, 1.26)
PSD = (0.0, 1.43)
P_TIE = (0.25, 1.25)
METAL1 = (0.0, 1.43)

# Metal2 ties into the rail stubs, as depth ranges from the edge (um)
# The outer lane keeps 0.42 um from a neighbour's tie 0.21 um inside its own edge, as the
# kit's pad cells place theirs. The inner lane stays below the VSS rail joins' Via2 at 128.5 um.
OUTER_LANE = (0.21, 0.51)
INNER_LANE = (0.80, 1.10)
PIECE = (0.21, 1.0)

# Tie of each band by its well or implant height: (lane, Metal2, Via1 and Via2 heights)
TIES = {
    (5.38, 61.62): (OUTER_LANE, (58.6, 67.9), (58.7, 60.95), (66.05, 67.85)),
    (64.82, 140.35): (INNER_LANE, (126.2, 127.95), (126.25, 127.9), (126.25, 127.9)),
    (147.73, 149.27): (OUTER_LANE, (117.2, 148.65), (148.35, 148.65), (117.25, 118.95)),
    (166.23, 167.77): (PIECE, (166.855, 167.145), (166.855, 167.145), (166.855, 167.145)),
}


def span(depth, side, width):
    """A depth range from one side edge as an x range, side 0 the left edge and 1 the right."""
    if side == 0:
        return depth
    return (width - depth[1], width - depth[0])


def cuts(cell, cut, x, y):
    """Fill a box with cuts that keep their enclosures inside it, narrowed to fit a small box; the count."""
    size, _, _, below, above = kit.CUT_RULES[cut]
    margin = max(below, above)
    if x[1] - x[0] < size + 2 * margin or y[1] - y[0] < size + 2 * margin:
        margin = (min(x[1] - x[0], y[1] - y[0]) - size) / 2
    return kit.cut_array(cell, cut, x[0] + margin, y[0] + margin, x[1] - margin, y[1] - margin)


def draw(top):
    """Draw every band in both side strips with its ties into the rail stubs."""
    cell = top.cell
    for side in (0, 1):
        for kind, well, activ, metal1, net in BANDS:
            # well or implant, tie and its Metal1
            if kind == "n":
                kit.rect(cell, "NWell", *_box(span(NWELL, side, top.width), well))
                tie = span(N_TIE, side, top.width)
            else:
                kit.rect(cell, "pSD", *_box(span(PSD, side, top.width), well))
                tie = span(P_TIE, side, top.width)
                kit.rect(cell, "Substrate", *_box(tie, activ))
            kit.rect(cell, "Activ", *_box(tie, activ))
            top.rect("Metal1", _box(span(METAL1, side, top.width), metal1), net)
            if cuts(cell, "Cont", (tie[0], tie[1]), (max(activ[0], metal1[0]), min(activ[1], metal1[1]))) == 0:
                raise RuntimeError(f"no contact fits the band at {well} um")

            # Metal2 tie up into the rail stub of the band's net
            if net is None:
                continue
            lane, metal2, via1, via2 = TIES[well]
            x = span(lane, side, top.width)
            top.rect("Metal2", _box(x, metal2), net)
            cuts(cell, "Via1", x, via1)
            cuts(cell, "Via2", x, via2)


def _box(x, y):
    return (x[0], y[0], x[1], y[1])


def check(top):
    """Refuse a band that does not reach its own rail stub, or reaches another net's, through the drawn metal."""
    layout = top.layout
    for side in (0, 1):
        window = rails.region(_box(span((0.0, top.stub + 1.0), side, top.width), (0.0, rails.HEIGHT)))
        drawn = {name: pya.Region(top.cell.begin_shapes_rec(kit.layer(layout, name))).merged() & window
                 for name in ("Metal1", "Via1", "Metal2", "Via2", "Metal3")}
        stubs = {net: piece & window for (net, metal), piece in top.rail.items() if metal == "Metal3"}
        for _, well, _, metal1, net in BANDS:
            start = drawn["Metal1"].interacting(rails.region(_box(span(METAL1, side, top.width), metal1)))
            reached = _flood(drawn, start)
            found = {name for name, stub in stubs.items() if not stub.interacting(reached).is_empty()}
            if found != ({net} if net else set()):
                where = "left" if side == 0 else "right"
                raise RuntimeError(f"the band at {well} um on the {where} edge reaches the rails of "
                                   f"{sorted(found) or 'no net'}, not {net or 'none'}")


def _flood(drawn, start):
    """Metal3 joined to a Metal1 start through the drawn Via1, Metal2 and Via2."""
    net = {"Metal1": start, "Metal2": pya.Region(), "Metal3": pya.Region()}
    order = [("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3")]
    grown = True
    while grown:
        grown = False
        for lower, cut, upper in order:
            for source, target in ((lower, upper), (upper, lower)):
                joined = drawn[cut].interacting(net[source])
                more = drawn[target].interacting(joined) + net[target]
                more.merge()
                if more.area() != net[target].area():
                    net[target] = more
                    grown = True
    return net["Metal3"]
