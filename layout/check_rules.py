#!/usr/bin/env python3
# Own layout rule checks

# Derived layers follow the kit's DRC deck, and the wide-line check reads projection and
# run length as it does. Unlike the deck, the wide part is not shielded from its own copy,
# because the shielded check misses wide-to-wide pairs and notches.

import argparse
import math
import os
import sys

import klayout.db as db

# Layer numbers from the kit's sg13g2.map / layers_def.drc.
LAYERS = {
    "activ": (1, 0), "nsd_block": (7, 21), "psd": (14, 0), "nwell": (31, 0),
    "pwell_block": (46, 21), "digisub": (60, 0), "recog_diode": (99, 31), "ind": (27, 0),
    "metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0),
    "metal5": (67, 0), "topmetal2": (134, 0),
}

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

# Smallest N+ diode to n-well spacing of each pad ring variant (um), stated here apart from
# the drawing script so that a variant drawn at another variant's spacing fails.
VARIANT_MIN_UM = {"base": 5.0, "wide": 12.0}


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
        self.regions = {}
        for name, (layer, datatype) in LAYERS.items():
            index = self.layout.find_layer(layer, datatype)
            region = db.Region()
            if index is not None:
                region = db.Region(cell.begin_shapes_rec(index))  # flattens the hierarchy
                region.merge()
            self.regions[name] = region

    def __getitem__(self, name):
        return self.regions[name]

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


# ---------------------------------------------------------------- guard ring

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


def guard_ring_spacing_um(layers):
    """Smallest distance from a dantenna diode to the nearest NWell polygon edge (um)."""
    diodes = pad_diodes(layers)
    nwell = layers["nwell"]
    if diodes.is_empty():
        raise CheckError("guard ring: no dantenna (N+ Activ under Recog.diode 99/31)")
    if nwell.is_empty():
        raise CheckError("guard ring: no NWell")
    nwell_edges = list(nwell.edges().each())
    best = None
    for diode in diodes.each():
        if not db.Region(diode).interacting(nwell).is_empty():
            log(f"guard ring: diode at {diode.bbox().to_dtype(layers.dbu)} touches NWell")
            dist = 0.0
        else:
            dist = min(_segment_distance(e, f) for e in diode.each_edge() for f in nwell_edges)
        log(f"guard ring: diode at {diode.bbox().to_dtype(layers.dbu)}: "
            f"{layers.um(dist):.3f} um to NWell")
        best = dist if best is None else min(best, dist)
    return layers.um(best)


# ---------------------------------------------------------------- netlist

def netlist_diodes(path, cell):
    """Count of dantenna instances in the cell's subcircuit of an extracted netlist."""
    if not os.path.isfile(path):
        raise CheckError(f"no such netlist: {path}")
    inside, found, count = False, False, 0
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
                inside, found = True, True
            elif keyword == ".ends":
                inside = False
            elif inside and words[0][0] in "xX" and "dantenna" in (word.lower() for word in words):
                count += 1
    if not found:
        raise CheckError(f"netlist {path} has no subcircuit {cell}")
    return count


def check_netlist(layers, path, cell):
    """Refuse a GDS whose pad diodes are not the netlist's, so the figures are this circuit's."""
    drawn = len(list(pad_diodes(layers).each()))
    listed = netlist_diodes(path, cell)
    log(f"netlist: {listed} dantenna in {cell}, {drawn} drawn")
    if drawn != listed:
        raise CheckError(f"the GDS draws {drawn} N+ pad diodes and the netlist lists {listed}")
    return drawn


# ---------------------------------------------------------------- main

def measure(path, cell, ndiode_min=NDIODE_MIN_UM, netlist=None):
    """All figures as a list of (name, value); raises CheckError on any failure."""
    layers = Layers(path, cell)
    if layers["activ"].is_empty():
        raise CheckError(f"cell {cell!r} has no Activ (1/0): not a layout this script checks")
    figures = []
    if netlist is not None:
        figures.append(("pad_diodes_matched", check_netlist(layers, netlist, cell)))
    figures.append(("lub_distance_um", lub_distance_um(layers)))
    counts = wide_space_violations(layers)
    figures.append(("wide_space_violations", sum(counts.values())))
    figures += [(f"wide_space_violations_{name}", n) for name, n in counts.items()]
    spacing = guard_ring_spacing_um(layers)
    figures += [("guard_ring_spacing_um", spacing),
                ("guard_ring_margin_um", spacing - ndiode_min)]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b, wide-line spacing and the guard-ring spacing in a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    limit = parser.add_mutually_exclusive_group()
    limit.add_argument("--ndiode-min", type=float, default=None,
                       help="minimum diode to n-well ring spacing in um (default 5.0)")
    limit.add_argument("--variant", choices=sorted(VARIANT_MIN_UM),
                       help="pad ring variant whose minimum spacing applies")
    parser.add_argument("--netlist", help="extracted netlist whose pad diodes the GDS must draw")
    args = parser.parse_args(argv)
    ndiode_min = NDIODE_MIN_UM if args.ndiode_min is None else args.ndiode_min
    if args.variant is not None:
        ndiode_min = VARIANT_MIN_UM[args.variant]
        log(f"guard ring: {args.variant} variant, minimum {ndiode_min} um")
    try:
        figures = measure(args.gds, args.cell, ndiode_min, args.netlist)
    except CheckError as exc:
        log(f"check_rules: error: {exc}")
        return 1
    for name, value in figures:
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
