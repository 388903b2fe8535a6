# Current spread through a rail (layout/rails.py)

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
import kit  # noqa: E402
import pya  # noqa: E402
import rails  # noqa: E402

SHEET = kit.SHEET["Metal3"]


def boxes(*items):
    reg = pya.Region()
    for box in items:
        reg.insert(rails.region(box))
    return reg


def strip(current=1.0, **options):
    """A 0.5 um Metal3 strip 10.5 um long fed in its middle cell, its ends held at 0 V."""
    metals = {"Metal3": boxes((0.0, 0.0, 10.5, 0.5))}
    feed = [("Metal3", boxes((5.1, 0.1, 5.4, 0.4)), current)]
    return rails.Spread(metals, {}, feed, (0.0, 0.0, 10.5, 0.5), **options)


def test_strip_resistance_and_split():
    # ten cells to either end, both halves in parallel
    spread = strip()
    assert spread.resistance() == pytest.approx(5 * SHEET, rel=1e-9)
    (_, _, left), = spread.section("Metal3", 2.5)
    (_, _, right), = spread.section("Metal3", 8.0)
    assert left == pytest.approx(-0.5, rel=1e-9)
    assert right == pytest.approx(0.5, rel=1e-9)


def test_sections_scale_with_current():
    (_, _, one), = strip(1.0).section("Metal3", 8.0)
    (_, _, two), = strip(2.0).section("Metal3", 8.0)
    assert two == pytest.approx(2 * one, rel=1e-9)
    assert strip(2.0).resistance() == pytest.approx(strip(1.0).resistance(), rel=1e-9)


def test_all_current_through_one_cut():
    # a Metal3 island in the middle cell reaches the Metal4 strip through one Via3
    metals = {"Metal3": boxes((5.0, 0.0, 5.5, 0.5)), "Metal4": boxes((0.0, 0.0, 10.5, 0.5))}
    cuts = {"Via3": boxes((5.155, 0.155, 5.345, 0.345))}
    spread = rails.Spread(metals, cuts, [("Metal3", boxes((5.1, 0.1, 5.4, 0.4)), 0.01)], (0.0, 0.0, 10.5, 0.5))
    (box, count, current, busiest), = spread.windows("Via3")
    assert count == 1
    assert current == pytest.approx(0.01, rel=1e-9)
    assert busiest == pytest.approx(0.01, rel=1e-9)
    assert spread.resistance() == pytest.approx(kit.CUT_OHM["Via3"] + 5 * SHEET, rel=1e-9)


def test_nearer_window_carries_more():
    # a Metal5 stub fed at its end reaches a TopMetal1 strip through TopVia1 at 1 um and 4 um
    metals = {"Metal5": boxes((0.0, 0.0, 5.0, 0.5)), "TopMetal1": boxes((0.0, 0.0, 10.5, 0.5))}
    cuts = {"TopVia1": boxes((1.04, 0.04, 1.46, 0.46), (4.04, 0.04, 4.46, 0.46))}
    feed = [("Metal5", boxes((0.1, 0.1, 0.4, 0.4)), 1.0)]
    spread = rails.Spread(metals, cuts, feed, (0.0, 0.0, 10.5, 0.5),
                          port=[("TopMetal1", boxes((10.0, 0.0, 10.5, 0.5)))])
    near, far = sorted(spread.windows("TopVia1"), key=lambda item: item[0][0])
    assert near[2] + far[2] == pytest.approx(1.0, rel=1e-9)

    # from the near window both ways meet at the far one: six cells of either metal and one cut
    cut = kit.CUT_OHM["TopVia1"]
    ratio = (6 * kit.SHEET["Metal5"] + cut) / (cut + 6 * kit.SHEET["TopMetal1"])
    assert near[2] / far[2] == pytest.approx(ratio, rel=1e-9)


def test_section_along_y():
    # a vertical strip fed at its foot and held at its head
    metals = {"Metal3": boxes((0.0, 0.0, 0.5, 10.5))}
    feed = [("Metal3", boxes((0.1, 0.1, 0.4, 0.4)), 0.3)]
    spread = rails.Spread(metals, {}, feed, (0.0, 0.0, 0.5, 10.5), port=[("Metal3", boxes((0.0, 10.0, 0.5, 10.5)))])
    (start, end, current), = spread.section("Metal3", 5.0, axis=1)
    assert (start, end) == pytest.approx((0.0, 0.5))
    assert current == pytest.approx(0.3, rel=1e-9)
    assert spread.resistance() == pytest.approx(20 * SHEET, rel=1e-9)


@pytest.mark.parametrize("case", ["source_off_metal", "unjoined_source", "ragged_window", "cut_off_metal",
                                  "skipped_level", "no_port"])
def test_bad_spread_fails(case):
    metals = {"Metal3": boxes((0.0, 0.0, 10.5, 0.5))}
    cuts = {}
    feed = [("Metal3", boxes((5.1, 0.1, 5.4, 0.4)), 1.0)]
    window = (0.0, 0.0, 10.5, 0.5)
    port = None
    if case == "source_off_metal":
        metals = {"Metal3": boxes((0.0, 0.0, 4.0, 0.5), (6.0, 0.0, 10.5, 0.5))}
    elif case == "unjoined_source":
        metals = {"Metal3": boxes((0.0, 0.0, 4.0, 0.5), (4.5, 0.0, 6.0, 0.5), (6.5, 0.0, 10.5, 0.5))}
    elif case == "ragged_window":
        window = (0.0, 0.0, 10.3, 0.5)
    elif case == "cut_off_metal":
        metals["Metal4"] = boxes((0.0, 0.0, 2.0, 0.5))
        cuts = {"Via3": boxes((5.155, 0.155, 5.345, 0.345))}
    elif case == "skipped_level":
        metals["Metal5"] = boxes((0.0, 0.0, 10.5, 0.5))
    elif case == "no_port":
        port = [("Metal3", boxes((20.0, 0.0, 21.0, 0.5)))]
    with pytest.raises(ValueError):
        rails.Spread(metals, cuts, feed, window, port=port)
