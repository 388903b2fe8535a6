# Kit guard bands in the cell's side strips (layout/bands.py)

import os
import sys

import pytest

LAYOUT_DIR = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout")
sys.path.insert(0, LAYOUT_DIR)
import bands  # noqa: E402
import kit  # noqa: E402
import pya  # noqa: E402
import row  # noqa: E402

KIT_PADS = ["sg13g2_IOPadAnalog", "sg13g2_IOPadIn", "sg13g2_IOPadVss"]


@pytest.fixture(scope="module")
def kit_layout():
    if not os.path.isfile(row.KIT_GDS):
        pytest.fail(f"no kit I/O GDS at {row.KIT_GDS}")
    layout = pya.Layout()
    layout.read(row.KIT_GDS)
    return layout


def heights_at_edge(layout, cell_name, layer_name):
    """The y ranges (um) of a layer that cross x = 0.1 um, in the edge strip of a kit cell."""
    cell = layout.cell(cell_name)
    if cell is None:
        pytest.fail(f"the kit's GDS has no cell {cell_name}")
    number, datatype = kit.LAYERS[layer_name]
    line = pya.Region(pya.Box(99, -1000, 101, 181000))
    shapes = (pya.Region(cell.begin_shapes_rec(layout.layer(number, datatype))) & line).merged()
    found = sorted((round(p.bbox().bottom * layout.dbu, 3), round(p.bbox().top * layout.dbu, 3))
                   for p in shapes.each())
    print(f"{cell_name} {layer_name} at its edge: {found}")
    return found


@pytest.mark.parametrize("cell_name", KIT_PADS)
def test_wells_and_implants_match_kit_pad_edges(kit_layout, cell_name):
    wells = sorted(band[1] for band in bands.BANDS if band[0] == "n")
    implants = sorted(band[1] for band in bands.BANDS if band[0] == "p")
    assert heights_at_edge(kit_layout, cell_name, "NWell") == wells
    assert heights_at_edge(kit_layout, cell_name, "pSD") == implants


@pytest.mark.parametrize("cell_name", KIT_PADS)
def test_metal1_meets_kit_metal1_at_the_joint(kit_layout, cell_name):
    kit_metal1 = heights_at_edge(kit_layout, cell_name, "Metal1")
    for band in bands.BANDS:
        low, high = band[3]
        assert any(low < top and high > bottom for bottom, top in kit_metal1), f"band {band[1]} meets no Metal1"


def stack(drop=None):
    """A Metal1 start with Via1, Metal2, Via2 and Metal3 above it, less one layer."""
    boxes = {"Metal1": (0, 0, 1000, 1000), "Via1": (400, 400, 590, 590), "Metal2": (0, 0, 1000, 3000),
             "Via2": (400, 2400, 590, 2590), "Metal3": (0, 2000, 1000, 3000)}
    return {name: pya.Region() if name == drop else pya.Region(pya.Box(*box)) for name, box in boxes.items()}


def test_flood_reaches_metal3_through_the_stack():
    drawn = stack()
    assert bands._flood(drawn, drawn["Metal1"]).area() == 1000 * 1000


@pytest.mark.parametrize("missing", ["Via1", "Metal2", "Via2"])
def test_flood_stops_at_a_missing_layer(missing):
    drawn = stack(missing)
    assert bands._flood(drawn, drawn["Metal1"]).is_empty()
