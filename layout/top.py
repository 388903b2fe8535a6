# Haclamp whole cell on the kit's pad-ring site

import math
import sys

import pya

import bands
import kit
import level_up
import pad_diodes_esd
import rails
import tgate

HEIGHT = rails.HEIGHT

# side margins, clamp placement (um)
# The clamp array's width sets the cell's. Its TopMetal2 plate lands on the lower iovdd
# TopMetal2 rail (67.5 to 90) and its source spine on the VSS_CLAMP rail.
CLAMP_LEFT = 3.0
CLAMP_Y = 63.0
CORE_TRACK = 1.0
EDGE = 1.5

# Rail stubs at the side edges keep the kit's rectangles whole (um)
STUB = 2.0

# pad edge strip, the kit's pin rectangle and the lateral strip on Metal3 to TopMetal1
PAD_PIN = (5.0, 0.0, 75.0, 3.0)
STRIP_METALS = ("Metal3", "Metal4", "Metal5", "TopMetal1")
PAD_STRIP_TOP = 5.0
PAD_BLOCK_X = 4.0
PAD_BLOCK_Y = 4.0
TGATE_GAP = 2.0

# The lower rail metals keep clear of the pad plates, and the rail's lower edge keeps
# back from the pad strip, to hold PAD's wiring capacitance down (um).
PLATE_CLEARANCE = 1.5
RAIL_CUTBACK = 9.0

# The gate's n-well ring stack reaches above the ring for its strap's landing, the strap
# rises on TopMetal1 under the VSS rail's TopMetal2 and turns to TopMetal2 above it (um).
GATE_STACK_REACH = 2.0
GATE_STRAP = 8.0
GATE_SWITCH = (40.0, 50.0)

# The P+ diode's stack reaches this far above its tie ring, for TopVia1 and TopVia2 (um).
STACK_REACH = 2.0

# TopMetal2 straps from the pad-side VDD rings to the clamp's plate
VDD_STRAP = 10.0

# rail joins inside the cell: VSS rails (y), iovdd TopMetal2 bridges (x), core rail jogs
VSS_JOIN = (20.0, 130.0)
VDD_BRIDGES = (12.0, 76.0, 138.0)
BRIDGE = 6.0
JOG = 2.0

# inner band, left to right: detector, GATE channel, driver, level_up; level_down above the detector
INNER_Y = 92.0
DETECTOR_X = 2.0
GATE_CHANNEL = 1.0
CHANNEL_GAP = 1.0
LEVEL_UP_GAP = 2.5
LEVEL_UP_TOP = 161.0
LEVEL_DOWN_Y = 166.0
LEVEL_DOWN_X = 44.0
# width of the level shifter's Metal3 tracks
LEVEL_UP_TRACK = 0.4

# inner edge pins: Metal2 to the edge, a Metal3 piece above the core rail
PIN_M3 = (178.6, 180.0)

# smallest margin of a cut array inside its box (um)
CUT_MARGIN = 0.15

# Via fill between rail layers: a window of this width every PITCH um, and the stubs
FILL_WIDTH = 3.0
FILL_PITCH = 20.0

# stress current of the pad path sizing (A), the top of the HBM sweep
STRESS = 2.0

# Each pad path's current in the stress that loads it most
# The diodes' paths are sized for the whole stress. The gate's drain junctions carry no
# series resistance in the kit's models, so beside the antenna diodes the gate takes most of
# the pad current: at 2 A, 0.69 of it through the PMOS drains to VDD and 0.61 through the NMOS
# drains from VSS (pad_split's circuit with its source set to 2 A in each stress mode, extracted
# leaves, typical). Beside the kit's ESD diodes the same circuit gives the gate 0.82 to 0.90% in
# PS and 0.15% in NS at typical, slow and fast, rounded up here; PD and ND load the same
# junctions as PS and NS do.
P_DIODE_STRESS = "PS and PD modes: the whole stress, which the P+ diode is sized for"
N_DIODE_STRESS = "NS and ND modes: the whole stress, which the N+ diode is sized for"
GATE_SHARES = {
    "antenna": {"pad_tgate": (0.69, "PS and PD modes: the gate's PMOS drains take 0.69 of 2 A on the kit's models"),
                "pad_tgate_vss": (0.61, "NS and ND modes: the gate's NMOS drains take 0.61 of 2 A on the kit's models")},
    "esd": {"pad_tgate": (0.01, "PS and PD modes: the gate's PMOS drains take at most 0.9% of 2 A beside the "
                                "kit's ESD diodes, taken as 1%"),
            "pad_tgate_vss": (0.002, "NS and ND modes: the gate's NMOS drains take at most 0.15% of 2 A beside the "
                                     "kit's ESD diodes, taken as 0.2%")},
}


def gate_stress(top, path):
    """The gate path's current and the stress that sets it, for the variant's pad diodes."""
    share, why = GATE_SHARES["esd" if top.variant == "esd" else "antenna"][path]
    return share * STRESS, why


CLAMP_STRESS = "the clamp's whole current at the top of the HBM sweep"


def shift_box(box, x, y):
    return (box[0] + x, box[1] + y, box[2] + x, box[3] + y)


def grow(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


class Top:
    """The whole cell under assembly: placed blocks, nets of the drawn metal, stress paths."""

    def __init__(self, layout, blocks, width, variant):
        self.layout = layout
        self.cell = layout.create_cell("haclamp")
        self.blocks = blocks
        self.width = width
        self.trans = {}
        self.same = {}
        self.keepout = {}
        self.cuts_drawn = {}
        self.rail = {}
        self.paths = {}
        self.resistance = {}
        self.returns = {}
        self.straps = {}
        self.gate_ring = []
        self.gate_switch = None
        self.pins = []
        self.stub = STUB
        self.variant = variant
        self.esd = None
        self.branch = {}

    # placement
    def place(self, name, x, y, flip=False):
        cell, _ = self.blocks[name]
        trans = pya.DTrans(0, flip, x, y)
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))
        self.trans[name] = trans

    def map(self, name, box):
        trans = self.trans[name]
        a = trans * pya.DPoint(box[0], box[1])
        b = trans * pya.DPoint(box[2], box[3])
        return (min(a.x, b.x), min(a.y, b.y), max(a.x, b.x), max(a.y, b.y))

    def box(self, name):
        return self.map(name, kit.bbox_um(self.blocks[name][0]))

    def port(self, name, net):
        metal, box = self.blocks[name][1][net]
        return metal, self.map(name, box)

    # drawing with nets
    def rect(self, metal, box, net=None):
        box = (min(box[0], box[2]), min(box[1], box[3]), max(box[0], box[2]), max(box[1], box[3]))
        kit.rect(self.cell, metal, *box)
        if net is not None:
            self.same.setdefault((metal, net), pya.Region()).insert(rails.region(box))
        return box

    def avoid(self, metal, box):
        """Keep rails of every net off a box on one metal."""
        self.keepout.setdefault(metal, pya.Region()).insert(rails.region(box))

    def cuts(self, cut, box):
        # Arrays that meet at a box edge keep the large-array spacing between them.
        _, _, _, below, above = kit.CUT_RULES[cut]
        margin = max(below, above, CUT_MARGIN)
        count = kit.cut_array(self.cell, cut, box[0] + margin, box[1] + margin, box[2] - margin, box[3] - margin)
        self.cuts_drawn.setdefault(cut, pya.Region()).insert(rails.region(box))
        return count

    def stack(self, box, bottom, top, net, landing=None):
        """Metals above bottom up to top over a box, cuts at every level; the cut count per level.

        Where a landing is given, the lowest cuts stay inside it, because the bottom metal
        under the rest of the box may belong to another net.
        """
        low, high = kit.METALS.index(bottom), kit.METALS.index(top)
        for level in range(low + 1, high + 1):
            self.rect(kit.METALS[level], box, net)
        counts = {}
        for level in range(low, high):
            counts[kit.CUTS[level]] = self.cuts(kit.CUTS[level], landing if landing and level == low else box)
        return counts

    def label(self, metal, box, net):
        """Label a port of the cell with its pin name."""
        text = rails.PIN_NAMES[net]
        kit.label(self.cell, metal, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2, text, box)

    def tag(self, name, net, text):
        """Label an inner net in the top cell on its landing, for the benches that read it."""
        metal, box = self.port(name, net)
        self.rect(metal, box)
        kit.label(self.cell, metal, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2, text)

    # stress paths for the rule script
    def stress(self, path, current, why):
        """Name the stress that loads a path most and the current it carries in it."""
        entry = self.paths.setdefault(path, {"conductors": [], "cuts": []})
        entry["current_a"] = float(f"{current:.4g}")
        entry["stress"] = why

    def conductor(self, path, metal, line, current, why):
        self.paths.setdefault(path, {"conductors": [], "cuts": []})["conductors"].append(
            {"metal": metal, "line": [round(value, 3) for value in line], "current_a": float(f"{current:.4g}"),
             "why": why})

    def cut_group(self, path, cut, box, count, current, why, busiest=None):
        entry = {"cut": cut, "box": [round(value, 3) for value in box], "current_a": float(f"{current:.4g}"),
                 "count_drawn": count, "why": why}
        if busiest is not None:
            entry["busiest_cut_a"] = round(busiest, 5)
        self.paths.setdefault(path, {"conductors": [], "cuts": []})["cuts"].append(entry)

    def add_ohm(self, path, ohm):
        self.resistance[path] = self.resistance.get(path, 0.0) + ohm


def count_cuts(top, cut, box):
    """Cuts of one layer drawn inside a box, blocks included."""
    drawn = pya.Region(top.cell.begin_shapes_rec(kit.layer(top.layout, cut)))
    return (drawn & rails.region(box)).count()


def stack_ohm(counts):
    return sum(kit.cut_ohm(cut, count) for cut, count in counts.items())


def edge_strips(width):
    """The cell's two side strips where the rails keep the kit's rectangles, full height."""
    return rails.region((0.0, 0.0, STUB, HEIGHT)) + rails.region((width - STUB, 0.0, width, HEIGHT))


def record_shares(top, path, counts, why, current=STRESS):
    """Record cut arrays that share a current by count, {cut: [(box, count), ...]}; return the totals."""
    totals = {}
    for cut, items in counts.items():
        totals[cut] = sum(count for _, count in items)
        for box, count in items:
            if count:
                top.cut_group(path, cut, box, count, current * count / totals[cut], why)
    return totals


# ------------------------------------------------------------------ rails

def draw_rails(top):
    """Run every kit rail across the cell on its own layers, clear of other nets' metal."""
    width = top.width
    pieces = {}
    for net, metal, y1, y2 in rails.rails():
        band = rails.region((0.0, y1, width, y2))
        drawn = pya.Region(top.cell.begin_shapes_rec(kit.layer(top.layout, metal))).merged()
        foreign = drawn - top.same.get((metal, net), pya.Region())
        foreign += top.keepout.get(metal, pya.Region())
        clear = kit.um(rails.CLEARANCE[metal])
        blocked = foreign.sized(clear)
        stubs = rails.region((0.0, y1, STUB, y2)) + rails.region((width - STUB, y1, width, y2))
        if not (blocked & stubs).is_empty():
            raise RuntimeError(f"{metal} of another net comes within {rails.CLEARANCE[metal]} um of the "
                               f"{net} rail stub at the cell edge ({y1} to {y2} um)")
        half = kit.um(rails.SLIVER / 2)
        piece = (band - blocked).sized(-half).sized(half) & band
        piece += stubs
        pieces.setdefault((net, metal), pya.Region()).insert(piece)
    for piece in pieces.values():
        piece.merge()
    drop_floating(pieces, width)
    for (net, metal), piece in pieces.items():
        top.cell.shapes(kit.layer(top.layout, metal)).insert(piece)
        top.rail[(net, metal)] = piece

    # label each supply on its Metal3 stubs
    labelled = set()
    for net, metal, y1, y2 in rails.rails():
        if metal == "Metal3" and net not in labelled:
            top.label("Metal3", (0.0, y1, STUB, y2), net)
            labelled.add(net)

    # join each rail's layers at the stubs and in windows along the cell
    windows = edge_strips(width)
    x = STUB + FILL_PITCH / 2
    while x + FILL_WIDTH < width - STUB:
        windows += rails.region((x, 0.0, x + FILL_WIDTH, HEIGHT))
        x += FILL_PITCH
    for (net, metal), piece in pieces.items():
        if metal not in rails.CUT_ABOVE:
            continue
        above = kit.METALS[kit.METALS.index(metal) + 1]
        if (net, above) not in pieces:
            continue
        cut = rails.CUT_ABOVE[metal]
        overlap = piece & pieces[(net, above)]
        joint = (overlap & windows) + overlap.not_interacting(windows)
        drawn = pya.Region(top.cell.begin_shapes_rec(kit.layer(top.layout, cut)))
        joint -= (drawn + top.cuts_drawn.get(cut, pya.Region())).sized(kit.um(1.0))
        size, _, _, below, over = kit.CUT_RULES[cut]
        margin = max(below, over, CUT_MARGIN)
        for box in rails.boxes_of(joint):
            if min(box[2] - box[0], box[3] - box[1]) >= size + 2 * margin:
                kit.cut_array(top.cell, cut, box[0] + margin, box[1] + margin, box[2] - margin, box[3] - margin)


def drop_floating(pieces, width):
    """Keep only rail pieces joined to a side edge's stub through the layers of their own net."""
    edges = edge_strips(width)
    for net in {net for net, _ in pieces}:
        metals = [metal for metal in kit.METALS if (net, metal) in pieces]
        joined = {metal: pieces[(net, metal)].interacting(edges) for metal in metals}
        grown = True
        while grown:
            grown = False
            for index, metal in enumerate(metals):
                reach = pya.Region()
                for other in metals[max(0, index - 1):index + 2]:
                    if other != metal and abs(kit.METALS.index(other) - kit.METALS.index(metal)) == 1:
                        reach += joined[other]
                more = pieces[(net, metal)].interacting(reach & pieces[(net, metal)]) + joined[metal]
                more.merge()
                if more.count() != joined[metal].count() or more.area() != joined[metal].area():
                    joined[metal] = more
                    grown = True
        for metal in metals:
            pieces[(net, metal)] = joined[metal]


def rail_ohm(top, net, y1, y2, x1=0.0, x2=None, step=0.5):
    """Resistance of a rail along x, from one side edge to the other unless told, its layers in parallel."""
    x2 = top.width if x2 is None else x2
    total = 0.0
    x = x1
    while x < x2 - 1e-9:
        dx = min(step, x2 - x)
        slab = rails.region((x, y1, x + dx, y2))
        conductance = 0.0
        for (rail_net, metal), piece in top.rail.items():
            if rail_net != net:
                continue
            height = (piece & slab).area() * kit.DBU * kit.DBU / dx
            conductance += height / kit.SHEET[metal]
        if conductance <= 0.0:
            raise RuntimeError(f"the {net} rail between {y1} and {y2} um is cut through at x = {x:.1f} um")
        total += dx / conductance
        x += dx
    return total


# ------------------------------------------------------------------ stress current in the rails

# bands of the rails that the stress currents spread through (um): the outer VSS rail with
# room for its ring stacks, the VSS_CLAMP rail and both iovdd rails with the clamp's plate
RETURN_BAND = (6.5, 33.0)
RETURN_CLAMP_BAND = (34.0, 60.5)
VDD_BAND = (62.0, 120.0)

# length of a VDD strap's end inside the clamp's plate, where its current meets the rail (um)
STRAP_END = 2.0

# windows and metal sections that carry less than this share of a path's current go unlisted
LISTED_SHARE = 0.01


def report(spread, path, what):
    print(f"  {path}: {spread.total:g} A through {what}, {spread.resistance():.4f} ohm", file=sys.stderr)


def net_metals(top, net, window):
    """The net's metal from Metal3 up inside a window: its rail pieces and its own drawn shapes."""
    clip = rails.region(window)
    metals = {}
    for metal in kit.METALS[2:]:
        piece = top.rail.get((net, metal), pya.Region()) + top.same.get((metal, net), pya.Region())
        drawn = pya.Region(top.cell.begin_shapes_rec(kit.layer(top.layout, metal))) & clip
        metals[metal] = (piece & clip & drawn).merged()
    return metals


def net_cuts(top, metals):
    """The drawn cuts wholly inside two neighbouring metals of a net, by cut layer."""
    cuts = {}
    order = sorted(metals, key=kit.METALS.index)
    for lower, upper in zip(order, order[1:]):
        cut = kit.CUTS[kit.METALS.index(lower)]
        drawn = pya.Region(top.cell.begin_shapes_rec(kit.layer(top.layout, cut)))
        cuts[cut] = drawn.inside(metals[lower] & metals[upper])
    return cuts


def drawn_inside(top, name, reg):
    """Shapes of one drawn layer wholly inside a region, blocks included."""
    return pya.Region(top.cell.begin_shapes_rec(kit.layer(top.layout, name))).inside(reg)


def section_lines(spread, metal, where, axis=0, drawn=None):
    """Lines across the metal at a cell boundary, one for each polygon it crosses.

    Returns [(start, end, current, width)] along the line. A line spans its polygon's pieces
    so that it starts and ends outside the polygon, and splits where the gap between two
    pieces lies outside the polygon's hull, as the rule script measures a line's width. A
    line that reaches the window's edge is left out, because its metal goes on outside, and
    so is one whose width on the drawn metal (merged over every net) is not the net's own.
    """
    def point(along):
        return pya.Point(kit.um(where), kit.um(along)) if axis == 0 else pya.Point(kit.um(along), kit.um(where))

    def measured(start, end):
        """Width of the drawn polygon under the line's middle, or None where an end lies inside it."""
        middle = point((start + end) / 2)
        edge = pya.Edges([pya.Edge(point(start - 0.05), point(end + 0.05))])
        span = pya.Region(pya.Box(point(start - 0.05), point(end + 0.05)).enlarged(1, 1))
        crossed = list(drawn.interacting(span).each())
        under = ([polygon for polygon in crossed if polygon.inside(middle)] or
                 [polygon for polygon in crossed if pya.Polygon(list(polygon.each_point_hull())).inside(middle)])
        if len(under) != 1:
            return None
        hull = pya.Polygon(list(under[0].each_point_hull()))
        if any(hull.inside(point(end)) for end in (start - 0.05, end + 0.05)):
            return None
        return (edge & pya.Region(under[0])).length() * kit.DBU

    pieces = spread.section(metal, where, axis)
    lines = []
    for polygon in spread.metals[metal].each():
        hull = pya.Polygon(list(polygon.each_point_hull()))
        group = []
        for piece in pieces:
            if not polygon.inside(point((piece[0] + piece[1]) / 2)):
                continue
            if group and not hull.inside(point((group[-1][1] + piece[0]) / 2)):
                lines.append(group)
                group = []
            group.append(piece)
        if group:
            lines.append(group)
    low, high = spread.window[1 - axis], spread.window[3 - axis]
    found = []
    for group in lines:
        start, end = group[0][0], group[-1][1]
        width = sum(piece[1] - piece[0] for piece in group)
        if start <= low + 1e-6 or end >= high - 1e-6:
            continue
        if drawn is not None:
            real = measured(start, end)
            if real is None or abs(real - width) > 0.01 * width:
                continue
        found.append((start, end, sum(abs(piece[2]) for piece in group), width))
    return found


def record_spread(top, path, spread, why, split=None, axes=(0,), edges=False):
    """Record the windows and metal sections of a solved spread that carry a listed share of its current.

    For each metal and axis the busiest section is listed, on either side of split where
    one is given, and with edges the sections where the metal leaves the cell.
    """
    floor = LISTED_SHARE * spread.total
    for cut in spread.cuts:
        for box, count, current, busiest in spread.windows(cut):
            if current >= floor:
                top.cut_group(path, cut, box, count, current, f"{why}, the share the solve gives this array",
                              busiest)

    # busiest section of each metal, judged by current over width within the metal
    listed = set()
    for metal in spread.order:
        clip = rails.region(grow(spread.window, 1.0))
        drawn = (pya.Region(top.cell.begin_shapes_rec(kit.layer(top.layout, metal))) & clip).merged()
        for axis in axes:
            worst = {}
            places = spread.boundaries(axis)
            for where in places:
                side = "" if split is None else (" left of the feed" if where < split else " right of the feed")
                keys = [f"busiest section{side}"]
                if edges and where in (places[0], places[-1]):
                    keys.append("where it leaves the cell" + side.replace(" of the feed", ""))
                for start, end, current, width in section_lines(spread, metal, where, axis, drawn):
                    for key in keys:
                        if current >= floor and current / width > worst.get(key, (0.0,))[0]:
                            worst[key] = (current / width, where, start, end, current)
            for key, (_, where, start, end, current) in sorted(worst.items()):
                line = ((where, start - 0.05, where, end + 0.05) if axis == 0 else
                        (start - 0.05, where, end + 0.05, where))
                if (metal, line) not in listed:
                    listed.add((metal, line))
                    top.conductor(path, metal, line, current, f"{why}, {key} by the solve")


def ring_return(top, path, pieces, current, stress):
    """Stack a VSS ring from Metal2 to TopMetal1, so that it hands its current to every rail layer.

    The rail's share and resistance are found once the rails are drawn (count_returns).
    """
    for piece in pieces:
        top.stack(piece, "Metal2", "TopMetal1", "VSS", landing=piece)
    counts = {"Via1": [(piece, count_cuts(top, "Via1", piece)) for piece in pieces]}
    totals = record_shares(top, path, counts, "the ring's Via1 share its current by count", current)
    top.add_ohm(path, stack_ohm(totals))
    top.stress(path, current, stress)
    top.returns[path] = pieces


def count_returns(top):
    """Solve each VSS ring's current through the outer VSS rail to both side edges, and record it.

    The current enters the ring's Metal2 evenly at its Via1, and the rail's every layer at
    both side edges is the port, as the neighbouring kit cells continue it.
    """
    window = (0.0, RETURN_BAND[0], top.width, RETURN_BAND[1])
    for path, pieces in top.returns.items():
        ring = pya.Region()
        for piece in pieces:
            ring.insert(rails.region(piece))
        metals = net_metals(top, "VSS", window)
        metals["Metal2"] = ring.merged()
        via1 = drawn_inside(top, "Via1", metals["Metal2"])
        current = top.paths[path]["current_a"]
        spread = rails.Spread(metals, net_cuts(top, metals), [("Metal2", via1, current)], window)
        split = sum(piece[0] + piece[2] for piece in pieces) / (2 * len(pieces))
        record_spread(top, path, spread, "ring and rail to both side edges", split=split, edges=True)
        top.add_ohm(path, spread.resistance())
        report(spread, path, "its ring and the VSS rail")


def count_gate_ring(top):
    """Solve the gate's n-well ring current from its ties to the strap, and record it.

    The current enters the ring's Metal1 evenly at its contacts and leaves where the TopMetal1
    strap turns to TopMetal2.
    """
    pieces = top.gate_ring
    path = "pad_tgate"
    gate = top.box("tgate")
    switch = top.gate_switch
    window = (math.floor(gate[0]) - 1.0, math.floor(gate[1]), math.ceil(max(gate[2], switch[2])) + 1.0,
              math.ceil(switch[3]))
    ring = pya.Region()
    for piece in pieces:
        ring.insert(rails.region(piece))
    ring.merge()
    metals = {metal: reg for metal, reg in net_metals(top, "VDD", window).items() if metal != "TopMetal2"}
    metals["Metal2"] = ring
    via1 = drawn_inside(top, "Via1", ring)
    flat = pya.Region(top.cell.begin_shapes_rec(kit.layer(top.layout, "Metal1"))) & rails.region(window)
    metals["Metal1"] = flat.merged().interacting(via1)
    contacts = drawn_inside(top, "Cont", metals["Metal1"])
    current = top.paths[path]["current_a"]
    spread = rails.Spread(metals, net_cuts(top, metals), [("Metal1", contacts, current)], window,
                          port=[("TopMetal1", rails.region(switch))])
    record_spread(top, path, spread, "the n-well ring to its strap", axes=(0, 1))
    top.add_ohm(path, spread.resistance())
    report(spread, path, "the gate's n-well ring")


def tiles(box, size=1.0):
    """A box cut into squares of about size um, for a current fed evenly over it."""
    reg = pya.Region()
    columns = max(1, round((box[2] - box[0]) / size))
    rows = max(1, round((box[3] - box[1]) / size))
    width, height = (box[2] - box[0]) / columns, (box[3] - box[1]) / rows
    for i in range(columns):
        for j in range(rows):
            reg.insert(rails.region((box[0] + i * width, box[1] + j * height,
                                     box[0] + (i + 1) * width, box[1] + (j + 1) * height)))
    return reg


def count_rail(top, path, net, band, metal, feed, why):
    """Solve a path's current fed evenly over a box on one metal through a rail to both side edges."""
    window = (0.0, band[0], top.width, band[1])
    metals = net_metals(top, net, window)
    spread = rails.Spread(metals, net_cuts(top, metals), [(metal, tiles(feed), top.paths[path]["current_a"])],
                          window)
    record_spread(top, path, spread, why, split=(feed[0] + feed[2]) / 2, edges=True)
    report(spread, path, f"the {net} rail")
    return spread.resistance()


def count_buses(top):
    """The clamp buses and, in PD mode, the pad-side straps from the clamp's landings to both side edges.

    Each is fed evenly over the landing where it meets the rail: the clamp's TopMetal2 drain
    landing and TopMetal1 source spine, and the end of each VDD strap in the clamp's plate.
    """
    _, drains = top.port("clamp", "VDD")
    _, spine = top.port("clamp", "VSS_CLAMP")
    count_rail(top, "clamp_vdd", "VDD", VDD_BAND, "TopMetal2", drains, "the VDD rail from the drain landing")
    count_rail(top, "clamp_return", "VSS_CLAMP", RETURN_CLAMP_BAND, "TopMetal1", spine,
               "the VSS_CLAMP rail from the source spine")
    for path, strap in top.straps.items():
        end = (strap[0], strap[3] - STRAP_END, strap[2], strap[3])
        count_rail(top, path, "VDD", VDD_BAND, "TopMetal2", end,
                   "PD mode: the strap's end in the clamp's plate, then the VDD rail")


def gate_drains(top, path, device, current):
    """Record a gate device's PAD side from the landing's strap to its drain contacts."""
    gate_x, gate_y = top.trans["tgate"].disp.x, top.trans["tgate"].disp.y
    bar, strap = (shift_box(box, gate_x, gate_y) for box in tgate.drains(top.variant)[device])
    middle = (strap[1] + strap[3]) / 2
    top.conductor(path, "Metal2", (strap[0] - 0.3, middle, strap[2] + 0.3, middle), current,
                  "one Metal2 strap from the landing carries the device's whole current")
    beside = strap[0] - 0.1 if strap[2] >= bar[2] else strap[2] + 0.1
    top.conductor(path, "Metal2", (beside, bar[1] - 0.1, beside, bar[3] + 0.1), current,
                  "the drain bar beside its strap, with its Metal1 below left out")
    top.cut_group(path, "Via1", bar, count_cuts(top, "Via1", bar), current, "Via1 along the drain bar")

    # contacts on each drain strip, shared by count
    metal1 = pya.Region(top.cell.begin_shapes_rec(kit.layer(top.layout, "Metal1"))).merged()
    comb = metal1.interacting(rails.region(bar))
    contacts = drawn_inside(top, "Cont", comb)
    counts = {"Cont": []}
    for column in contacts.sized(kit.um(0.15)).merged().each():
        box = column.bbox()
        box = grow((box.left * kit.DBU, box.bottom * kit.DBU, box.right * kit.DBU, box.top * kit.DBU), -0.14)
        counts["Cont"].append((box, contacts.interacting(pya.Region(column)).count()))
    record_shares(top, path, counts, "contacts on the drain strips share the current by count", current)


# ------------------------------------------------------------------ pad side

def pad_strip(top, right):
    """The PAD pin at the outer edge and the strip that carries the pad current along it."""
    top.rect("Metal2", PAD_PIN, "PAD")
    strip = (PAD_BLOCK_X, 0.0, right, PAD_STRIP_TOP)
    for metal in STRIP_METALS:
        top.rect(metal, strip, "PAD")
    top.rect("TopMetal2", PAD_PIN, "PAD")
    for cut in ("Via3", "Via4", "TopVia1"):
        top.cuts(cut, strip)
    top.cuts("TopVia2", PAD_PIN)
    for metal in kit.METALS[1:]:
        top.label(metal, PAD_PIN, "PAD")
        top.pins.append(("PAD", metal, PAD_PIN))
    return strip


def strip_share(top, path, x, current, why):
    """Record the pad strip's cross-section at x, the current split by each layer's conductance."""
    conductance = {metal: 1.0 / kit.SHEET[metal] for metal in STRIP_METALS}
    total = sum(conductance.values())
    for metal in STRIP_METALS:
        top.conductor(path, metal, (x, -0.5, x, PAD_STRIP_TOP + 0.5), current * conductance[metal] / total, why)


def strip_ohm(length):
    per_square = 1.0 / sum(1.0 / kit.SHEET[metal] for metal in STRIP_METALS)
    return per_square * length / PAD_STRIP_TOP


def plate_entry(top, path, plate, why):
    """Join a Metal2 pad plate to the strip with Via2 under it, and record its entry."""
    via = (plate[0], 0.0, plate[2], plate[1] + 0.5)
    top.rect("Metal2", via, "PAD")
    count = top.cuts("Via2", via)
    top.cut_group(path, "Via2", via, count, STRESS, why)
    top.conductor(path, "Metal2", (plate[0] - 0.5, plate[1] + 1.0, plate[2] + 0.5, plate[1] + 1.0), STRESS,
                  "the whole pad current enters the plate across its lower edge")
    top.add_ohm(path, kit.cut_ohm("Via2", count) + kit.wire_ohm("Metal2", (plate[3] - plate[1]) / 3,
                                                                   plate[2] - plate[0]))
    return count


def ring_sides(top, names):
    """A ring's top side and its left and right sides cut off below it, so no two overlap."""
    upper = top.port("pad_diodes", names[0])[1]
    sides = [upper]
    for name in names[1:]:
        box = top.port("pad_diodes", name)[1]
        sides.append((box[0], max(box[1], PAD_STRIP_TOP + rails.CLEARANCE["TopMetal1"]), box[2], upper[1]))
    return sides


def ring_stack(top, path, sides, top_metal, net, why, reach=0.0):
    """Stack cuts from Metal2 over ring sides up to top_metal; record and count them.

    The first side's upper metals reach beyond the ring by reach, for more top cuts.
    """
    counts = {}
    for index, side in enumerate(sides):
        box = (side[0], side[1], side[2], side[3] + reach) if index == 0 else side
        for cut, count in {"Via1": count_cuts(top, "Via1", side),
                           **top.stack(box, "Metal2", top_metal, net, landing=side)}.items():
            counts.setdefault(cut, []).append((box, count))
    totals = record_shares(top, path, counts, why)
    top.add_ohm(path, stack_ohm(totals))
    return totals


def vdd_strap(top, path, landing, clamp_plate, width=VDD_STRAP, current=STRESS):
    """A TopMetal2 strap from a pad-side VDD landing up into the clamp's plate."""
    centre = (landing[0] + landing[2]) / 2
    strap = (centre - width / 2, landing[1], centre + width / 2, clamp_plate[1] + 2.0)
    top.rect("TopMetal2", strap, "VDD")
    top.straps[path] = strap
    top.conductor(path, "TopMetal2", (strap[0] - 0.5, (strap[1] + strap[3]) / 2, strap[2] + 0.5,
                                      (strap[1] + strap[3]) / 2),
                  current, "one strap carries the whole pad current to the clamp")
    top.add_ohm(path, kit.wire_ohm("TopMetal2", strap[3] - strap[1], width))
    return strap


def place_pad_blocks(top, diodes, x, y):
    """Place the pad diode block and the transmission gate beside it; return their PAD boxes."""
    top.place(diodes, x, y)
    pad_box = top.box(diodes)
    gate_cell, _ = top.blocks["tgate"]
    gate_left, gate_bottom = kit.bbox_um(gate_cell)[:2]
    top.place("tgate", pad_box[2] + TGATE_GAP - gate_left, PAD_BLOCK_Y - gate_bottom)
    _, gate_pad = top.port("tgate", "PAD")
    return pad_box, gate_pad


def draw_pad_side(top, clamp_plate):
    pad_box, gate_pad = place_pad_blocks(top, "pad_diodes", PAD_BLOCK_X, PAD_BLOCK_Y)
    strip = pad_strip(top, max(gate_pad[2], pad_box[2]))

    # P+ diode: plate from the strip, tie ring stacked to TopMetal2, strap to the clamp
    top.stress("pad_vdd", STRESS, P_DIODE_STRESS)
    _, p_plate = top.port("pad_diodes", "PAD")
    plate_entry(top, "pad_vdd", p_plate, "Via2 under the P+ diode's plate joins it to the strip")
    sides = ring_sides(top, ("VDD", "VDD_LEFT", "VDD_RIGHT"))
    ring_stack(top, "pad_vdd", sides, "TopMetal1", "VDD",
               "each level's cuts over three sides of the tie ring share the pad current by count",
               reach=STACK_REACH)
    landing = (sides[0][0] + 6.0, sides[0][1], sides[0][2], sides[0][3] + STACK_REACH)
    right = (sides[2][0], PAD_PIN[3] + rails.CLEARANCE["TopMetal2"], sides[2][2], sides[2][3])
    counts = {"TopVia2": []}
    for box in (landing, right):
        top.rect("TopMetal2", box, "VDD")
        counts["TopVia2"].append((box, top.cuts("TopVia2", box)))
    totals = record_shares(top, "pad_vdd", counts, "TopVia2 over the top and right sides share the current by count")
    top.add_ohm("pad_vdd", stack_ohm(totals))
    vdd_strap(top, "pad_vdd", landing, clamp_plate)
    top.add_ohm("pad_vdd", strip_ohm(max(0.0, p_plate[0] - PAD_PIN[0])))

    # N+ diode: plate from the strip, P+ ring into the VSS rail
    _, n_plate = top.port("pad_diodes", "PAD_N")
    plate_entry(top, "pad_vss", n_plate, "Via2 under the N+ diode's plate joins it to the strip")
    sides = ring_sides(top, ("VSS", "VSS_LEFT", "VSS_RIGHT"))
    ring_return(top, "pad_vss", sides, STRESS, N_DIODE_STRESS)
    # keep the rails' lower metals off both plates, the gate's PAD straps and drain bars, and back
    # from the strip, for PAD's capacitance
    gate_x, gate_y = top.trans["tgate"].disp.x, top.trans["tgate"].disp.y
    gate_pad_metal = [shift_box(box, gate_x, gate_y) for pair in tgate.drains(top.variant).values() for box in pair]
    for plate in [p_plate, n_plate] + gate_pad_metal:
        for metal in ("Metal3", "Metal4"):
            top.avoid(metal, grow(plate, PLATE_CLEARANCE))
    for metal in STRIP_METALS:
        top.avoid(metal, (STUB + rails.CLEARANCE[metal] + 0.5, PAD_STRIP_TOP, strip[2] + 1.0, RAIL_CUTBACK))
    if n_plate[2] > PAD_PIN[2]:
        strip_share(top, "pad_vss", PAD_PIN[2] + 0.5, STRESS, "the strip carries the N+ diode's share past the pin")
        top.add_ohm("pad_vss", strip_ohm(max(0.0, (n_plate[0] + n_plate[2]) / 2 - PAD_PIN[2])))

    tgate_side(top, gate_pad, clamp_plate)
    return strip


def tgate_side(top, gate_pad, clamp_plate):
    """The transmission gate's pad strap from the strip and its rings up to their rails."""
    # transmission gate: a pad strap over its rings on Metal3 to Metal5, down onto its landing
    strap = (gate_pad[0], 0.0, gate_pad[2], gate_pad[3])
    for metal in ("Metal3", "Metal4", "Metal5"):
        top.rect(metal, strap, "PAD")
    count = top.cuts("Via2", gate_pad)
    for cut in ("Via3", "Via4"):
        top.cuts(cut, (strap[0], PAD_STRIP_TOP + 0.5, strap[2], strap[3]))
    width = gate_pad[2] - gate_pad[0]
    for path, device in (("pad_tgate", "PMOS"), ("pad_tgate_vss", "NMOS")):
        current, why = gate_stress(top, path)
        top.stress(path, current, why)
        top.cut_group(path, "Via2", gate_pad, count, current, "Via2 onto the gate's landing")
        for metal in ("Metal3", "Metal4", "Metal5"):
            top.conductor(path, metal, (strap[0] - 0.5, PAD_STRIP_TOP + 0.5, strap[2] + 0.5, PAD_STRIP_TOP + 0.5),
                          current / 3, "three equal metals of the strap share the current")
        strip_share(top, path, PAD_PIN[2] + 0.5, current, "the strip carries the gate's share past the pin")
        top.add_ohm(path, strip_ohm(max(0.0, (gate_pad[0] + gate_pad[2]) / 2 - PAD_PIN[2])) + kit.cut_ohm("Via2", count)
                    + kit.wire_ohm("Metal3", strap[3] - PAD_STRIP_TOP, 3 * width))
        gate_drains(top, path, device, current)
    gate_x, gate_y = top.trans["tgate"].disp.x, top.trans["tgate"].disp.y
    ring = {}
    for net, boxes in tgate.rails(top.variant).items():
        merged = pya.Region()
        for box in boxes:
            merged.insert(rails.region(shift_box(box, gate_x, gate_y)))
        # the n-well ring's pieces carry TopVia1 islands, the P+ ring's only Via2
        least = 1.9 if net == "VDD" else 0.6
        ring[net] = [box for box in rails.boxes_of(merged) if min(box[2] - box[0], box[3] - box[1]) >= least]
    gate_ring_stack(top, ring, clamp_plate)


def gate_ring_stack(top, ring, clamp_plate):
    """The gate's rings up to their rails: P+ into the VSS rail, n-well up a TopMetal2 strap.

    The n-well ring rises only under its strap, so that the VSS rail runs whole over the gate.
    """
    ring_return(top, "pad_tgate_vss", ring["VSS"], *gate_stress(top, "pad_tgate_vss"))

    # stack the n-well ring only under its strap, at the right end of its upper side
    upper = max(box[3] for box in ring["VDD"])
    piece = max((box for box in ring["VDD"] if box[3] == upper), key=lambda box: box[2])
    top_landing = (piece[0], piece[1], piece[2], piece[3] + GATE_STACK_REACH)
    top.stack(top_landing, "Metal2", "TopMetal1", "VDD", landing=piece)
    top.gate_ring = ring["VDD"]

    # TopMetal1 strap up past the VSS rail, whose TopMetal2 passes over the gate, then TopMetal2
    reach = top.width - STUB - rails.CLEARANCE["TopMetal2"] - GATE_STRAP / 2 - 1.0
    centre = min((top_landing[0] + top_landing[2]) / 2, reach)
    switch_low = max(GATE_SWITCH[0], top_landing[1])
    switch_high = switch_low + GATE_SWITCH[1] - GATE_SWITCH[0]
    low = (centre - GATE_STRAP / 2, top_landing[1], centre + GATE_STRAP / 2, switch_high)
    top.rect("TopMetal1", low, "VDD")
    switch = (low[0], switch_low, low[2], switch_high)
    top.rect("TopMetal2", switch, "VDD")
    top.gate_switch = switch
    current, _ = gate_stress(top, "pad_tgate")
    count = top.cuts("TopVia2", switch)
    top.cut_group("pad_tgate", "TopVia2", switch, count, current,
                  "TopVia2 from the TopMetal1 strap to the TopMetal2 one")
    middle = (low[1] + low[3]) / 2
    top.conductor("pad_tgate", "TopMetal1", (low[0] - 0.5, middle, low[2] + 0.5, middle), current,
                  "one strap carries the whole current")
    top.add_ohm("pad_tgate", kit.cut_ohm("TopVia2", count))
    vdd_strap(top, "pad_tgate", switch, clamp_plate, width=GATE_STRAP, current=current)


# ------------------------------------------------------------------ pad side of the esd variant

# ESD diode block in the outer band, its lower edge on the cell's (um)
ESD_BLOCK_X = 3.3

# Each PCell of the three that share a stress carries a third of it.
ESD_SHARE = STRESS / 3
COLUMN_METALS = pad_diodes_esd.COLUMN_METALS

# the iovss rail that takes the diodevss_4kv return
VSS_RAIL = (7.0, 32.5)


def layer_shares(metals):
    conductance = {metal: 1.0 / kit.SHEET[metal] for metal in metals}
    total = sum(conductance.values())
    return {metal: value / total for metal, value in conductance.items()}


def draw_esd_side(top, clamp_plate):
    """The esd variant's pad side: the ESD diode block, its stress paths, the gate beside it."""
    pad_box, gate_pad = place_pad_blocks(top, "pad_diodes_esd", ESD_BLOCK_X, 0.0)
    strip = esd_strip(top, max(gate_pad[2], pad_box[2]))
    top.cuts("Via2", PAD_PIN)

    # the block's VSS stacks belong to the iovss rail, and the rails keep off the PAD fingers
    plan = pad_diodes_esd.plan()
    top.esd = plan
    for group in plan["vss_stacks"]:
        for metal, box in group["boxes"].items():
            top.same.setdefault((metal, "VSS"), pya.Region()).insert(rails.region(esd_box(box)))
    for comb in plan["combs"]:
        if plan["pcells"][comb["pcells"][0]].model == pad_diodes_esd.VSS_DIODE:
            for part in comb["parts"]:
                top.same.setdefault(("Metal3", "VSS"), pya.Region()).insert(rails.region(esd_box(part)))
    for one in plan["pcells"]:
        for finger in one.pad["fingers"]:
            top.avoid("Metal3", esd_box(finger))
    for metal in STRIP_METALS:
        top.avoid(metal, (STUB + rails.CLEARANCE[metal] + 0.5, PAD_STRIP_TOP, strip[2] + 1.0, RAIL_CUTBACK))

    # keep the rails as far from the PAD columns and their plates as the block's own metal
    for column in plan["columns"]:
        for metal in STRIP_METALS:
            top.avoid(metal, grow(esd_box(pad_diodes_esd.column_reach(column)),
                                  pad_diodes_esd.COLUMN_SPACE[metal] - rails.CLEARANCE[metal]))

    # PS and PD load the diodevdd_4kv, NS and ND the diodevss_4kv
    vdd_why = "PS and PD at 2 A, each diodevdd_4kv a third"
    vss_why = "NS and ND at 2 A, each diodevss_4kv a third"
    top.stress("pad_vdd", STRESS, "PS and PD modes: the whole stress, which the three diodevdd_4kv share")
    top.stress("pad_vss", STRESS, "NS and ND modes: the whole stress, which the three diodevss_4kv share")
    for column in plan["columns"]:
        models = [plan["pcells"][i].model for i in column["pcells"]]
        if len(set(models)) > 1:
            esd_column(top, "pad_vdd", column,
                       "PS and PD load its diodevdd_4kv, NS and ND its diodevss_4kv, a third of 2 A either way",
                       [model == pad_diodes_esd.VDD_DIODE for model in models])
        elif models[0] == pad_diodes_esd.VDD_DIODE:
            esd_column(top, "pad_vdd", column, vdd_why)
        else:
            esd_column(top, "pad_vss", column, vss_why)
    for index, one in enumerate(plan["pcells"]):
        path, why = ("pad_vdd", vdd_why) if one.model == pad_diodes_esd.VDD_DIODE else ("pad_vss", vss_why)
        esd_pcell(top, path, index, why)
    for comb in plan["combs"]:
        vdd = plan["pcells"][comb["pcells"][0]].model == pad_diodes_esd.VDD_DIODE
        esd_comb(top, "pad_vdd" if vdd else "pad_vss", comb, vdd_why if vdd else vss_why)
    esd_vdd_stack(top, clamp_plate, vdd_why)
    esd_vss_stacks(top, vss_why)

    # the strip carries the shares of the PCells whose columns lie beyond the pin
    for path, why, model in (("pad_vdd", vdd_why, pad_diodes_esd.VDD_DIODE),
                             ("pad_vss", vss_why, pad_diodes_esd.VSS_DIODE)):
        beyond = []
        for column in plan["columns"]:
            box = esd_box(column["column"])
            beyond += [(index, (box[0] + box[2]) / 2 - PAD_PIN[2]) for index in column["pcells"]
                       if plan["pcells"][index].model == model and (box[0] + box[2]) / 2 > PAD_PIN[2]]
        if not beyond:
            continue
        current = ESD_SHARE * len(beyond)
        strip_share(top, path, PAD_PIN[2] + 0.5, current, f"{why}; the strip carries the PCells beyond the pin")
        for index, length in beyond:
            add_branch(top, [index], strip_ohm(length) * current / STRESS)

    # each path's drop at 1 A runs through its PCell with the most counted resistance
    for path, model in (("pad_vdd", pad_diodes_esd.VDD_DIODE), ("pad_vss", pad_diodes_esd.VSS_DIODE)):
        top.add_ohm(path, max(top.branch.get(index, 0.0) for index, one in enumerate(plan["pcells"])
                              if one.model == model))

    tgate_side(top, gate_pad, clamp_plate)
    return strip


def esd_strip(top, right):
    """The PAD pin and the strip, as high as the pin along it and the whole height beyond it."""
    top.rect("Metal2", PAD_PIN, "PAD")
    pieces = [(PAD_BLOCK_X, 0.0, PAD_PIN[2], PAD_PIN[3]), (PAD_PIN[2], 0.0, right, PAD_STRIP_TOP)]
    for piece in pieces:
        for metal in STRIP_METALS:
            top.rect(metal, piece, "PAD")
        for cut in ("Via3", "Via4", "TopVia1"):
            top.cuts(cut, piece)
    top.rect("TopMetal2", PAD_PIN, "PAD")
    top.cuts("TopVia2", PAD_PIN)
    for metal in kit.METALS[1:]:
        top.label(metal, PAD_PIN, "PAD")
        top.pins.append(("PAD", metal, PAD_PIN))
    return (PAD_BLOCK_X, 0.0, right, PAD_STRIP_TOP)


def add_branch(top, pcells, ohm):
    """Resistance in the branch through each of these PCells, weighted to the drop at 1 A."""
    for index in pcells:
        top.branch[index] = top.branch.get(index, 0.0) + ohm


def esd_box(box):
    return shift_box(box, ESD_BLOCK_X, 0.0)


def esd_column(top, path, column, why, loaded=(True, True)):
    """A PAD column from the strip up the PAD pins: its layers at the foot, its cuts, the pins' Via2."""
    current = ESD_SHARE * sum(loaded)
    box = esd_box(column["column"])
    y = PAD_STRIP_TOP + 0.5
    for metal, share in layer_shares(COLUMN_METALS).items():
        top.conductor(path, metal, (box[0] - 0.5, y, box[2] + 0.5, y), current * share,
                      f"{why}; the column's layers share by conductance")
    for cut in ("Via3", "Via4"):
        area = esd_box(column["above"])
        top.cut_group(path, cut, area, count_cuts(top, cut, area), current,
                      f"{why}; the strip may feed the column on any layer, so each level takes the whole column")

    # Via2 onto each pin, and the pins' Metal2 above the column that feeds the upper fingers
    landing = esd_box(column["landing"])
    for pin, busy, index in zip(column["pins"], loaded, column["pcells"]):
        if not busy:
            continue
        area = esd_box(pin)
        count = count_cuts(top, "Via2", area)
        top.cut_group(path, "Via2", area, count, ESD_SHARE, f"{why}; Via2 onto the PCell's PAD pin")
        add_branch(top, [index], kit.cut_ohm("Via2", count) * ESD_SHARE / STRESS)
    plate = esd_box(column["plate"])
    y = landing[3] + 0.35
    top.conductor(path, "Metal2", (plate[0] - 0.5, y, plate[2] + 0.5, y), ESD_SHARE / 3 * sum(loaded),
                  f"{why}; the pins above the column feed each PCell's upper PAD finger")

    # resistance from the strip to the middle of the pins, the layers in parallel
    per_square = 1.0 / sum(1.0 / kit.SHEET[metal] for metal in COLUMN_METALS)
    length = (landing[1] + landing[3]) / 2 - PAD_STRIP_TOP
    busy = [index for index, loaded_one in zip(column["pcells"], loaded) if loaded_one]
    add_branch(top, busy, per_square * length / (box[2] - box[0]) * current / STRESS)


def esd_pcell(top, path, index, why):
    """One PCell's own combs and their Via1."""
    plan = top.esd
    one = plan["pcells"][index]
    for finger in one.pad["fingers"]:
        x = one.local_x(2.5) + ESD_BLOCK_X
        top.conductor(path, "Metal2", (x, finger[1] - 0.2, x, finger[3] + 0.2), ESD_SHARE / 3,
                      f"{why}; the PCell's PAD comb, a third in each finger")
    for finger in one.right["fingers"]:
        x = one.local_x(10.95) + ESD_BLOCK_X
        top.conductor(path, "Metal2", (x, finger[1] - 0.2, x, finger[3] + 0.2), ESD_SHARE / 4,
                      f"{why}; the PCell's return comb, a quarter in each finger")
    for rows, share in ((one.pad["via_rows"], 3), (one.right["via_rows"], 4)):
        for row in rows:
            area = esd_box(row)
            top.cut_group(path, "Via1", area, count_cuts(top, "Via1", area), ESD_SHARE / share,
                          f"{why}; the PCell's own Via1, by rows")


def esd_comb(top, path, comb, why):
    """Via2 and Via3 over the Metal3 copy of a group of right combs, shared by count."""
    current = ESD_SHARE * len(comb["pcells"])
    parts = [esd_box(part) for part in comb["parts"]]
    for cut in ("Via2", "Via3"):
        counts = [(part, count_cuts(top, cut, part)) for part in parts]
        total = sum(count for _, count in counts)
        for part, count in counts:
            if count:
                top.cut_group(path, cut, part, count, current * count / total,
                              f"{why}; {cut} over the Metal3 copy of the right combs, shared by count")
        add_branch(top, comb["pcells"], kit.cut_ohm(cut, total) * current / STRESS)


def esd_vdd_stack(top, clamp_plate, why):
    """The diodevdd_4kv plates up to the stack and the strap from it into the clamp's plate."""
    plan = top.esd
    stack = esd_box(plan["stack"])
    groups = [comb["pcells"] for comb in plan["combs"]
              if plan["pcells"][comb["pcells"][0]].model == pad_diodes_esd.VDD_DIODE]
    shares = [ESD_SHARE * len(group) for group in groups]
    for plate, current in zip(plan["plates"], shares):
        plate = esd_box(plate)
        y = stack[1] - 0.5
        top.conductor("pad_vdd", "Metal4", (plate[0] - 0.5, y, plate[2] + 0.5, y), current,
                      f"{why}; the plate under the stack carries its PCells' shares")
    for plate, group, current in zip(plan["plates"], groups, shares):
        plate = esd_box(plate)
        length = stack[1] - (plate[1] + stack[1]) / 2
        add_branch(top, group, kit.wire_ohm("Metal4", length, plate[2] - plate[0]) * current / STRESS)
    # Via4 over each plate takes its share and over the bridge the smaller one, the upper cuts all of it
    first, bridge, second = plan["stack_counts"]["Via4"]
    levels = [("Via4", first, shares[0]), ("Via4", bridge, min(shares)), ("Via4", second, shares[1])]
    levels += [(cut, plan["stack_counts"][cut][0], STRESS) for cut in ("TopVia1", "TopVia2")]
    for cut, (box, count), current in levels:
        top.cut_group("pad_vdd", cut, esd_box(box), count, current, f"{why}; {cut} of the stack")
    for group, (box, count), current in zip(groups, (first, second), shares):
        add_branch(top, group, kit.cut_ohm("Via4", count) * current / STRESS)
    for cut in ("TopVia1", "TopVia2"):
        top.add_ohm("pad_vdd", kit.cut_ohm(cut, plan["stack_counts"][cut][0][1]))

    # strap from the middle of the stack, the stack's TopMetal2 alone taken to carry each side
    strap = vdd_strap(top, "pad_vdd", stack, clamp_plate)
    for x in (strap[0] - 1.0, strap[2] + 1.0):
        top.conductor("pad_vdd", "TopMetal2", (x, stack[1] - 0.5, x, stack[3] + 0.5), max(shares),
                      f"{why}; the stack's TopMetal2 alone taken to carry the plates on one side of the strap")


def esd_vss_stacks(top, why):
    """The diodevss_4kv combs' Metal2 above their Metal3 copies, and the stacks into the iovss rail."""
    plan = top.esd
    for group in plan["vss_stacks"]:
        members = [plan["pcells"][i] for i in group["pcells"]]
        current = ESD_SHARE * len(members)
        spine = esd_box(pad_diodes_esd.span([one.right["spine"] for one in members]))
        y = pad_diodes_esd.VSS_COPY_TOP + 0.5
        top.conductor("pad_vss", "Metal2", (spine[0] - 0.5, y, spine[2] + 0.5, y), ESD_SHARE / 4 * len(members),
                      f"{why}; the spine above the Metal3 copy feeds each PCell's upper return finger")
        for cut, items in group["counts"].items():
            if cut == "Via3":
                continue
            for box, count in items:
                top.cut_group("pad_vss", cut, esd_box(box), count, current,
                              f"{why}; {cut} of the stack into the rail carries its PCells' shares")
                add_branch(top, group["pcells"], kit.cut_ohm(cut, count) * current / STRESS)


def esd_rail_sections(top):
    """The iovss rail from the diodevss_4kv stacks to each side edge, split by the rail's resistance.

    Each side is taken to carry the share it would take if the whole return entered at the stack
    nearest to that edge, and the rail between the stacks the whole return. Each stretch is
    recorded at its narrowest section, each layer by its conductance.
    """
    plan = top.esd
    boxes = sorted(esd_box(group["boxes"]["Metal4"]) for group in plan["vss_stacks"])
    low, high = boxes[0][0], boxes[-1][2]
    stretches = []
    for side, x in (("left", low), ("right", high)):
        left, right = rail_ohm(top, "VSS", *VSS_RAIL, 0.0, x), rail_ohm(top, "VSS", *VSS_RAIL, x, top.width)
        if side == "left":
            current = STRESS * right / (left + right)
            stretches.append((0.0, low, current, f"the rail toward the left edge takes {current:.2f} A by its resistance"))
        else:
            current = STRESS * left / (left + right)
            stretches.append((high, top.width, current,
                              f"the rail toward the right edge takes {current:.2f} A by its resistance"))
    stretches += [(a[2], b[0], STRESS, "the rail between the stacks is taken to carry the whole return")
                  for a, b in zip(boxes, boxes[1:])]
    for start, end, current, why in stretches:
        x = narrowest_section(top, "VSS", start, end)
        for metal, box, share in section_pieces(top, "VSS", x):
            top.conductor("pad_vss", metal, (x, box[1] - 0.3, x, box[3] + 0.3), current * share,
                          f"NS and ND at 2 A; {why}, each layer at its narrowest section by conductance")
    centre = (low + high) / 2
    left, right = rail_ohm(top, "VSS", *VSS_RAIL, 0.0, centre), rail_ohm(top, "VSS", *VSS_RAIL, centre, top.width)
    top.add_ohm("pad_vss", left * right / (left + right))


def section(top, net, x, step=0.5):
    """(metal, box, conductance per um of length) of each rail piece in the slab at x."""
    slab = rails.region((x - step / 2, VSS_RAIL[0], x + step / 2, VSS_RAIL[1]))
    pieces = []
    for (rail_net, metal), piece in top.rail.items():
        if rail_net == net:
            pieces += [(metal, box, (box[3] - box[1]) / kit.SHEET[metal]) for box in rails.boxes_of(piece & slab)]
    return pieces


def section_pieces(top, net, x):
    """(metal, box, share of the section's conductance) of each rail piece at x."""
    pieces = section(top, net, x)
    total = sum(conductance for _, _, conductance in pieces)
    return [(metal, box, conductance / total) for metal, box, conductance in pieces]


def narrowest_section(top, net, start, end, step=0.5):
    """The x of the least conducting slab of a rail between start and end, clear of the edge stubs."""
    best = None
    x = max(start, STUB) + step / 2
    while x < min(end, top.width - STUB) - step / 2:
        conductance = sum(value for _, _, value in section(top, net, x, step))
        if best is None or conductance < best[0]:
            best = (conductance, x)
        x += step
    return best[1]


# ------------------------------------------------------------------ whole cell

def cell_width(blocks):
    clamp = kit.bbox_um(blocks["clamp"][0])
    return math.ceil(CLAMP_LEFT + (clamp[2] - clamp[0]) + 1.0 + CORE_TRACK + EDGE)


def draw(layout, blocks, variant):
    width = cell_width(blocks)
    top = Top(layout, blocks, width, variant)

    # clamp in the middle band
    clamp = kit.bbox_um(blocks["clamp"][0])
    top.place("clamp", CLAMP_LEFT - clamp[0], CLAMP_Y)
    clamp_box = top.box("clamp")
    plate = top.map("clamp", kit.bbox_um(blocks["clamp"][0], "TopMetal2"))
    top.same.setdefault(("TopMetal2", "VDD"), pya.Region()).insert(rails.region(top.box("clamp")))
    _, spine = top.port("clamp", "VSS_CLAMP")
    top.same.setdefault(("TopMetal1", "VSS_CLAMP"), pya.Region()).insert(rails.region(spine))

    # pad side in the outer band
    if variant == "esd":
        draw_esd_side(top, plate)
    else:
        draw_pad_side(top, plate)

    # clamp substrate ring and both VSS rails joined down the left margin
    _, clamp_vss = top.port("clamp", "VSS")
    line = (EDGE - 0.5, VSS_JOIN[0] - 1.5, EDGE + 1.0, VSS_JOIN[1] + 1.5)
    top.rect("Metal2", (line[0], clamp_vss[1], clamp_vss[2], clamp_vss[3]), "VSS")
    top.rect("Metal2", line, "VSS")
    for y in VSS_JOIN:
        top.stack((line[0], y - 1.5, line[2], y + 1.5), "Metal2", "Metal3", "VSS")

    # both iovdd rails joined on TopMetal2 across their gap
    for x in VDD_BRIDGES:
        top.rect("TopMetal2", (x, 85.0, x + BRIDGE, 100.0), "VDD")

    # each core rail's Metal3 joined to its Metal4, which lie on the other's heights
    for x in (STUB + 2.0, width - STUB - 8.0):
        core_jogs(top, x)

    draw_inner(top, clamp_box)
    bands.draw(top)
    draw_rails(top)
    bands.check(top)
    if variant == "esd":
        esd_rail_sections(top)

    # the pad paths' current through the rails, rings and straps as drawn
    count_returns(top)
    count_gate_ring(top)

    # both clamp buses where they leave the cell's edges, each taking the whole stress
    for path, net, metal, (y1, y2) in (("clamp_vdd", "VDD", "TopMetal2", (67.5, 90.0)),
                                       ("clamp_return", "VSS_CLAMP", "TopMetal1", (34.5, 60.0))):
        top.stress(path, STRESS, CLAMP_STRESS)
        for x in (STUB / 2, width - STUB / 2):
            top.conductor(path, metal, (x, y1 - 0.5, x, y2 + 0.5), STRESS,
                          "the whole clamp current through one edge's rail on this metal alone")
    count_buses(top)
    pin_names_in_leaves(top)
    return top


def pin_names_in_leaves(top):
    """Rename the leaves' labels of the cell's ports to the pin names, in this cell's copies only.

    Sign-off flattens the cell and matches net names without case, so a leaf's VDD label (the
    3.3 V rail) would otherwise join the core supply's pin vdd.
    """
    for index in top.cell.called_cells():
        cell = top.layout.cell(index)
        for layer in top.layout.layer_indexes():
            for shape in cell.shapes(layer).each(pya.Shapes.STexts):
                name = shape.text_string
                if name in rails.PIN_NAMES:
                    shape.text_string = rails.PIN_NAMES[name]


def core_jogs(top, x):
    """Metal4 fingers that reach each core rail's Metal3 across the other net's Metal4."""
    vddc = (x, 150.0, x + JOG, 177.0)
    top.rect("Metal4", vddc, "VDDC")
    top.cuts("Via3", (x, 161.0, x + JOG, 177.0))
    vssc = (x + JOG + 2.0, 141.0, x + 2 * JOG + 2.0, 170.0)
    top.rect("Metal4", vssc, "VSSC")
    top.cuts("Via3", (vssc[0], 141.0, vssc[2], 157.0))


def draw_inner(top, clamp_box):
    blocks = top.blocks
    width = top.width

    # detector, driver and level_up side by side over the clamp, level_down over the detector
    det = kit.bbox_um(blocks["detector"][0])
    top.place("detector", DETECTOR_X - det[0], INNER_Y - det[1])
    gate_x = top.box("detector")[2] + CHANNEL_GAP
    drv = kit.bbox_um(blocks["driver"][0])
    top.place("driver", gate_x + GATE_CHANNEL + CHANNEL_GAP - drv[0], INNER_Y - drv[1])
    up = kit.bbox_um(blocks["level_up"][0])
    top.place("level_up", top.box("driver")[2] + LEVEL_UP_GAP - up[0], LEVEL_UP_TOP, flip=True)
    down = kit.bbox_um(blocks["level_down"][0])
    top.place("level_down", LEVEL_DOWN_X - down[0], LEVEL_DOWN_Y, flip=True)
    for name in ("detector", "driver", "level_up", "level_down"):
        box = top.box(name)
        if box[2] > width - EDGE - CORE_TRACK - 1.0 or box[3] > HEIGHT - 2.0:
            raise RuntimeError(f"{name} at {box} does not fit the cell")

    # VDD landings straight up into the VDD rail, or a Metal4 riser down to it
    for name in ("detector", "level_up"):
        _, box = top.port(name, "VDD")
        top.stack(box, "Metal2", "Metal3", "VDD")
    _, box = top.port("driver", "VDD")
    riser = (box[0], 110.0, box[0] + 2.0, box[3])
    top.stack((box[0], box[1], box[0] + 2.0, box[3]), "Metal2", "Metal4", "VDD")
    top.rect("Metal4", riser, "VDD")

    # VSS landings to the inner VSS rail
    _, box = top.port("driver", "VSS")
    top.stack(box, "Metal2", "Metal3", "VSS")
    _, box = top.port("detector", "VSS")
    riser = (box[0], box[1], box[2], 133.0)
    top.stack(box, "Metal2", "Metal4", "VSS")
    top.rect("Metal4", riser, "VSS")
    _, box = top.port("level_up", "VSS")
    column = (box[0] - 1.5, box[1], box[0] - 0.5, 131.0)
    top.rect("Metal2", (column[0], box[1], box[2], box[3]), "VSS")
    top.rect("Metal2", column, "VSS")
    top.stack((column[0], 127.0, column[2], 131.0), "Metal2", "Metal3", "VSS")
    _, box = top.port("level_down", "VSS")
    top.rect("Metal2", (box[0], 127.0, box[2], box[3]), "VSS")
    top.stack((box[0], 127.0, box[2], 131.0), "Metal2", "Metal3", "VSS")

    # core supplies into the core rails on Metal3
    for name in ("level_up", "level_down"):
        _, box = top.port(name, "VDDC")
        top.stack(box, "Metal2", "Metal3", "VDDC")
        # VSSC lies on Metal4 at these heights, over the VDDC Metal3
        _, box = top.port(name, "VSSC")
        top.stack(box, "Metal2", "Metal4", "VSSC")

    # RC from the detector along the clamp's top, up a Metal4 riser to the driver
    _, rc_det = top.port("detector", "RC")
    _, rc_drv = top.port("driver", "RC")
    track = (rc_det[0], 90.6, rc_drv[2], 91.4)
    top.stack(rc_det, "Metal2", "Metal3", "RC")
    top.rect("Metal3", (rc_det[0], track[1], rc_det[2], rc_det[3]), "RC")
    top.rect("Metal3", track, "RC")
    column = (rc_drv[0], track[1], rc_drv[2], rc_drv[3])
    top.rect("Metal4", column, "RC")
    top.cuts("Via3", (rc_drv[0], track[1], rc_drv[2], track[3]))
    top.stack(rc_drv, "Metal2", "Metal4", "RC")
    top.avoid("Metal3", grow(track, 0.5))

    # FORCE_HV from the shifter's track end to the driver on Metal3
    track_y = level_up.TRACKS["FORCE_HV"]
    hv = top.map("level_up", (level_up.TRACK_LEFT, track_y, level_up.TRACK_LEFT + 1.0,
                              track_y + LEVEL_UP_TRACK))
    _, hv_drv = top.port("driver", "FORCE_HV")
    top.rect("Metal3", (hv_drv[0], hv[1], hv[2], hv[3]), "FORCE_HV")
    top.rect("Metal3", (hv_drv[0], hv[1], hv_drv[2], hv_drv[3]), "FORCE_HV")
    top.cuts("Via2", hv_drv)

    # GATE down the channel into the clamp's top gate line, up to the status shifter
    _, gate = top.port("driver", "GATE")
    gate_line = CLAMP_Y + kit.bbox_um(blocks["clamp"][0], "Metal2")[3] - 0.5
    channel = (gate_x, gate_line, gate_x + GATE_CHANNEL, gate[3])
    top.rect("Metal2", (channel[0], gate[1], gate[2], gate[3]), "GATE")
    top.rect("Metal2", channel, "GATE")
    _, status = top.port("level_down", "GATE")
    top.stack(gate, "Metal2", "Metal3", "GATE")
    top.rect("Metal3", (status[0], gate[1], gate[2], gate[3]), "GATE")
    top.rect("Metal3", (status[0], gate[1], status[2], status[3]), "GATE")
    top.stack(status, "Metal2", "Metal3", "GATE")

    # inner edge pins
    _, core = top.port("tgate", "CORE")
    x = width - EDGE - CORE_TRACK
    top.rect("Metal2", (core[0], core[1], x + CORE_TRACK, core[3]), "CORE")
    jog = HEIGHT - 5.0
    pin_x = width - STUB - rails.CLEARANCE["Metal3"] - 2.0 - CORE_TRACK
    top.rect("Metal2", (x, core[1], x + CORE_TRACK, jog + CORE_TRACK), "CORE")
    top.rect("Metal2", (pin_x, jog, x + CORE_TRACK, jog + CORE_TRACK), "CORE")
    edge_pin(top, (pin_x, jog, pin_x + CORE_TRACK, HEIGHT), "CORE")
    for name, net in (("level_up", "FORCE"), ("level_down", "GATE_N")):
        _, box = top.port(name, net)
        edge_pin(top, (box[0], box[1], box[2], HEIGHT), net)

    # inner nets that the benches read
    for name, net in (("driver", "GATE"), ("detector", "RC"), ("level_up", "FORCE_HV"),
                      ("level_up", "FORCE_HV_B")):
        top.tag(name, net, net)


def edge_pin(top, line, net):
    """A Metal2 line to the inner edge with a Metal3 piece above the core rail, as the kit's pins."""
    top.rect("Metal2", line, net)
    piece = (line[0], PIN_M3[0], line[2], PIN_M3[1])
    top.rect("Metal3", piece, net)
    top.cuts("Via2", piece)
    top.label("Metal2", (line[0], HEIGHT - 1.0, line[2], HEIGHT), net)
    top.label("Metal3", piece, net)
    top.pins += [(net, "Metal2", (line[0], HEIGHT - 1.0, line[2], HEIGHT)), (net, "Metal3", piece)]


def bus_ohm(top, net, y1, y2, landing):
    """A clamp bus from both side edges to the ends of its landing, the two sides in parallel."""
    left = rail_ohm(top, net, y1, y2, 0.0, landing[0])
    right = rail_ohm(top, net, y1, y2, landing[2], top.width)
    return left * right / (left + right)
