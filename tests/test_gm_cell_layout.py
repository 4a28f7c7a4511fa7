import importlib.util
from pathlib import Path

import gdstk
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "gm_cell.py"
NWELL = (31, 0)
METAL2 = (10, 0)


@pytest.fixture(scope="module")
def layout():
    spec = importlib.util.spec_from_file_location("gm_cell_layout", SCRIPT)
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


def wells_cell(*boxes):
    cell = gdstk.Cell("wells")
    for x0, y0, x1, y1 in boxes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=NWELL[0], datatype=NWELL[1]))
    return cell


def test_wells_have_area_perimeter_and_net(layout):
    cell = wells_cell((0, 0, 10, 4), (20, 0, 22, 3))
    entries = layout.kit.wells(cell, {"vdd": [(1, 1)], "tp": [(21, 1)]})
    by_net = {entry["net"]: entry for entry in entries}
    assert by_net["vdd"]["area_um2"] == pytest.approx(40.0)
    assert by_net["vdd"]["perimeter_um"] == pytest.approx(28.0)
    assert by_net["tp"]["area_um2"] == pytest.approx(6.0)
    assert by_net["tp"]["perimeter_um"] == pytest.approx(10.0)


def test_overlapping_wells_count_once(layout):
    # a device's own well inside a drawn one adds nothing
    cell = wells_cell((0, 0, 10, 4), (2, 1, 4, 3), (9, 0, 12, 4))
    entries = layout.kit.wells(cell, {"vdd": [(1, 1)]})
    assert len(entries) == 1
    assert entries[0]["area_um2"] == pytest.approx(48.0)
    assert entries[0]["perimeter_um"] == pytest.approx(32.0)


def test_well_space_between_nets_only(layout):
    cell = wells_cell((0, 0, 10, 4), (11, 0, 12, 4), (13.5, 0, 15, 4))
    entries = layout.kit.wells(cell, {"vdd": [(1, 1), (11.5, 1)], "tp": [(14, 1)]})
    assert layout.well_space(entries) == pytest.approx(1.5)
    entries = layout.kit.wells(cell, {"vdd": [(1, 1), (14, 1)], "tp": [(11.5, 1)]})
    assert layout.well_space(entries) == pytest.approx(1.0)


def test_well_without_a_net_fails(layout):
    cell = wells_cell((0, 0, 10, 4), (20, 0, 22, 3))
    with pytest.raises(ValueError):
        layout.kit.wells(cell, {"vdd": [(1, 1)]})


def test_merged_wells_of_two_nets_fail(layout):
    cell = wells_cell((0, 0, 10, 4), (10, 0, 12, 4))
    with pytest.raises(ValueError):
        layout.kit.wells(cell, {"vdd": [(1, 1)], "tp": [(11, 1)]})


def test_spacing_flags_only_different_nets(layout):
    # 0.2 um apart on Metal2 is under the 0.21 um space
    near = [("fp", METAL2, 0.0, 0.0, 1.0, 0.3), ("outp", METAL2, 0.0, 0.5, 1.0, 0.8)]
    assert len(layout.net_spacing(near)) == 1
    assert len(layout.net_spacing(list(reversed(near)))) == 1
    same = [("fp", METAL2, 0.0, 0.0, 1.0, 0.3), ("fp", METAL2, 0.0, 0.5, 1.0, 0.8)]
    assert layout.net_spacing(same) == []
    apart = [("fp", METAL2, 0.0, 0.0, 1.0, 0.3), ("outp", METAL2, 0.0, 0.52, 1.0, 0.8)]
    assert layout.net_spacing(apart) == []
