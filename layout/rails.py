# Pad ring rails of the kit's I/O site

import os
import re

import numpy
import pya
import scipy.sparse
import scipy.sparse.csgraph
import scipy.sparse.linalg

import kit

LEF = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_io", "lef",
                   "sg13g2_io.lef")

# The one-micron filler carries every rail of the site and nothing else.
FILLER = "sg13g2_Filler200"
SITE = "sg13g2_ioSite"
HEIGHT = 180.0

LEF_LAYERS = {"Metal3": "Metal3", "Metal4": "Metal4", "Metal5": "Metal5", "TopMetal1": "TopMetal1",
              "TopMetal2": "TopMetal2"}

# Kit pin to Haclamp net. The second wide iovss rail takes the clamp's sources; the core rails
# become VDDC and VSSC.
CORE_NETS = {"vdd": "VDDC", "vss": "VSSC", "iovdd": "VDD"}
CLAMP_RETURN = (34.5, 60.0)

# Pin names of the whole cell, as the kit names its pad cells' pins
# The drawing keeps the plan's net names. The stock flow joins every pin named VDD or VSS to the
# core supply, so no pin may carry them, and the clamp return takes a name no ring pattern matches.
PIN_NAMES = {"PAD": "pad", "CORE": "core", "VDD": "iovdd", "VSS": "iovss", "VSS_CLAMP": "iovss_clamp",
             "VDDC": "vdd", "VSSC": "vss", "FORCE": "force", "GATE_N": "gate_n"}

# Clearance of a rail from other nets' metal inside the cell (um)
# Metal3 to Metal5 keep the project's 0.6 um wide-line space with margin, TopMetal1 its kit
# space for wide lines, TopMetal2 the 5 um the deck asks beside wide lines.
CLEARANCE = {"Metal3": 1.0, "Metal4": 1.0, "Metal5": 1.0, "TopMetal1": 2.0, "TopMetal2": 5.0}

# Narrowest rail piece kept after the cut-outs (um)
SLIVER = 2.0

# Cut between each metal and the one above
CUT_ABOVE = {"Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1", "TopMetal1": "TopVia2"}


def read_filler(path=LEF):
    """Every rail rectangle of the kit filler as (kit pin, metal, y1, y2)."""
    with open(path) as handle:
        text = handle.read()
    match = re.search(rf"MACRO {FILLER}\b(.*?)END {FILLER}\b", text, re.S)
    if match is None:
        raise RuntimeError(f"{path} has no macro {FILLER}")
    rails = []
    for pin, body in re.findall(r"PIN (\w+)(.*?)END \1", match.group(1), re.S):
        metal = None
        for line in body.splitlines():
            words = line.replace(";", " ").split()
            if words[:1] == ["LAYER"]:
                metal = LEF_LAYERS.get(words[1])
            elif words[:1] == ["RECT"] and metal is not None:
                _, y1, _, y2 = (float(value) for value in words[1:5])
                rails.append((pin, metal, y1, y2))
    if not rails:
        raise RuntimeError(f"no rail rectangles in {FILLER} of {path}")
    return rails


def net_of(pin, y1, y2):
    if pin == "iovss":
        return "VSS_CLAMP" if y1 >= CLAMP_RETURN[0] - 2.0 and y2 <= CLAMP_RETURN[1] + 2.0 else "VSS"
    if pin in CORE_NETS:
        return CORE_NETS[pin]
    raise RuntimeError(f"unexpected pin {pin} in {FILLER}")


def rails():
    """The site's rails as (net, metal, y1, y2), each the kit's rectangle, with its Haclamp net."""
    return [(net_of(pin, y1, y2), metal, y1, y2) for pin, metal, y1, y2 in read_filler()]


def region(box):
    return pya.Region(pya.Box(kit.um(box[0]), kit.um(box[1]), kit.um(box[2]), kit.um(box[3])))


def boxes_of(reg):
    """Rectangles that tile a rectilinear region, in um."""
    out = []
    for polygon in reg.merged().decompose_trapezoids_to_region().each():
        box = polygon.bbox()
        out.append((box.left * kit.DBU, box.bottom * kit.DBU, box.right * kit.DBU, box.top * kit.DBU))
    return out


# ------------------------------------------------------------------ current spread

# Grid pitch of the spread solve (um), about one cut pitch
SPREAD_PITCH = 0.5


def _coverage(reg, x0, y0, nx, ny, pitch):
    """Share of each grid cell that a region covers, as an (nx, ny) array."""
    cover = numpy.zeros((nx, ny))
    left = x0 + pitch * numpy.arange(nx)
    bottom = y0 + pitch * numpy.arange(ny)
    for box in boxes_of(reg):
        across = numpy.clip(numpy.minimum(box[2], left + pitch) - numpy.maximum(box[0], left), 0.0, None)
        up = numpy.clip(numpy.minimum(box[3], bottom + pitch) - numpy.maximum(box[1], bottom), 0.0, None)
        cover += numpy.outer(across, up) / (pitch * pitch)
    return numpy.minimum(cover, 1.0)


def _centres(reg):
    """Centres of a region's polygons in um, as an (n, 2) array."""
    points = [((p.bbox().left + p.bbox().right) / 2 * kit.DBU, (p.bbox().bottom + p.bbox().top) / 2 * kit.DBU)
              for p in reg.each()]
    return numpy.array(points).reshape(-1, 2)


class Spread:
    """Current through one net's metals and cuts, fed at its sources and drawn off at its port.

    The metals are cells of SPREAD_PITCH on a grid over the window, each joined to its
    neighbours by its sheet conductance and to the metal above by the net's cuts in it. The
    port's cells are held at 0 V: the first and last columns of the window, the cell's side
    edges, unless a port is given as [(metal, region)].
    """

    def __init__(self, metals, cuts, sources, window, port=None, pitch=SPREAD_PITCH):
        self.window = window
        self.pitch = pitch
        x0, y0, x1, y1 = window
        self.nx = int(round((x1 - x0) / pitch))
        self.ny = int(round((y1 - y0) / pitch))
        if abs(x0 + self.nx * pitch - x1) > 1e-6 or abs(y0 + self.ny * pitch - y1) > 1e-6:
            raise ValueError(f"window {window} is not a whole number of {pitch} um cells")
        clip = region(window)
        self.order = sorted(metals, key=kit.METALS.index)
        for lower, upper in zip(self.order, self.order[1:]):
            if kit.METALS.index(upper) != kit.METALS.index(lower) + 1:
                raise ValueError(f"the spread's metals skip a level between {lower} and {upper}")
        self.metals = {metal: metals[metal] & clip for metal in self.order}
        self.cover = {metal: _coverage(self.metals[metal], x0, y0, self.nx, self.ny, pitch)
                      for metal in self.order}
        self.cuts = {}
        self.counts = {}
        for lower, upper in zip(self.order, self.order[1:]):
            cut = kit.CUTS[kit.METALS.index(lower)]
            shapes = cuts.get(cut, pya.Region()) & clip
            self.cuts[cut] = (lower, upper, shapes)
            self.counts[cut] = self._histogram(_centres(shapes))
            stray = (self.counts[cut] > 0) & ((self.cover[lower] <= 0) | (self.cover[upper] <= 0))
            if stray.any():
                raise ValueError(f"{cut} cuts of the net land off its {lower} or {upper}")
        self._solve(sources, port)

    def _histogram(self, points):
        x0, y0, x1, y1 = self.window
        counts, _, _ = numpy.histogram2d(points[:, 0], points[:, 1], bins=(self.nx, self.ny),
                                         range=((x0, x1), (y0, y1)))
        return counts

    def _cell(self, points):
        x0, y0 = self.window[:2]
        i = numpy.clip(((points[:, 0] - x0) / self.pitch).astype(int), 0, self.nx - 1)
        j = numpy.clip(((points[:, 1] - y0) / self.pitch).astype(int), 0, self.ny - 1)
        return i, j

    def _lateral(self, metal, axis):
        """Conductance between neighbouring cells along an axis, by the harmonic mean of their cover."""
        cover = self.cover[metal]
        a = cover[:-1, :] if axis == 0 else cover[:, :-1]
        b = cover[1:, :] if axis == 0 else cover[:, 1:]
        total = a + b
        mean = numpy.divide(2 * a * b, total, out=numpy.zeros_like(total), where=total > 0)
        return mean / kit.SHEET[metal]

    def _solve(self, sources, held):
        nx, ny = self.nx, self.ny
        x0, y0 = self.window[:2]
        cells = nx * ny
        index = {metal: level * cells + numpy.arange(cells).reshape(nx, ny) for level, metal in enumerate(self.order)}
        size = len(self.order) * cells
        rows, columns, values = [], [], []

        def join(a, b, g):
            keep = g > 0
            rows.append(a[keep])
            columns.append(b[keep])
            values.append(g[keep])

        # join each metal's cells to their neighbours and to the metal above
        self.gx, self.gy = {}, {}
        for metal in self.order:
            self.gx[metal] = self._lateral(metal, 0)
            self.gy[metal] = self._lateral(metal, 1)
            join(index[metal][:-1, :].ravel(), index[metal][1:, :].ravel(), self.gx[metal].ravel())
            join(index[metal][:, :-1].ravel(), index[metal][:, 1:].ravel(), self.gy[metal].ravel())
        for cut, (lower, upper, _) in self.cuts.items():
            join(index[lower].ravel(), index[upper].ravel(), (self.counts[cut] / kit.CUT_OHM[cut]).ravel())
        a = numpy.concatenate(rows)
        b = numpy.concatenate(columns)
        g = numpy.concatenate(values)

        # feed the sources
        feed = numpy.zeros(size)
        self.total = 0.0
        for metal, shapes, current in sources:
            points = _centres(shapes & region(self.window))
            if not len(points):
                raise ValueError(f"no source shape on {metal} inside the window")
            i, j = self._cell(points)
            if (self.cover[metal][i, j] <= 0).any():
                raise ValueError(f"a source on {metal} lies off the net's {metal}")
            numpy.add.at(feed, index[metal][i, j], current / len(points))
            self.total += current

        # hold the port at 0 V, keep what reaches it
        present = numpy.concatenate([(self.cover[metal] > 0).ravel() for metal in self.order])
        port = numpy.zeros(size, dtype=bool)
        if held is None:
            for metal in self.order:
                for column in (0, nx - 1):
                    port[index[metal][column, :]] = True
        else:
            for metal, shapes in held:
                inside = _coverage(shapes, x0, y0, nx, ny, self.pitch) > 0.5
                port[index[metal][inside]] = True
        port &= present
        if not port.any():
            raise ValueError("the net does not reach its port inside the window")
        graph = scipy.sparse.coo_matrix((numpy.ones(len(a)), (a, b)), shape=(size, size))
        _, label = scipy.sparse.csgraph.connected_components(graph, directed=False)
        joined = numpy.isin(label, numpy.unique(label[port])) & present
        if (feed[~joined] != 0).any():
            raise ValueError("a source is not joined to a side edge through the net")

        # solve the free cells
        free = joined & ~port
        number = -numpy.ones(size, dtype=int)
        number[free] = numpy.arange(free.sum())
        diagonal = numpy.zeros(size)
        numpy.add.at(diagonal, a, g)
        numpy.add.at(diagonal, b, g)
        both = free[a] & free[b]
        matrix = scipy.sparse.coo_matrix(
            (numpy.concatenate([-g[both], -g[both], diagonal[free]]),
             (numpy.concatenate([number[a[both]], number[b[both]], numpy.arange(free.sum())]),
              numpy.concatenate([number[b[both]], number[a[both]], numpy.arange(free.sum())]))),
            shape=(free.sum(), free.sum())).tocsc()
        potential = numpy.zeros(size)
        potential[free] = scipy.sparse.linalg.spsolve(matrix, feed[free])
        potential[~joined] = numpy.nan
        self.feed = feed
        self.potential = {metal: potential[index[metal]] for metal in self.order}

    # results
    def resistance(self):
        """Resistance from the sources to the side edges, by the power the spread takes."""
        volts = numpy.concatenate([self.potential[metal].ravel() for metal in self.order])
        return float(numpy.nansum(self.feed * volts)) / self.total ** 2

    def cut_current(self, cut):
        """Current up through one cut layer in each cell, as an (nx, ny) array."""
        lower, upper, _ = self.cuts[cut]
        drop = numpy.nan_to_num(self.potential[lower] - self.potential[upper])
        return self.counts[cut] * drop / kit.CUT_OHM[cut]

    def windows(self, cut):
        """Arrays of one cut layer as (box, count, current, current of its busiest cut), busiest first."""
        lower, upper, shapes = self.cuts[cut]
        if shapes.is_empty():
            return []
        _, _, wide_space, _, _ = kit.CUT_RULES[cut]
        per_cut = numpy.abs(numpy.divide(self.cut_current(cut), self.counts[cut], out=numpy.zeros((self.nx, self.ny)),
                                         where=self.counts[cut] > 0))
        found = []
        for cluster in shapes.sized(kit.um(wide_space / 2 + 0.02)).merged().each():
            members = shapes.interacting(pya.Region(cluster))
            i, j = self._cell(_centres(members))
            currents = per_cut[i, j]
            box = members.bbox()
            found.append(((box.left * kit.DBU, box.bottom * kit.DBU, box.right * kit.DBU, box.top * kit.DBU),
                          members.count(), float(currents.sum()), float(currents.max())))
        return sorted(found, key=lambda item: -item[2])

    def section(self, metal, where, axis=0):
        """The metal's pieces across a line at a cell boundary: [(start, end, current)].

        axis 0 takes a vertical line at x = where and the current along x, axis 1 a
        horizontal line at y = where and the current along y.
        """
        x0, y0, x1, y1 = self.window
        start = (x0, y0)[axis]
        count = (self.nx, self.ny)[axis]
        step = int(round((where - start) / self.pitch)) - 1
        if not 0 <= step < count - 1:
            raise ValueError(f"{where} um is not a cell boundary inside the window")
        potential = numpy.nan_to_num(self.potential[metal])
        if axis == 0:
            line = region((where - 0.001, y0, where + 0.001, y1))
            flow = self.gx[metal][step, :] * (potential[step, :] - potential[step + 1, :])
            low, size = y0, self.ny
        else:
            line = region((x0, where - 0.001, x1, where + 0.001))
            flow = self.gy[metal][:, step] * (potential[:, step] - potential[:, step + 1])
            low, size = x0, self.nx
        centres = low + self.pitch * (numpy.arange(size) + 0.5)
        pieces = []
        for box in sorted(boxes_of(self.metals[metal] & line), key=lambda item: item[1 - axis]):
            a, b = box[1 - axis], box[3 - axis]
            if pieces and a <= pieces[-1][1] + 1e-6:
                pieces[-1][1] = max(pieces[-1][1], b)
            else:
                pieces.append([a, b])
        return [(a, b, float(flow[(centres > a) & (centres < b)].sum())) for a, b in pieces]

    def boundaries(self, axis=0):
        start = self.window[axis]
        count = (self.nx, self.ny)[axis]
        return [start + self.pitch * (step + 1) for step in range(count - 1)]
