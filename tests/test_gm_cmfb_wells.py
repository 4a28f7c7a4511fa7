import importlib.util
from pathlib import Path

import gdstk
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "gm_cmfb.py"


@pytest.fixture(scope="module")
def layout():
    spec = importlib.util.spec_from_file_location("gm_cmfb_layout", SCRIPT)
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


def well_cell(layout, *boxes):
    cell = gdstk.Cell("wells")
    for x0, y0, x1, y1 in boxes:
        layout.rect(cell, layout.NWELL, x0, y0, x1, y1)
    return cell


def test_each_well_gets_its_area_perimeter_and_net(layout):
    # a 10 x 4 well, and an L of 2 x 6 plus 4 x 2 that overlap in a 2 x 2 corner
    cell = well_cell(layout, (0, 0, 10, 4), (20, 0, 22, 6), (20, 0, 24, 2))
    found = layout.wells(cell, {"ta": (5, 2), "vdd": (23, 1)})
    by_net = {well["net"]: well for well in found}
    assert sorted(by_net) == ["ta", "vdd"]
    assert by_net["ta"]["area_um2"] == pytest.approx(40.0)
    assert by_net["ta"]["perimeter_um"] == pytest.approx(28.0)
    assert by_net["vdd"]["area_um2"] == pytest.approx(16.0)
    assert by_net["vdd"]["perimeter_um"] == pytest.approx(20.0)


def test_same_wells_in_the_other_order(layout):
    cell = well_cell(layout, (20, 0, 24, 2), (20, 0, 22, 6), (0, 0, 10, 4))
    found = layout.wells(cell, {"vdd": (23, 1), "ta": (5, 2)})
    assert {well["net"]: well["area_um2"] for well in found} == {"ta": 40.0, "vdd": 16.0}


def test_a_well_without_a_tap_fails(layout):
    cell = well_cell(layout, (0, 0, 10, 4), (20, 0, 22, 6))
    with pytest.raises(SystemExit):
        layout.wells(cell, {"ta": (5, 2)})


def test_a_well_with_taps_of_two_nets_fails(layout):
    cell = well_cell(layout, (0, 0, 10, 4))
    with pytest.raises(SystemExit):
        layout.wells(cell, {"ta": (2, 2), "vdd": (8, 2)})


def test_a_tap_outside_every_well_fails(layout):
    cell = well_cell(layout, (0, 0, 10, 4))
    with pytest.raises(SystemExit):
        layout.wells(cell, {"ta": (5, 2), "vdd": (30, 2)})
    with pytest.raises(SystemExit):
        layout.wells(gdstk.Cell("empty"), {"ta": (5, 2)})
