# Own layout rule checks (layout/check_rules.py): LU.b, wide-line spacing, the rings of every
# N+ area on PAD and the pad path's current. Each case is drawn as plain rectangles and labels
# with klayout.db into tmp_path at test time.

import json
import os
import subprocess
import sys

import klayout.db as db
import pytest

LAYOUT_DIR = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout")
SCRIPT = os.path.join(LAYOUT_DIR, "check_rules.py")
sys.path.insert(0, LAYOUT_DIR)
import check_rules as cr  # noqa: E402

ACTIV, PSD, NWELL, RECOG = (1, 0), (14, 0), (31, 0), (99, 31)
GATPOLY, CONT, VIA1 = (5, 0), (6, 0), (19, 0)
M1, M2, TM2 = (8, 0), (10, 0), (134, 0)
M1_LABEL, M2_LABEL = (8, 25), (10, 25)
SIDES = ["bottom", "top", "left", "right"]


def draw(path, shapes, cell="TOP"):
    """Write [(layer, (x1, y1, x2, y2)) or (layer, text, (x, y)), ...] in um as one cell of a GDS file."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for item in shapes:
        (layer, datatype), shape = item[0], item[1]
        target = top.shapes(layout.layer(layer, datatype))
        if isinstance(shape, str):
            target.insert(db.DText(shape, *item[2]))
        else:
            target.insert(db.DBox(*shape))
    layout.write(str(path))
    return str(path)


def layers_of(tmp_path, shapes):
    return cr.Layers(draw(tmp_path / "case.gds", shapes), "TOP")


def run(*args):
    result = subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, {k: float(v) for k, v in figures.items()}, result.stderr


# ---------------------------------------------------------------- LU.b

def butted_strip(length):
    """N+ strip 1 um wide from x=0 to length, with a butted 1 um P+ tie at x<0."""
    return [(ACTIV, (-1, 0, length, 1)), (PSD, (-1.5, -0.5, 0, 1.5))]


def test_lub_long_strip_reports_far_end(tmp_path):
    assert cr.lub_distance_um(layers_of(tmp_path, butted_strip(30))) == pytest.approx(30, abs=0.05)


def test_lub_short_strip_passes(tmp_path):
    assert cr.lub_distance_um(layers_of(tmp_path, butted_strip(15))) == pytest.approx(15, abs=0.05)


def test_lub_near_end_in_reach_far_end_not(tmp_path):
    # Tie 5 um from the strip's near end: the kit deck's reading (some part within 20 um)
    # passes; the far end is 30 um away.
    layers = layers_of(tmp_path, [(ACTIV, (5, 0, 30, 1)), (ACTIV, (-1, 0, 0, 1)),
                                  (PSD, (-1.2, -0.2, 0.2, 1.2))])
    areas, ties = cr.nplus_outside_well(layers), cr.substrate_ties(layers)
    assert not areas.interacting(ties.sized(20000)).is_empty()
    assert cr.lub_distance_um(layers) == pytest.approx(30, abs=0.05)


def test_lub_is_euclidean(tmp_path):
    # 20 x 20 um N+ square, tie 1 um off its lower left corner: far corner at 21 * sqrt(2).
    layers = layers_of(tmp_path, [(ACTIV, (0, 0, 20, 20)), (ACTIV, (-2, -2, -1, -1)),
                                  (PSD, (-2.2, -2.2, -0.8, -0.8))])
    assert cr.lub_distance_um(layers) == pytest.approx(21 * 2 ** 0.5, abs=0.05)


def test_lub_n_plus_in_nwell_is_not_an_area(tmp_path):
    layers = layers_of(tmp_path, butted_strip(30) + [(NWELL, (-0.5, -2, 32, 3))])
    assert cr.lub_distance_um(layers) == 0


# ---------------------------------------------------------------- wide-line spacing

def wide_count(tmp_path, shapes, layer):
    return cr.wide_space_violations(layers_of(tmp_path, shapes))[layer]


@pytest.mark.parametrize("layer, name, width, gap, expected", [
    (M1, "metal1", 0.5, 0.20, 1),    # wide line, 2 um run at 0.20 < 0.22
    (M1, "metal1", 0.5, 0.25, 0),
    (M1, "metal1", 0.2, 0.20, 0),    # narrow line: not a wide-line case
    (M2, "metal2", 0.5, 0.23, 1),    # 0.23 < 0.24 on Metal2
    (M2, "metal2", 0.35, 0.23, 0),   # 0.35 um is wide on Metal1, not on Metal2
])
def test_wide_space_line_and_neighbour(tmp_path, layer, name, width, gap, expected):
    shapes = [(layer, (0, 0, 10, width)), (layer, (4, width + gap, 6, width + gap + 0.2))]
    assert wide_count(tmp_path, shapes, name) == expected


def test_wide_space_short_run_passes(tmp_path):
    shapes = [(M1, (0, 0, 10, 0.5)), (M1, (4, 0.7, 4.9, 0.9))]   # 0.9 um run, not above 1
    assert wide_count(tmp_path, shapes, "metal1") == 0


def test_wide_space_wide_to_wide_counts_once(tmp_path):
    shapes = [(M1, (0, 0, 10, 0.5)), (M1, (0, 0.7, 10, 1.2))]
    assert wide_count(tmp_path, shapes, "metal1") == 1


@pytest.mark.parametrize("run, expected", [(12, 1), (8, 0)])
def test_wide_space_ten_micron_rule(tmp_path, run, expected):
    shapes = [(M1, (0, 0, run, 12)), (M1, (0, 12.5, run, 24.5))]   # 0.5 um < 0.6 um
    assert wide_count(tmp_path, shapes, "metal1") == expected


@pytest.mark.parametrize("run, expected", [(60, 1), (40, 0)])
def test_wide_space_topmetal2(tmp_path, run, expected):
    shapes = [(TM2, (0, 0, run, 6)), (TM2, (0, 10, run, 16))]      # 4 um < 5 um
    assert wide_count(tmp_path, shapes, "topmetal2") == expected


# ---------------------------------------------------------------- rings of N+ areas on PAD

def grow(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def ring(outer, width, corner_gap=0.0, skip=None):
    """Four strips inside outer, the side strips corner_gap short of the end strips, one side left out."""
    x1, y1, x2, y2 = outer
    strips = {"bottom": (x1, y1, x2, y1 + width), "top": (x1, y2 - width, x2, y2),
              "left": (x1, y1 + width + corner_gap, x1 + width, y2 - width - corner_gap),
              "right": (x2 - width, y1 + width + corner_gap, x2, y2 - width - corner_gap)}
    return {side: box for side, box in strips.items() if side != skip}


def contacts(strip):
    """Three 0.16 um contacts along the middle of a strip."""
    x1, y1, x2, y2 = strip
    cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
    if x2 - x1 > y2 - y1:
        centres = [(x1 + (x2 - x1) * k / 4, cy) for k in (1, 2, 3)]
    else:
        centres = [(cx, y1 + (y2 - y1) * k / 4) for k in (1, 2, 3)]
    return [(CONT, (x - 0.08, y - 0.08, x + 0.08, y + 0.08)) for x, y in centres]


def pad_diode(x, y, spacing, size=10.0, label=M1_LABEL, p_skip=None, p_bare=None, p_gap=0.4,
              n_skip=None, n_bare=None, n_tie_skip=None):
    """An N+ diode on PAD at (x, y) in a contacted P+ ring, inside an n-well ring with a contacted tie.

    The P+ ring sits 1 um off the diode and is 1 um wide, with the kit's 0.4 um corner gaps. The
    n-well ring starts spacing um off the diode and is 2 um wide, with a 1 um tie 0.5 um inside it.
    """
    diode = (x, y, x + size, y + size)
    cx, cy = x + size / 2, y + size / 2
    shapes = [(ACTIV, diode), (RECOG, grow(diode, 0.02)), (M1, diode),
              (CONT, (cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08))]
    if label is not None:
        shapes.append((label, "pad", (cx, cy)))

    # P+ ring
    for side, strip in ring(grow(diode, 2.0), 1.0, p_gap, p_skip).items():
        shapes += [(ACTIV, strip), (PSD, grow(strip, 0.1))]
        if side != p_bare:
            shapes += contacts(strip)

    # n-well ring and its tie
    well = grow(diode, spacing + 2.0)
    shapes += [(NWELL, strip) for strip in ring(well, 2.0, 0.0, n_skip).values()]
    for side, strip in ring(grow(well, -0.5), 1.0, 0.4, n_skip or n_tie_skip).items():
        shapes.append((ACTIV, strip))
        if side != n_bare:
            shapes += contacts(strip)
    return shapes


def rings_of(tmp_path, shapes):
    return cr.pad_guard_rings(layers_of(tmp_path, shapes))


def test_good_double_ring_passes(tmp_path):
    count, opened, spacing = rings_of(tmp_path, pad_diode(0, 0, 6.0))
    assert (count, opened) == (1, 0)
    assert spacing == pytest.approx(6.0, abs=0.01)


@pytest.mark.parametrize("side", SIDES)
def test_p_ring_side_missing_fails(tmp_path, side):
    assert rings_of(tmp_path, pad_diode(0, 0, 6.0, p_skip=side))[:2] == (1, 1)


@pytest.mark.parametrize("side", SIDES)
def test_p_ring_side_without_contacts_fails(tmp_path, side):
    assert rings_of(tmp_path, pad_diode(0, 0, 6.0, p_bare=side))[:2] == (1, 1)


@pytest.mark.parametrize("gap, opened", [(0.0, 0), (0.4, 0), (1.0, 1)])
def test_p_ring_corner_gap(tmp_path, gap, opened):
    # The kit's tap rings leave 0.4 um at each corner; a wider gap is an open ring.
    assert rings_of(tmp_path, pad_diode(0, 0, 6.0, p_gap=gap))[:2] == (1, opened)


@pytest.mark.parametrize("side", SIDES)
def test_nwell_ring_side_missing_fails(tmp_path, side):
    count, opened, spacing = rings_of(tmp_path, pad_diode(0, 0, 6.0, n_skip=side))
    assert (count, opened) == (1, 1)
    assert spacing == pytest.approx(6.0, abs=0.01)   # the nearest n-well alone cannot see it


@pytest.mark.parametrize("side", SIDES)
def test_nwell_tie_side_missing_fails(tmp_path, side):
    assert rings_of(tmp_path, pad_diode(0, 0, 6.0, n_tie_skip=side))[:2] == (1, 1)


@pytest.mark.parametrize("side", SIDES)
def test_nwell_tie_side_without_contacts_fails(tmp_path, side):
    assert rings_of(tmp_path, pad_diode(0, 0, 6.0, n_bare=side))[:2] == (1, 1)


def test_n_plus_off_pad_is_ignored(tmp_path):
    stray = [(ACTIV, (40, 0, 45, 5)), (M1, (40, 0, 45, 5)), (CONT, (42.4, 2.4, 42.56, 2.56)),
             (M1_LABEL, "CORE", (42.5, 2.5))]
    count, opened, spacing = rings_of(tmp_path, pad_diode(0, 0, 6.0) + stray)
    assert (count, opened) == (1, 0)
    assert spacing == pytest.approx(6.0, abs=0.01)


def test_pad_found_through_metal1_and_via1(tmp_path):
    # A Metal2 strap labelled pad crosses both diodes' Metal1; only the first has Via1 under it.
    strap = [(M2, (-20, 4, 90, 6)), (M2_LABEL, "pad", (-19, 5)), (VIA1, (4.9, 4.9, 5.1, 5.1))]
    shapes = pad_diode(0, 0, 6.0, label=None) + pad_diode(60, 0, 4.0, label=None) + strap
    count, opened, spacing = rings_of(tmp_path, shapes)
    assert (count, opened) == (1, 0)
    assert spacing == pytest.approx(6.0, abs=0.01)


def test_label_on_drawing_layer(tmp_path):
    assert rings_of(tmp_path, pad_diode(0, 0, 6.0, label=M1))[:2] == (1, 0)


def test_gate_splits_drain_from_source(tmp_path):
    # NMOS with its drain on PAD at the left, its source 2 um from an n-well at the right.
    nmos = [(ACTIV, (0, 0, 3, 1)), (GATPOLY, (1, -0.3, 1.5, 1.3)),
            (CONT, (0.42, 0.42, 0.58, 0.58)), (M1, (0.3, 0.3, 0.7, 0.7)), (M1_LABEL, "pad", (0.5, 0.5)),
            (CONT, (2.17, 0.42, 2.33, 0.58)), (M1, (2.05, 0.3, 2.45, 0.7)),
            (NWELL, (5, -2, 8, 3))]
    count, opened, spacing = rings_of(tmp_path, nmos)
    assert (count, opened) == (1, 1)
    assert spacing == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(6.0, 4.0), (4.0, 6.0)])
def test_guard_ring_reports_smaller(tmp_path, first, second):
    count, opened, spacing = rings_of(tmp_path, pad_diode(0, 0, first) + pad_diode(100, 0, second))
    assert (count, opened) == (2, 0)
    assert spacing == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(None, "left"), ("left", None)])
def test_open_ring_counted_in_either_order(tmp_path, first, second):
    shapes = pad_diode(0, 0, 6.0, p_skip=first) + pad_diode(100, 0, 6.0, p_skip=second)
    assert rings_of(tmp_path, shapes)[:2] == (2, 1)


# ---------------------------------------------------------------- command line


def test_command_line_figures(tmp_path):
    path = draw(tmp_path / "cell.gds", pad_diode(0, 0, 6.0)
                + [(M1, (-40, 0, -30, 0.5)), (M1, (-36, 0.7, -34, 0.9))])
    code, figures, _ = run(path, "--cell", "TOP", "--ndiode-min", "5")
    assert code == 0
    assert figures["pad_n_areas"] == 1
    assert figures["pad_rings_open"] == 0
    assert figures["guard_ring_spacing_um"] == pytest.approx(6.0, abs=0.01)
    assert figures["guard_ring_margin_um"] == pytest.approx(1.0, abs=0.01)
    assert figures["lub_distance_um"] == pytest.approx(6.0, abs=0.05)   # diode centre to its P+ ring
    assert figures["wide_space_violations"] == 1
    assert figures["wide_space_violations_metal1"] == 1
    assert figures["wide_space_violations_topmetal2"] == 0
    assert not any(name.startswith("pad_path") for name in figures)


def test_command_line_open_ring(tmp_path):
    path = draw(tmp_path / "cell.gds", pad_diode(0, 0, 6.0, n_skip="left"))
    code, figures, stderr = run(path, "--cell", "TOP")
    assert code == 0
    assert figures["pad_rings_open"] == 1
    assert "no closed n-well ring" in stderr


@pytest.mark.parametrize("variant, spacing, margin", [("base", 6.0, 1.0), ("wide", 6.0, -6.0),
                                                      ("wide", 13.0, 1.0), ("esd", 4.0, -1.0)])
def test_variant_minimum(tmp_path, variant, spacing, margin):
    path = draw(tmp_path / "cell.gds", pad_diode(0, 0, spacing))
    code, figures, _ = run(path, "--cell", "TOP", "--variant", variant)
    assert code == 0
    assert figures["guard_ring_spacing_um"] == pytest.approx(spacing, abs=0.01)
    assert figures["guard_ring_margin_um"] == pytest.approx(margin, abs=0.01)


def test_unknown_variant_fails(tmp_path):
    path = draw(tmp_path / "cell.gds", pad_diode(0, 0, 6.0))
    code, _, _ = run(path, "--cell", "TOP", "--variant", "narrow")
    assert code != 0


def garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(os.urandom(4096))
    return str(path)


def label_in_child(path):
    """The good diode in the top cell, with its PAD label moved into a child cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top, child = layout.create_cell("TOP"), layout.create_cell("CHILD")
    for (layer, datatype), shape, *rest in pad_diode(0, 0, 6.0):
        if isinstance(shape, str):
            child.shapes(layout.layer(layer, datatype)).insert(db.DText(shape, *rest[0]))
        else:
            top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*shape))
    child.shapes(layout.layer(*M1)).insert(db.DBox(4, 4, 6, 6))
    top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    layout.write(str(path))
    return str(path)


@pytest.mark.parametrize("case", ["missing", "garbled", "no_cell", "no_activ", "no_label",
                                  "label_in_child", "label_off_metal", "no_n_plus_on_pad"])
def test_bad_input_fails(tmp_path, case):
    good = pad_diode(0, 0, 6.0)
    unlabelled = pad_diode(0, 0, 6.0, label=None)
    path, cell = {
        "missing": (str(tmp_path / "none.gds"), "TOP"),
        "garbled": (garbled(tmp_path), "TOP"),
        "no_cell": (draw(tmp_path / "a.gds", good), "OTHER"),
        "no_activ": (draw(tmp_path / "b.gds", [(M1, (0, 0, 1, 1)), (M1_LABEL, "pad", (0.5, 0.5))]), "TOP"),
        "no_label": (draw(tmp_path / "c.gds", unlabelled), "TOP"),
        "label_in_child": (label_in_child(tmp_path / "d.gds"), "TOP"),
        "label_off_metal": (draw(tmp_path / "e.gds", unlabelled + [(M1_LABEL, "pad", (-50, -50))]), "TOP"),
        "no_n_plus_on_pad": (draw(tmp_path / "f.gds", unlabelled + [(M1, (-50, -50, -45, -45)),
                                                                    (M1_LABEL, "pad", (-48, -48))]), "TOP"),
    }[case]
    code, figures, stderr = run(path, "--cell", cell)
    assert code != 0
    assert figures == {}
    assert "error" in stderr


# ---------------------------------------------------------------- pad path current

def strap(x, width, layer=M2):
    return [(layer, (x, 0, x + width, 50))]


def via_array(x, y, nx, ny, pitch=0.41):
    return [(VIA1, (x + i * pitch, y + j * pitch, x + i * pitch + 0.19, y + j * pitch + 0.19))
            for i in range(nx) for j in range(ny)]


def path_entry(conductors=(), cuts=(), resistance=0.12, name="pad_vdd", current=None):
    """One path; cuts are (cut, box, current) or (cut, box, current, busiest cut's current)."""
    currents = [item[2] for item in list(conductors) + list(cuts)]
    return {"name": name, "resistance_ohm": resistance,
            "current_a": max(currents, default=2.0) if current is None else current, "stress": "test stress",
            "conductors": [{"metal": metal, "line": line, "current_a": current, "why": "test"}
                           for metal, line, current in conductors],
            "cuts": [{"cut": item[0], "box": item[1], "current_a": item[2], "why": "test",
                      **({"busiest_cut_a": item[3]} if len(item) > 3 else {})} for item in cuts]}


def paths_file(tmp_path, paths, stress=2.0):
    path = tmp_path / "pad_path.json"
    path.write_text(json.dumps({"stress_a": stress, "paths": paths}))
    return str(path)


def path_file(tmp_path, conductors=(), cuts=(), stress=2.0, resistance=0.12, name="pad_vdd"):
    return paths_file(tmp_path, [path_entry(conductors, cuts, resistance, name)], stress)


VIAS = via_array(100, 10, 3, 4)
VIA_BOX = [99.9, 9.9, 101.2, 11.6]


@pytest.mark.parametrize("layer, metal, width, thickness", [
    (M2, "Metal2", 4.0, 0.49), (M1, "Metal1", 4.0, 0.42), (TM2, "TopMetal2", 6.0, 3.0)])
def test_strap_density(tmp_path, layer, metal, width, thickness):
    layers = layers_of(tmp_path, strap(0, width, layer) + VIAS)
    figures = dict(cr.pad_path_figures(layers, path_file(
        tmp_path, [(metal, [-1, 25, width + 1, 25], 2.0)], [("Via1", VIA_BOX, 0.06)])))
    expected = 2.0 / (width * 1e-4 * thickness * 1e-4)   # A over cm2
    assert figures["pad_path_current_density"] == pytest.approx(expected, rel=1e-3)


def test_cut_count_and_current(tmp_path):
    layers = layers_of(tmp_path, strap(0, 4) + VIAS + via_array(100, 20, 2, 2))
    assert cr.cut_count(layers, "Via1", VIA_BOX) == 12
    figures = dict(cr.pad_path_figures(layers, path_file(
        tmp_path, [("Metal2", [-1, 25, 5, 25], 2.0)], [("Via1", VIA_BOX, 0.06)])))
    per_cut_limit = 1.5e7 * 0.0361e-8                      # A
    assert figures["pad_path_cut_current"] == pytest.approx(0.06 / 12 / per_cut_limit, rel=1e-3)


@pytest.mark.parametrize("line, width", [([-1, 25, 8, 25], 4.0),    # midpoint on the 4 um strip
                                         ([-1, 25, 13, 25], 2.0)])  # midpoint on the 2 um strip
def test_line_measures_the_strip_under_it(tmp_path, line, width):
    layers = layers_of(tmp_path, strap(0, 4) + strap(5, 2))
    assert cr.line_width_um(layers, "Metal2", line) == pytest.approx(width, abs=1e-3)


def test_line_subtracts_slits(tmp_path):
    layers = layers_of(tmp_path, strap(0, 10) + [((10, 24), (4, 10, 5, 40))])
    assert cr.line_width_um(layers, "Metal2", [-1, 25, 11, 25]) == pytest.approx(9.0, abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_conductor_in_either_order(tmp_path, order):
    lines = [("Metal2", [-1, 25, 5, 25], 2.0), ("Metal2", [9, 25, 13, 25], 2.0)][::order]
    layers = layers_of(tmp_path, strap(0, 4) + strap(10, 2) + VIAS)
    figures = dict(cr.pad_path_figures(layers, path_file(tmp_path, lines, [("Via1", VIA_BOX, 0.06)])))
    assert figures["pad_path_current_density"] == pytest.approx(2.0 / (2e-4 * 0.49e-4), rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_cut_in_either_order(tmp_path, order):
    small = [99.9, 19.9, 100.8, 20.8]                       # the 2 x 2 array
    cuts = [("Via1", VIA_BOX, 0.06), ("Via1", small, 0.02)][::order]
    layers = layers_of(tmp_path, strap(0, 4) + VIAS + via_array(100, 20, 2, 2))
    figures = dict(cr.pad_path_figures(layers, path_file(tmp_path, [("Metal2", [-1, 25, 5, 25], 2.0)], cuts)))
    assert figures["pad_path_cut_current"] == pytest.approx(0.02 / 4 / (1.5e7 * 0.0361e-8), rel=1e-3)


def good_cell(tmp_path):
    return draw(tmp_path / "cell.gds", pad_diode(0, 0, 6.0) + strap(200, 4) + via_array(300, 10, 3, 4))


GOOD_CUT = ("Via1", [299.9, 9.9, 301.2, 11.6], 0.06)
GOOD_LINE = ("Metal2", [199, 25, 205, 25], 2.0)


def test_command_line_pad_path(tmp_path):
    code, figures, stderr = run(good_cell(tmp_path), "--cell", "TOP", "--pad-path",
                                path_file(tmp_path, [GOOD_LINE], [GOOD_CUT]))
    assert code == 0
    assert figures["pad_path_current_density"] == pytest.approx(2.0 / (4e-4 * 0.49e-4), rel=1e-3)
    assert figures["pad_path_cut_current"] == pytest.approx(0.005 / (1.5e7 * 0.0361e-8), rel=1e-3)
    assert figures["pad_path_drop_v_pad_vdd"] == pytest.approx(0.12)
    assert "pad path pad_vdd: worst conductor" in stderr
    assert "pad path pad_vdd: worst cut" in stderr


def test_busiest_cut_sets_the_load(tmp_path):
    # 12 cuts share 0.03 A (2.5 mA each) but the solve puts 4.5 mA in the busiest one
    layers = layers_of(tmp_path, strap(0, 4) + VIAS)
    limit = 1.5e7 * 0.0361e-8
    line = [("Metal2", [-1, 25, 5, 25], 0.03)]
    busy = dict(cr.pad_path_figures(layers, path_file(tmp_path, line, [("Via1", VIA_BOX, 0.03, 0.0045)])))
    assert busy["pad_path_cut_current"] == pytest.approx(0.0045 / limit, rel=1e-3)

    # a busiest cut below the array's average cannot lower the load
    even = dict(cr.pad_path_figures(layers, path_file(tmp_path, line, [("Via1", VIA_BOX, 0.03, 0.001)])))
    assert even["pad_path_cut_current"] == pytest.approx(0.0025 / limit, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_each_path_figures_in_either_order(tmp_path, order):
    # pad_vss runs 1 A over the 2 um strip, pad_vdd 1 A over the 4 um strip
    layers = layers_of(tmp_path, strap(0, 4) + strap(10, 2) + VIAS)
    paths = [path_entry([("Metal2", [-1, 25, 5, 25], 1.0)], [("Via1", VIA_BOX, 0.02)], name="pad_vdd"),
             path_entry([("Metal2", [9, 25, 13, 25], 1.0)], [("Via1", VIA_BOX, 0.04)], name="pad_vss")][::order]
    figures = dict(cr.pad_path_figures(layers, paths_file(tmp_path, paths)))
    assert figures["pad_path_current_density_pad_vdd"] == pytest.approx(1.0 / (4e-4 * 0.49e-4), rel=1e-3)
    assert figures["pad_path_current_density_pad_vss"] == pytest.approx(1.0 / (2e-4 * 0.49e-4), rel=1e-3)
    assert figures["pad_path_current_density"] == figures["pad_path_current_density_pad_vss"]
    limit = 1.5e7 * 0.0361e-8
    assert figures["pad_path_cut_current_pad_vdd"] == pytest.approx(0.02 / 12 / limit, rel=1e-3)
    assert figures["pad_path_cut_current"] == pytest.approx(0.04 / 12 / limit, rel=1e-3)


def test_log_lists_every_share(tmp_path):
    # two arrays carry 0.5 and 0.25 of the path's 0.04 A
    code, _, stderr = run(good_cell(tmp_path), "--cell", "TOP", "--pad-path", paths_file(tmp_path, [path_entry(
        [GOOD_LINE[:2] + (0.04,)], [("Via1", GOOD_CUT[1], 0.02, 0.002), ("Via1", GOOD_CUT[1], 0.01)],
        current=0.04)]))
    assert code == 0
    assert "pad path pad_vdd: 0.04 A, test stress" in stderr
    assert "12 Via1 in [299.9, 9.9, 301.2, 11.6], 0.02 A (0.500 of the path)" in stderr
    assert "busiest cut 2.00 mA" in stderr
    assert "0.01 A (0.250 of the path)" in stderr
    assert "4.000 um wide, 0.04 A (1.000 of the path)" in stderr


@pytest.mark.parametrize("case", ["missing", "empty", "garbled", "no_paths", "line_over_space",
                                  "line_ends_inside", "cut_box_empty", "low_stress", "unknown_metal",
                                  "bad_name", "no_stress", "no_path_current", "path_over_stress",
                                  "share_over_path", "busiest_over_array", "busiest_garbled"])
def test_bad_pad_path_fails(tmp_path, case):
    if case in ("empty", "garbled"):
        path = tmp_path / "pad_path.json"
        path.write_text("" if case == "empty" else '{"stress_a": 2.0, "paths": [')
        path = str(path)
    elif case == "missing":
        path = str(tmp_path / "none.json")
    elif case == "no_paths":
        path = tmp_path / "pad_path.json"
        path.write_text('{"stress_a": 2.0, "paths": []}')
        path = str(path)
    else:
        line, cut, stress, name = GOOD_LINE, GOOD_CUT, 2.0, "pad_vdd"
        if case == "line_over_space":
            line = ("Metal2", [150, 25, 160, 25], 2.0)
        elif case == "line_ends_inside":
            line = ("Metal2", [199, 25, 203, 25], 2.0)
        elif case == "cut_box_empty":
            cut = ("Via1", [350, 10, 360, 20], 0.06)
        elif case == "low_stress":
            stress, line, cut = 1.0, ("Metal2", [199, 25, 205, 25], 1.0), ("Via1", GOOD_CUT[1], 0.03)
        elif case == "unknown_metal":
            line = ("Metal9", GOOD_LINE[1], 2.0)
        elif case == "bad_name":
            name = "pad vdd"
        entry = path_entry([line], [cut], name=name)
        if case == "no_stress":
            del entry["stress"]
        elif case == "no_path_current":
            del entry["current_a"]
        elif case == "path_over_stress":
            entry["current_a"] = 2.5
        elif case == "share_over_path":
            entry["current_a"] = 1.0
        elif case == "busiest_over_array":
            entry["cuts"][0]["busiest_cut_a"] = 0.07
        elif case == "busiest_garbled":
            entry["cuts"][0]["busiest_cut_a"] = "0.001"
        path = paths_file(tmp_path, [entry], stress)
    code, figures, stderr = run(good_cell(tmp_path), "--cell", "TOP", "--pad-path", path)
    assert code != 0
    assert figures == {}
    assert "error" in stderr


# ---------------------------------------------------------------- netlist

NETLIST = """* extracted
.subckt TOP PAD VDD VSS
X0 VSS PAD dantenna l=10u w=10u
X1 PAD VDD dpantenna l=46u w=0.78u
.ends TOP
"""


def test_netlist_diodes_match(tmp_path):
    gds = draw(tmp_path / "cell.gds", pad_diode(0, 0, 6.0))
    netlist = tmp_path / "cell.spice"
    netlist.write_text(NETLIST)
    code, figures, _ = run(gds, "--cell", "TOP", "--netlist", str(netlist))
    assert code == 0
    assert figures["pad_diodes_matched"] == 1


@pytest.mark.parametrize("case", ["two_listed", "other_cell", "missing"])
def test_netlist_mismatch_fails(tmp_path, case):
    gds = draw(tmp_path / "cell.gds", pad_diode(0, 0, 6.0))
    netlist = tmp_path / "cell.spice"
    text = {"two_listed": NETLIST.replace("X1", "X2 VSS PAD dantenna l=5u w=5u\nX1"),
            "other_cell": NETLIST.replace("TOP", "OTHER"),
            "missing": None}[case]
    if text is not None:
        netlist.write_text(text)
    code, figures, stderr = run(gds, "--cell", "TOP", "--netlist", str(netlist))
    assert code != 0
    assert figures == {}
    assert "error" in stderr


# ---------------------------------------------------------------- kit ESD diodes

RECOG_ESD = (99, 30)


def esd_diode(x, y, kind):
    """A kit-like ESD diode at (x, y): an emitter inside its own contacted ring, inside an outer ring.

    diodevss: N+ emitter in a P+ ring in the substrate, inside an N+ tie in an n-well ring.
    diodevdd: P+ emitter in an N+ tie ring in an n-well, inside a P+ substrate ring.
    """
    outline = (x, y, x + 14.0, y + 20.0)
    emitter = (x + 6.0, y + 6.0, x + 8.0, y + 14.0)
    shapes = [(RECOG_ESD, outline), (ACTIV, emitter)]
    inner = ring(grow(emitter, 2.0), 1.0)
    outer = ring(grow(outline, -0.4), 0.6)
    if kind == "diodevss":
        shapes += [(NWELL, strip) for strip in ring(outline, 1.5).values()]
        shapes += [(ACTIV, strip) for strip in outer.values()]
        shapes += [(layer, strip) for strip in inner.values() for layer in (ACTIV, PSD)]
    else:
        shapes += [(PSD, emitter), (NWELL, grow(outline, -1.5))]
        shapes += [(ACTIV, strip) for strip in inner.values()]
        shapes += [(layer, strip) for strip in outer.values() for layer in (ACTIV, PSD)]
    return shapes


def esd_row(*kinds, x=40.0):
    """ESD diodes side by side from x, outlines abutting, so that like outer rings merge."""
    return [shape for index, kind in enumerate(kinds) for shape in esd_diode(x + 14.0 * index, 0.0, kind)]


def test_esd_diodes_counted_by_kind(tmp_path):
    shapes = pad_diode(0, 0, 6.0) + esd_row("diodevdd", "diodevss", "diodevss")
    assert cr.drawn_pad_diodes(layers_of(tmp_path, shapes)) == {"dantenna": 1, "diodevdd": 1, "diodevss": 2}


def test_esd_diodes_counted_in_either_order(tmp_path):
    shapes = esd_row("diodevss", "diodevdd", "diodevdd", "diodevdd")
    assert cr.esd_diodes(layers_of(tmp_path, shapes)) == {"diodevdd": 3, "diodevss": 1}


ESD_NETLIST = """* extracted
.subckt TOP PAD VDD VSS
X0 VSS PAD dantenna l=10u w=10u
X1 VDD PAD VSS diodevdd_4kv
D$2 VSS PAD VDD
+ diodevss_4kv m=1
X3 VDD PAD VSS diodevss_4kv
X4 PAD VDD dpantenna l=46u w=0.78u
.ends TOP
"""


def test_esd_netlist_counted_by_kind(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(ESD_NETLIST)
    assert cr.netlist_diodes(str(netlist), "TOP") == {"dantenna": 1, "diodevdd": 1, "diodevss": 2}


def test_esd_netlist_match(tmp_path):
    gds = draw(tmp_path / "cell.gds", pad_diode(0, 0, 6.0) + esd_row("diodevdd", "diodevss", "diodevss"))
    netlist = tmp_path / "cell.spice"
    netlist.write_text(ESD_NETLIST)
    code, figures, stderr = run(gds, "--cell", "TOP", "--netlist", str(netlist))
    assert code == 0, stderr
    assert figures["pad_diodes_matched"] == 4


def test_esd_netlist_under_another_name(tmp_path):
    gds = draw(tmp_path / "cell.gds", pad_diode(0, 0, 6.0) + esd_row("diodevdd", "diodevss", "diodevss"))
    netlist = tmp_path / "cell.spice"
    netlist.write_text(ESD_NETLIST.replace("TOP", "flat_layout"))
    code, figures, _ = run(gds, "--cell", "TOP", "--netlist", str(netlist), "--netlist-cell", "flat_layout")
    assert code == 0
    assert figures["pad_diodes_matched"] == 4
    code, figures, _ = run(gds, "--cell", "TOP", "--netlist", str(netlist))
    assert code != 0


@pytest.mark.parametrize("case", ["no_esd", "swapped", "one_missing", "dantenna_missing"])
def test_esd_netlist_mismatch_fails(tmp_path, case):
    gds = draw(tmp_path / "cell.gds", pad_diode(0, 0, 6.0) + esd_row("diodevdd", "diodevss", "diodevss"))
    netlist = tmp_path / "cell.spice"
    text = {"no_esd": NETLIST,
            "swapped": ESD_NETLIST.replace("X3 VDD PAD VSS diodevss_4kv", "X3 VDD PAD VSS diodevdd_4kv"),
            "one_missing": ESD_NETLIST.replace("X3 VDD PAD VSS diodevss_4kv\n", ""),
            "dantenna_missing": ESD_NETLIST.replace("X0 VSS PAD dantenna l=10u w=10u\n", "")}[case]
    netlist.write_text(text)
    code, figures, stderr = run(gds, "--cell", "TOP", "--netlist", str(netlist))
    assert code != 0
    assert figures == {}
    assert "differ in pad diodes" in stderr
