# Own layout rule checks (layout/check_rules.py): LU.b, wide-line spacing, guard ring.
# Each case is drawn as plain rectangles with klayout.db into tmp_path at test time.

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
M1, M2, TM2 = (8, 0), (10, 0), (134, 0)


def draw(path, shapes, cell="TOP"):
    """Write shapes [(layer, (x1, y1, x2, y2) in um), ...] as one cell of a GDS file."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for (layer, datatype), box in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def layers_of(tmp_path, shapes):
    return cr.Layers(draw(tmp_path / "case.gds", shapes), "TOP")


def diode_in_ring(x, y, spacing, size=10.0, ring=2.0):
    """A dantenna-like N+ diode (Activ + Recog.diode) at (x, y) in an NWell ring."""
    inner = (x - spacing, y - spacing, x + size + spacing, y + size + spacing)
    x1, y1, x2, y2 = inner
    return [(ACTIV, (x, y, x + size, y + size)),
            (RECOG, (x - 0.02, y - 0.02, x + size + 0.02, y + size + 0.02)),
            (NWELL, (x1 - ring, y1 - ring, x2 + ring, y1)),
            (NWELL, (x1 - ring, y2, x2 + ring, y2 + ring)),
            (NWELL, (x1 - ring, y1, x1, y2)),
            (NWELL, (x2, y1, x2 + ring, y2))]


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


# ---------------------------------------------------------------- guard ring

def test_guard_ring_spacing(tmp_path):
    layers = layers_of(tmp_path, diode_in_ring(0, 0, 6.0))
    assert cr.guard_ring_spacing_um(layers) == pytest.approx(6.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(6.0, 4.0), (4.0, 6.0)])
def test_guard_ring_reports_smaller(tmp_path, first, second):
    layers = layers_of(tmp_path, diode_in_ring(0, 0, first) + diode_in_ring(100, 0, second))
    assert cr.guard_ring_spacing_um(layers) == pytest.approx(4.0, abs=0.01)


# ---------------------------------------------------------------- command line

def test_command_line_figures(tmp_path):
    tie = [(ACTIV, (-30, 0, -29, 10)), (PSD, (-30.2, -0.2, -28.8, 10.2))]
    path = draw(tmp_path / "cell.gds", diode_in_ring(0, 0, 6.0) + tie
                + [(M1, (-40, 0, -30, 0.5)), (M1, (-36, 0.7, -34, 0.9))])
    code, figures, _ = run(path, "--cell", "TOP", "--ndiode-min", "5")
    assert code == 0
    assert figures["guard_ring_spacing_um"] == pytest.approx(6.0, abs=0.01)
    assert figures["guard_ring_margin_um"] == pytest.approx(1.0, abs=0.01)
    assert figures["lub_distance_um"] == pytest.approx(39.0, abs=0.05)   # x = 10 to -29
    assert figures["wide_space_violations"] == 1
    assert figures["wide_space_violations_metal1"] == 1
    assert figures["wide_space_violations_topmetal2"] == 0


@pytest.mark.parametrize("variant, spacing, margin", [("base", 6.0, 1.0), ("wide", 6.0, -6.0),
                                                      ("wide", 13.0, 1.0)])
def test_variant_minimum(tmp_path, variant, spacing, margin):
    tie = [(ACTIV, (-30, 0, -29, 10)), (PSD, (-30.2, -0.2, -28.8, 10.2))]
    path = draw(tmp_path / "cell.gds", diode_in_ring(0, 0, spacing) + tie)
    code, figures, _ = run(path, "--cell", "TOP", "--variant", variant)
    assert code == 0
    assert figures["guard_ring_spacing_um"] == pytest.approx(spacing, abs=0.01)
    assert figures["guard_ring_margin_um"] == pytest.approx(margin, abs=0.01)


def test_unknown_variant_fails(tmp_path):
    path = draw(tmp_path / "cell.gds", diode_in_ring(0, 0, 6.0))
    code, _, _ = run(path, "--cell", "TOP", "--variant", "narrow")
    assert code != 0


def garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(os.urandom(4096))
    return str(path)


@pytest.mark.parametrize("case", ["missing", "garbled", "no_cell", "no_activ", "no_diode"])
def test_bad_input_fails(tmp_path, case):
    good = diode_in_ring(0, 0, 6.0)
    path, cell = {
        "missing": (str(tmp_path / "none.gds"), "TOP"),
        "garbled": (garbled(tmp_path), "TOP"),
        "no_cell": (draw(tmp_path / "a.gds", good), "OTHER"),
        "no_activ": (draw(tmp_path / "b.gds", [(M1, (0, 0, 1, 1))]), "TOP"),
        "no_diode": (draw(tmp_path / "c.gds", [s for s in good if s[0] != RECOG]), "TOP"),
    }[case]
    code, figures, stderr = run(path, "--cell", cell)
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


TIE = [(ACTIV, (-30, 0, -29, 10)), (PSD, (-30.2, -0.2, -28.8, 10.2))]


def test_netlist_diodes_match(tmp_path):
    gds = draw(tmp_path / "cell.gds", diode_in_ring(0, 0, 6.0) + TIE)
    netlist = tmp_path / "cell.spice"
    netlist.write_text(NETLIST)
    code, figures, _ = run(gds, "--cell", "TOP", "--netlist", str(netlist))
    assert code == 0
    assert figures["pad_diodes_matched"] == 1


@pytest.mark.parametrize("case", ["two_listed", "other_cell", "missing"])
def test_netlist_mismatch_fails(tmp_path, case):
    gds = draw(tmp_path / "cell.gds", diode_in_ring(0, 0, 6.0) + TIE)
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
