#!/usr/bin/env python3
# Own layout rule checks

# Derived layers follow the kit's DRC deck, and the wide-line check reads projection and
# run length as it does. Unlike the deck, the wide part is not shielded from its own copy,
# because the shielded check misses wide-to-wide pairs and notches.

import argparse
import json
import math
import os
import re
import sys

import klayout.db as db

# Layer numbers from the kit's sg13g2.map / layers_def.drc.
LAYERS = {
    "activ": (1, 0), "nsd_block": (7, 21), "psd": (14, 0), "nwell": (31, 0),
    "pwell_block": (46, 21), "digisub": (60, 0), "recog_diode": (99, 31), "recog_esd": (99, 30), "ind": (27, 0),
    "gatpoly": (5, 0), "cont": (6, 0),
    "metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0),
    "metal5": (67, 0), "topmetal1": (126, 0), "topmetal2": (134, 0),
    "via1": (19, 0), "via2": (29, 0), "via3": (49, 0), "via4": (66, 0),
    "topvia1": (125, 0), "topvia2": (133, 0),
}

# Datatypes of fill, slits and labels on the metals, which the kit's LVS deck reads
FILLER, SLIT, TEXT = 22, 24, 25

METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]

# Cut, conductors below, conductor above, as the kit's LVS deck connects them
CONNECTIONS = [
    ("cont", ("diffusion", "poly"), "metal1"),
    ("via1", ("metal1",), "metal2"),
    ("via2", ("metal2",), "metal3"),
    ("via3", ("metal3",), "metal4"),
    ("via4", ("metal4",), "metal5"),
    ("topvia1", ("metal5",), "topmetal1"),
    ("topvia2", ("topmetal1",), "topmetal2"),
]

# Wide-line spacing rules from the specification (kit names M1.e/f, Mn.e/f, TM2.bR):
# (width above which a line is wide, parallel run above which the rule applies, min space).
WIDE_RULES = {
    "metal1": [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)],
    "metal2": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "metal3": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "metal4": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "metal5": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "topmetal2": [(5.0, 50.0, 5.0)],
}

LUB_STEP_UM = 0.01     # bisection resolution of lub_distance_um
CIRCLE_POINTS = 128    # sides of the circle used to grow the ties (error 3e-4 of d)
NDIODE_MIN_UM = 5.0
PAD_LABEL = "pad"

# Bridge gaps up to this wide in the P+ tie Activ before looking for a ring. kit.tap_ring
# stops each side strip 0.4 um short of the end strips to keep their contacts apart (Cnt.b),
# and Metal1 joins them. A ring with a side left out has a gap as long as that side.
RING_GAP_UM = 0.5

# A ring side counts as tied where contacts sit within this depth of the ring's inner edge,
# the reach that the kit allows a tie beyond its contacts (LU.c).
SIDE_DEPTH_UM = 6.0

# Hole edges shorter than this are jogs between sides, not sides that need contacts of their own
MIN_SIDE_UM = 1.0

# Conductor thickness (um) and cut area (um2), from the kit's parasitic ITF (sg13g2_typ.itf,
# CONDUCTOR and VIA entries, Cont as ContIntActiv)
THICKNESS_UM = {"Metal1": 0.42, "Metal2": 0.49, "Metal3": 0.49, "Metal4": 0.49, "Metal5": 0.49,
                "TopMetal1": 2.0, "TopMetal2": 3.0}
CUT_AREA_UM2 = {"Cont": 0.0256, "Via1": 0.0361, "Via2": 0.0361, "Via3": 0.0361, "Via4": 0.0361,
                "TopVia1": 0.1764, "TopVia2": 0.81}

# Pad path current rule, for metals and cuts alike. It is half the fusing density of an
# aluminium line under a 100 ns pulse (J^2 t = 1e8 A^2 s/cm^4; Short-Time Failure of Metal
# Interconnect Caused by Current Pulses, IEEE Electron Device Letters, 1993). Over a cut's
# area it is conservative for the tungsten plugs, which melt far above aluminium.
MAX_DENSITY_A_CM2 = 1.5e7
UM2_PER_CM2 = 1e8
CUT_LIMIT_A = {cut: MAX_DENSITY_A_CM2 * area / UM2_PER_CM2 for cut, area in CUT_AREA_UM2.items()}

# The pad path is sized for the top of the HBM sweep
PAD_STRESS_A = 2.0

# Rounding allowed when a share is held against the current it is a share of
SHARE_TOLERANCE = 1e-3

# Smallest spacing from an N+ area on PAD to an n-well in each pad ring variant (um), stated apart from
# the drawing script so that a variant drawn at another variant's spacing fails.
# The esd variant's spacing is the transmission gate's, at base's value.
VARIANT_MIN_UM = {"base": 5.0, "wide": 12.0, "esd": 5.0}

# Pad diodes counted in the drawing and the netlist: the kit's antenna N+ diode and its ESD diodes
PAD_DIODE_KINDS = ("dantenna", "diodevdd", "diodevss")


class CheckError(Exception):
    """A failure that stops the script: bad input or a missing structure."""


def log(msg):
    print(msg, file=sys.stderr, flush=True)


class Layers:
    """Flattened drawn layers of one cell, as merged klayout.db.Region in database units."""

    def __init__(self, path, cell_name):
        if not os.path.isfile(path):
            raise CheckError(f"no such GDS file: {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except Exception as exc:  # klayout raises RuntimeError on garbled files
            raise CheckError(f"cannot read {path}: {exc}") from exc
        cell = self.layout.cell(cell_name)
        if cell is None:
            raise CheckError(f"cell {cell_name!r} not found in {path}")
        self.cell = cell
        self.dbu = self.layout.dbu
        self.regions = {name: self._region(*number) for name, number in LAYERS.items()}
        self.conductors = {}

    def _region(self, layer, datatype):
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()   # flattens the hierarchy

    def __getitem__(self, name):
        return self.regions[name]

    def conductor(self, name):
        """What the kit's LVS deck conducts on: diffusion less gates, poly, metal with fill less slits."""
        if name not in self.conductors:
            if name == "diffusion":
                region = self["activ"] - self["gatpoly"]
            elif name == "poly":
                region = self["gatpoly"]
            else:
                layer = LAYERS[name][0]
                region = (self[name] + self._region(layer, FILLER)).merged() - self._region(layer, SLIT)
            self.conductors[name] = region
        return self.conductors[name]

    def top_texts(self, name):
        """Labels of the top cell itself on a metal's label and drawing datatypes: (text, point)."""
        layer = LAYERS[name][0]
        texts = []
        for datatype in (TEXT, 0):
            index = self.layout.find_layer(layer, datatype)
            if index is None:
                continue
            for shape in self.cell.shapes(index).each():
                if shape.is_text():
                    texts.append((shape.text_string, shape.text_pos))
        return texts

    def um(self, value):
        return value * self.dbu

    def dbu_of(self, um):
        return int(round(um / self.dbu))


# ---------------------------------------------------------------- derived layers

def _pwell_cut(layers):
    """What the kit deck removes from the chip to get pwell: NWell, PWell.block, DigiSub rim."""
    digisub = layers["digisub"]
    rim = digisub - digisub.sized(-1)
    return layers["nwell"] + layers["pwell_block"] + rim


def nactiv(layers):
    return layers["activ"] - (layers["psd"] + layers["nsd_block"])


def nplus_outside_well(layers):
    return (nactiv(layers) - _pwell_cut(layers)).merged()


def substrate_ties(layers):
    return ((layers["activ"] & layers["psd"]) - _pwell_cut(layers)).merged()


def pad_diodes(layers):
    """dantenna N+ areas: N+ Activ under the diode recognition layer the PCell draws."""
    return (nactiv(layers) & layers["recog_diode"]).merged()


def _rings_around(rings, inner):
    """Count of ring polygons with a hole that holds part of inner."""
    count = 0
    for polygon in rings.each():
        holes = db.Region([db.Polygon(list(polygon.each_point_hole(n))) for n in range(polygon.holes())])
        count += not (holes & inner).is_empty()
    return count


def esd_diodes(layers):
    """Kit ESD diodes drawn under the ESD recognition layer, {"diodevdd": n, "diodevss": n}.

    Each is found by its own ring around its emitters, which abutting PCells do not merge: the
    N+ tie in the n-well around the P+ emitters of a diodevdd, the P+ ring in the substrate
    around the N+ emitters of a diodevss. The outer rings hold no emitter of their own kind.
    """
    esd, nwell = layers["recog_esd"], layers["nwell"]
    p_plus = (layers["activ"] & layers["psd"]).merged() & esd
    n_plus = nactiv(layers) & esd
    return {"diodevdd": _rings_around((n_plus & nwell).merged(), p_plus & nwell),
            "diodevss": _rings_around((p_plus - nwell).merged(), n_plus - nwell)}


def drawn_pad_diodes(layers):
    return {"dantenna": pad_diodes(layers).count(), **esd_diodes(layers)}


# ---------------------------------------------------------------- LU.b

def _grown(region, d):
    """Region grown by the Euclidean distance d (dbu): Minkowski sum with a circle."""
    if d <= 0:
        return region
    circle = db.Polygon.ellipse(db.Box(-d, -d, d, d), CIRCLE_POINTS)
    return region.minkowski_sum(circle)


def farthest_distance(areas, ties, step):
    """Smallest d (dbu, within step) with areas - (ties grown by d) empty."""
    box = areas.bbox() + ties.bbox()
    limit = int(1.01 * math.hypot(box.width(), box.height())) + step  # surely enough
    lo, hi = 0, min(1000 * step, limit)
    while hi < limit and not (areas - _grown(ties, hi)).is_empty():   # small growths are cheap
        lo, hi = hi, min(2 * hi, limit)
    while hi - lo > step:
        mid = (lo + hi) // 2
        if (areas - _grown(ties, mid)).is_empty():
            hi = mid
        else:
            lo = mid
    return lo, hi


def lub_distance_um(layers):
    """Largest distance from any point of an N+ area outside NWell to the nearest tie (um)."""
    areas = nplus_outside_well(layers)
    if areas.is_empty():
        log("LU.b: no N+ area outside NWell; lub_distance_um is 0")
        return 0.0
    ties = substrate_ties(layers)
    if ties.is_empty():
        raise CheckError(f"LU.b: {areas.count()} N+ areas outside NWell and no substrate tie")
    lo, hi = farthest_distance(areas, ties, max(1, layers.dbu_of(LUB_STEP_UM)))
    worst = (areas - _grown(ties, lo)).bbox().to_dtype(layers.dbu)
    log(f"LU.b: {areas.count()} N+ areas, {ties.count()} ties; farthest point "
        f"{layers.um(hi):.3f} um from a tie, near {worst}")
    return layers.um(hi)


# ---------------------------------------------------------------- wide-line spacing

def wide_space_markers(metal, width, run, space, dbu, exclude=None):
    """Marker region of spaces < space beside parts of metal wider than width (um)."""
    half = int(round(width / 2 / dbu))
    source = metal if exclude is None else metal - exclude
    wide = source.sized(-half).sized(half) & metal
    if wide.is_empty():
        return db.Region()
    pairs = metal.separation_check(
        wide, int(round(space / dbu)), False, db.Region.Projection, None,
        int(round(run / dbu)) + 1, None, False)
    return pairs.polygons(1)


def wide_space_violations(layers):
    """Count of wide-line spacing violations per layer (dict name -> int)."""
    counts = {}
    for name, rules in WIDE_RULES.items():
        exclude = layers["ind"] if name == "topmetal2" else None  # as the kit's TM2.bR
        markers = db.Region()
        for width, run, space in rules:
            markers += wide_space_markers(layers[name], width, run, space, layers.dbu, exclude)
        counts[name] = markers.merged().count()
        log(f"wide space: {name}: {layers[name].count()} polygons, {counts[name]} violations")
    return counts


# ---------------------------------------------------------------- guard rings on PAD

def _point_segment(p, a, b):
    ax, ay, bx, by = a.x, a.y, b.x, b.y
    dx, dy = bx - ax, by - ay
    length2 = dx * dx + dy * dy
    t = 0.0 if length2 == 0 else max(0.0, min(1.0, ((p.x - ax) * dx + (p.y - ay) * dy) / length2))
    return math.hypot(p.x - ax - t * dx, p.y - ay - t * dy)


def _segment_distance(e, f):
    if e.intersects(f):
        return 0.0
    return min(_point_segment(e.p1, f.p1, f.p2), _point_segment(e.p2, f.p1, f.p2),
               _point_segment(f.p1, e.p1, e.p2), _point_segment(f.p2, e.p1, e.p2))


def _spot(point):
    return db.Region(db.Box(point, point).enlarged(1, 1))


def pad_net(layers, label=PAD_LABEL):
    """Polygons of each conductor on the net labelled in the top cell, by flood fill over the cuts."""
    conductors = {name: layers.conductor(name) for name in ["diffusion", "poly"] + METALS}
    net = {name: db.Region() for name in conductors}

    # seed from the top cell's labels
    labels = 0
    for name in METALS:
        for text, point in layers.top_texts(name):
            if text == label:
                labels += 1
                net[name] += conductors[name].interacting(_spot(point))
    if labels == 0:
        raise CheckError(f"no {label} label in the top cell")
    if all(region.is_empty() for region in net.values()):
        raise CheckError(f"{labels} {label} labels in the top cell and none on its metal")

    # spread through the cuts until nothing grows
    grown = True
    while grown:
        before = sum(region.area() for region in net.values())
        for cut, lowers, upper in CONNECTIONS:
            for lower in lowers:
                for here, there in ((lower, upper), (upper, lower)):
                    if net[here].is_empty():
                        continue
                    cuts = layers[cut].interacting(net[here])
                    if not cuts.is_empty():
                        net[there] = conductors[there].interacting(net[there] + cuts)
        grown = sum(region.area() for region in net.values()) > before
    return net


def pad_n_areas(layers):
    """N+ diffusion on PAD: Activ outside pSD and NWell, less the gate poly, on the PAD net."""
    net = pad_net(layers)
    n_plus = nactiv(layers) - layers["nwell"] - layers["gatpoly"]
    areas = (n_plus & net["diffusion"]).merged()
    if areas.is_empty():
        raise CheckError(f"no N+ area on {PAD_LABEL}")
    return areas


def p_ties(layers):
    return ((layers["activ"] & layers["psd"]) - layers["nwell"]).merged()


def n_ties(layers):
    return (nactiv(layers) & layers["nwell"]).merged()


def _holes(polygon):
    return [db.Polygon(list(polygon.each_point_hole(n))) for n in range(polygon.holes())]


def _band(edge, hole, depth):
    """The strip of depth dbu beside a hole edge, on the side away from the hole."""
    length = edge.length()
    nx, ny = -edge.dy() / length, edge.dx() / length
    mid_x, mid_y = (edge.p1.x + edge.p2.x) / 2, (edge.p1.y + edge.p2.y) / 2
    if hole.inside(db.Point(round(mid_x + 2 * nx), round(mid_y + 2 * ny))):
        nx, ny = -nx, -ny
    offset = db.Vector(round(nx * depth), round(ny * depth))
    return db.Region(db.Polygon([edge.p1, edge.p2, edge.p2 + offset, edge.p1 + offset]))


def ring_fault(layers, area, ring, ties, what):
    """None if a hole of ring encloses the area with contacted ties along every side, else why not."""
    area_region = db.Region(area)
    enclosing = []
    for polygon in ring.each():
        if polygon.holes() and area.bbox().inside(polygon.bbox()):
            enclosing += [(hole, polygon) for hole in _holes(polygon)
                          if (area_region - db.Region(hole)).is_empty()]
    if not enclosing:
        return f"no closed {what} encloses it"

    # test the innermost ring first
    depth = layers.dbu_of(SIDE_DEPTH_UM)
    shortest = layers.dbu_of(MIN_SIDE_UM)
    reasons = []
    for hole, polygon in sorted(enclosing, key=lambda pair: pair[0].area()):
        ring_ties = ties & db.Region(polygon)
        bare = [edge for edge in hole.each_edge() if edge.length() >= shortest
                and (layers["cont"] & (ring_ties & _band(edge, hole, depth))).is_empty()]
        if not bare:
            return None
        sides = ", ".join(str(edge.to_dtype(layers.dbu)) for edge in bare)
        reasons.append(f"{what} around {hole.bbox().to_dtype(layers.dbu)} has no contacted tie "
                       f"along {len(bare)} side(s): {sides}")
    return reasons[0]


def pad_guard_rings(layers):
    """(N+ areas on PAD, areas with an open ring, smallest N+ to NWell spacing in um)."""
    areas = pad_n_areas(layers)
    nwell = layers["nwell"]
    if nwell.is_empty():
        raise CheckError(f"{areas.count()} N+ areas on {PAD_LABEL} and no NWell")
    nwell_edges = list(nwell.edges().each())
    half_gap = layers.dbu_of(RING_GAP_UM / 2)
    ptap = p_ties(layers)
    ties = {"P+ ring": (ptap.sized(half_gap).sized(-half_gap), ptap), "n-well ring": (nwell, n_ties(layers))}
    opened, smallest = 0, None
    for area in areas.each():
        if not db.Region(area).interacting(nwell).is_empty():
            spacing = 0.0
        else:
            spacing = min(_segment_distance(e, f) for e in area.each_edge() for f in nwell_edges)
        faults = [ring_fault(layers, area, ring, tie, what) for what, (ring, tie) in ties.items()]
        faults = [fault for fault in faults if fault is not None]
        opened += bool(faults)
        smallest = spacing if smallest is None else min(smallest, spacing)
        log(f"guard ring: N+ area on {PAD_LABEL} at {area.bbox().to_dtype(layers.dbu)}: "
            f"{layers.um(spacing):.3f} um to NWell, " + ("; ".join(faults) if faults else "both rings closed"))
    log(f"guard ring: {areas.count()} N+ areas on {PAD_LABEL}, {opened} with an open ring")
    return areas.count(), opened, layers.um(smallest)


# ---------------------------------------------------------------- netlist

def pad_diode_kind(word):
    """The pad diode kind a model name belongs to, or None."""
    word = word.lower()
    if word == "dantenna":
        return word
    return next((kind for kind in PAD_DIODE_KINDS[1:] if word.startswith(kind)), None)


def netlist_lines(handle):
    """Lines of a SPICE netlist with continuation lines joined, comments left out."""
    line = ""
    for raw in handle:
        text = raw.strip()
        if text.startswith("+"):
            line += " " + text[1:]
            continue
        if line:
            yield line
        line = "" if text.startswith("*") else text
    if line:
        yield line


def netlist_diodes(path, cell):
    """Count of each pad diode kind among the instances and diodes of the cell's subcircuit."""
    if not os.path.isfile(path):
        raise CheckError(f"no such netlist: {path}")
    inside, found = False, False
    counts = dict.fromkeys(PAD_DIODE_KINDS, 0)
    with open(path) as handle:
        for line in netlist_lines(handle):
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
                inside, found = True, True
            elif keyword == ".ends":
                inside = False
            elif inside and keyword[0] in "xd":
                kinds = {pad_diode_kind(word) for word in words[1:]} - {None}
                if len(kinds) > 1:
                    raise CheckError(f"netlist {path}: one element names two pad diode models: {line}")
                for kind in kinds:
                    counts[kind] += 1
    if not found:
        raise CheckError(f"netlist {path} has no subcircuit {cell}")
    return counts


def check_netlist(layers, path, cell):
    """Refuse a GDS whose pad diodes are not the netlist's, so the figures are this circuit's."""
    drawn = drawn_pad_diodes(layers)
    listed = netlist_diodes(path, cell)
    log("netlist: " + ", ".join(f"{kind} {listed[kind]} in {cell}, {drawn[kind]} drawn" for kind in PAD_DIODE_KINDS))
    wrong = [kind for kind in PAD_DIODE_KINDS if drawn[kind] != listed[kind]]
    if wrong:
        raise CheckError("the GDS and the netlist differ in pad diodes: " +
                         ", ".join(f"{drawn[kind]} {kind} drawn and {listed[kind]} listed" for kind in wrong))
    return sum(drawn.values())


# ---------------------------------------------------------------- pad path current

def _finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CheckError(f"pad path: {where} is not a number: {value!r}")
    return float(value)


def _number(value, where, positive=False):
    value = _finite(value, where)
    if value < 0 or (positive and value == 0):
        raise CheckError(f"pad path: {where} must be {'above' if positive else 'at least'} 0, not {value}")
    return value


def _coordinates(value, where):
    if not isinstance(value, list) or len(value) != 4:
        raise CheckError(f"pad path: {where} needs four coordinates in um, not {value!r}")
    return [_finite(v, where) for v in value]


def load_pad_path(path):
    """The drawing script's list of stress paths, checked for form; widths and counts are not read.

    Each path names the stress that loads it most and its current in it, and no conductor or
    cut of the path may carry more than that.
    """
    if not os.path.isfile(path):
        raise CheckError(f"no such pad path file: {path}")
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as exc:
        raise CheckError(f"cannot read pad path file {path}: {exc}") from exc
    if not isinstance(data, dict) or not isinstance(data.get("paths"), list) or not data["paths"]:
        raise CheckError(f"pad path file {path} lists no paths")
    stress = _number(data.get("stress_a"), "stress_a", positive=True)
    if stress < PAD_STRESS_A:
        raise CheckError(f"pad path: stress_a {stress} A is under the {PAD_STRESS_A} A the pad path is sized for")

    # check each path's entries
    names = set()
    for path_entry in data["paths"]:
        if not isinstance(path_entry, dict):
            raise CheckError(f"pad path: a path is not an object: {path_entry!r}")
        name = path_entry.get("name")
        if not isinstance(name, str) or not re.fullmatch(r"\w+", name, re.ASCII) or name in names:
            raise CheckError(f"pad path: bad or repeated path name {name!r}")
        names.add(name)
        _number(path_entry.get("resistance_ohm"), f"{name}: resistance_ohm")
        path_current = _number(path_entry.get("current_a"), f"{name}: current_a", positive=True)
        if path_current > stress:
            raise CheckError(f"pad path: {name} carries {path_current} A, above stress_a {stress} A")
        why = path_entry.get("stress")
        if not isinstance(why, str) or not why.strip():
            raise CheckError(f"pad path: {name} does not say which stress loads it")
        for key, kinds, shape in (("conductors", THICKNESS_UM, "line"), ("cuts", CUT_AREA_UM2, "box")):
            entries = path_entry.get(key, [])
            if not isinstance(entries, list):
                raise CheckError(f"pad path: {name}: {key} is not a list")
            for entry in entries:
                kind = entry.get("metal" if key == "conductors" else "cut") if isinstance(entry, dict) else None
                if kind not in kinds:
                    raise CheckError(f"pad path: {name}: unknown {key[:-1]} {kind!r} in {entry!r}")
                _coordinates(entry.get(shape), f"{name}: {kind} {shape}")
                current = _number(entry.get("current_a"), f"{name}: {kind} current_a", positive=True)
                if current > path_current * (1 + SHARE_TOLERANCE):
                    raise CheckError(f"pad path: {name}: {kind} carries {current} A, above the path's "
                                     f"{path_current} A")
                if "busiest_cut_a" in entry:
                    busiest = _number(entry["busiest_cut_a"], f"{name}: {kind} busiest_cut_a")
                    if busiest > current * (1 + SHARE_TOLERANCE):
                        raise CheckError(f"pad path: {name}: {kind} busiest cut carries {busiest} A, above its "
                                         f"array's {current} A")
        if not path_entry.get("conductors") and not path_entry.get("cuts"):
            raise CheckError(f"pad path: {name} lists no conductor and no cut")
    return data


def _on_boundary(polygon, point):
    return any(edge.contains(point) for edge in polygon.each_edge())


def line_width_um(layers, metal, line):
    """Drawn width of the metal polygon under a line's midpoint, measured along the line (um).

    The line must start and end outside that polygon. Other polygons the line crosses are not
    counted, because they are other conductors.
    """
    x1, y1, x2, y2 = (layers.dbu_of(value) for value in line)
    p1, p2 = db.Point(x1, y1), db.Point(x2, y2)
    if p1 == p2:
        raise CheckError(f"{metal} line {line} has no length")
    middle = db.Point((x1 + x2) // 2, (y1 + y2) // 2)
    region = layers.conductor(metal.lower())
    crossed = [polygon for polygon in region.interacting(db.Region(db.Box(p1, p2).enlarged(1, 1))).each()
               if not (db.Edges([db.Edge(p1, p2)]) & db.Region(polygon)).is_empty()]
    if not crossed:
        raise CheckError(f"{metal} line {line} crosses no {metal}")

    # take the polygon under the midpoint, or around it where the midpoint falls in a slit
    hulls = [(polygon, db.Polygon(list(polygon.each_point_hull()))) for polygon in crossed]
    under = [pair for pair in hulls if pair[0].inside(middle)] or [pair for pair in hulls if pair[1].inside(middle)]
    if not under:
        raise CheckError(f"{metal} line {line} crosses {metal}, but its midpoint lies on none")
    polygon, hull = under[0]
    for end in (p1, p2):
        if hull.inside(end) and not _on_boundary(hull, end):
            raise CheckError(f"{metal} line {line} ends inside the {metal} it measures")
    width = (db.Edges([db.Edge(p1, p2)]) & db.Region(polygon)).length()
    others = len(crossed) - 1
    if others:
        log(f"pad path: {metal} line {line} also crosses {others} other {metal} polygon(s), not counted")
    return layers.um(width)


def cut_count(layers, cut, box):
    """Drawn cuts of one layer wholly inside a box given in um."""
    x1, y1, x2, y2 = (layers.dbu_of(value) for value in box)
    area = db.Region(db.Box(x1, y1, x2, y2))
    cuts = layers[cut.lower()]
    inside = cuts.inside(area).count()
    straddling = cuts.interacting(area).count() - inside
    if straddling:
        log(f"pad path: {straddling} {cut} cut(s) straddle the box {box} and are not counted")
    if inside == 0:
        raise CheckError(f"no {cut} cut inside the box {box}")
    return inside


def cut_load(current, count, cut, busiest=None):
    """Current per cut as a share of the cut rule: the array's average, or its busiest cut where given."""
    each = current / count
    if busiest is not None:
        each = max(each, busiest)
    return each / CUT_LIMIT_A[cut]


def pad_path_figures(layers, path):
    """Largest current density (A/cm2), largest current per cut over its limit, and each path's figures.

    Every conductor and cut of every path is listed in the log with its share of the path's
    current, as the drawing gives it, and its load.
    """
    data = load_pad_path(path)
    densities, cut_loads, own = [], [], []
    for entry in data["paths"]:
        name, total = entry["name"], entry["current_a"]
        log(f"pad path {name}: {total:g} A, {entry['stress']}")
        worst_conductor, worst_cut = None, None

        # conductors
        for conductor in entry.get("conductors", []):
            metal, line, current = conductor["metal"], conductor["line"], conductor["current_a"]
            width = line_width_um(layers, metal, line)
            density = current / (width * THICKNESS_UM[metal]) * UM2_PER_CM2
            densities.append(density)
            log(f"pad path {name}: {metal} across {line}, {width:.3f} um wide, {current:g} A "
                f"({current / total:.3f} of the path), {density:.3e} A/cm2: {conductor.get('why', '')}")
            if worst_conductor is None or density > worst_conductor[0]:
                worst_conductor = (density, f"{metal} at {line}, {width:.3f} um wide, {current:g} A")

        # cuts
        for cut_entry in entry.get("cuts", []):
            cut, box, current = cut_entry["cut"], cut_entry["box"], cut_entry["current_a"]
            busiest = cut_entry.get("busiest_cut_a")
            count = cut_count(layers, cut, box)
            load = cut_load(current, count, cut, busiest)
            cut_loads.append(load)
            busiest_note = "" if busiest is None else f", busiest cut {busiest * 1e3:.2f} mA"
            log(f"pad path {name}: {count} {cut} in {box}, {current:g} A ({current / total:.3f} of the path), "
                f"{current / count * 1e3:.2f} mA each{busiest_note}, {load:.3f} of the rule: "
                f"{cut_entry.get('why', '')}")
            if worst_cut is None or load > worst_cut[0]:
                worst_cut = (load, f"{count} {cut} in {box}, {current / count * 1e3:.2f} mA each{busiest_note} "
                                   f"against {CUT_LIMIT_A[cut] * 1e3:.2f} mA")

        if worst_conductor:
            log(f"pad path {name}: worst conductor {worst_conductor[0]:.3e} A/cm2, {worst_conductor[1]}")
            own.append((f"pad_path_current_density_{name}", worst_conductor[0]))
        if worst_cut:
            log(f"pad path {name}: worst cut at {worst_cut[0]:.3f} of its limit, {worst_cut[1]}")
            own.append((f"pad_path_cut_current_{name}", worst_cut[0]))
        own.append((f"pad_path_drop_v_{name}", float(entry["resistance_ohm"]) * 1.0))
    if not densities:
        raise CheckError(f"pad path file {path} lists no conductor")
    if not cut_loads:
        raise CheckError(f"pad path file {path} lists no cut")
    return [("pad_path_current_density", max(densities)), ("pad_path_cut_current", max(cut_loads))] + own


# ---------------------------------------------------------------- main

def measure(path, cell, ndiode_min=NDIODE_MIN_UM, netlist=None, pad_path=None, netlist_cell=None):
    """All figures as a list of (name, value); raises CheckError on any failure."""
    layers = Layers(path, cell)
    if layers["activ"].is_empty():
        raise CheckError(f"cell {cell!r} has no Activ (1/0): not a layout this script checks")
    figures = []
    if netlist is not None:
        figures.append(("pad_diodes_matched", check_netlist(layers, netlist, netlist_cell or cell)))
    figures.append(("lub_distance_um", lub_distance_um(layers)))
    counts = wide_space_violations(layers)
    figures.append(("wide_space_violations", sum(counts.values())))
    figures += [(f"wide_space_violations_{name}", n) for name, n in counts.items()]
    areas, opened, spacing = pad_guard_rings(layers)
    figures += [("pad_n_areas", areas), ("pad_rings_open", opened),
                ("guard_ring_spacing_um", spacing), ("guard_ring_margin_um", spacing - ndiode_min)]
    if pad_path is not None:
        figures += pad_path_figures(layers, pad_path)
    return figures


def format_figure(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    if name.startswith("pad_path_current_density"):
        return f"{name} = {value:.3e}"
    if name.startswith("pad_path_drop_v_"):
        return f"{name} = {value:.4f}"
    return f"{name} = {value:.3f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b, wide-line spacing, the rings of every N+ area "
                                                 "on PAD and the pad path's current density in a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    limit = parser.add_mutually_exclusive_group()
    limit.add_argument("--ndiode-min", type=float, default=None,
                       help="minimum N+ to n-well spacing on PAD in um (default 5.0)")
    limit.add_argument("--variant", choices=sorted(VARIANT_MIN_UM),
                       help="pad ring variant whose minimum spacing applies")
    parser.add_argument("--netlist", help="extracted netlist whose pad diodes the GDS must draw")
    parser.add_argument("--netlist-cell", help="the netlist's subcircuit of the cell, where it has another name")
    parser.add_argument("--pad-path", help="the drawing script's JSON list of pad stress paths")
    args = parser.parse_args(argv)
    ndiode_min = NDIODE_MIN_UM if args.ndiode_min is None else args.ndiode_min
    if args.variant is not None:
        ndiode_min = VARIANT_MIN_UM[args.variant]
        log(f"guard ring: {args.variant} variant, minimum {ndiode_min} um")
    try:
        figures = measure(args.gds, args.cell, ndiode_min, args.netlist, args.pad_path, args.netlist_cell)
    except CheckError as exc:
        log(f"check_rules: error: {exc}")
        return 1
    for name, value in figures:
        print(format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
