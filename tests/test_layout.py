import json
import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import extraction  # noqa: E402
import kit  # noqa: E402


def cell_with(*shapes):
    cell = gdstk.Cell("case")
    for layer, box in shapes:
        kit.rect(cell, layer, *box)
    return cell


def substrate_tie(x0, y0, x1, y1):
    return [(kit.ACTIV, (x0, y0, x1, y1)), (kit.PSD, (x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1))]


# LATCH-UP DISTANCES
def test_lu_b_farthest_corner_of_an_n_area():
    cell = cell_with(*substrate_tie(0, 0, 1, 1), (kit.ACTIV, (10, 0, 12, 1)))
    lu_b, lu_a = kit.latch_up(cell)
    assert lu_b == pytest.approx(11.0, abs=0.01)
    assert lu_a == 0.0


def test_lu_b_misses_past_20_um_and_reads_the_far_side_first():
    near = cell_with(*substrate_tie(0, 0, 1, 1), (kit.ACTIV, (30, 0, 32, 1)))
    far = cell_with(*substrate_tie(31, 0, 32, 1), (kit.ACTIV, (0, 0, 2, 1)))
    assert kit.latch_up(near)[0] == pytest.approx(31.0, abs=0.01)
    assert kit.latch_up(far)[0] == pytest.approx(31.0, abs=0.01)
    assert kit.check_rules(near) == 1


def test_lu_b_without_a_tie_is_infinite():
    cell = cell_with((kit.ACTIV, (0, 0, 1, 1)))
    assert kit.latch_up(cell)[0] == float("inf")


def test_lu_a_measures_p_plus_in_a_well_to_its_n_tap():
    cell = cell_with((kit.NWELL, (-2, -2, 30, 3)), (kit.ACTIV, (0, 0, 1, 1)),
                     (kit.ACTIV, (24, 0, 25, 1)), (kit.PSD, (23.9, -0.1, 25.1, 1.1)),
                     *substrate_tie(-10, 0, -9, 1))
    assert kit.latch_up(cell)[1] == pytest.approx(24.0, abs=0.01)


# WIDE-METAL SPACE
def test_wide_metal1_space_is_measured_against_022():
    cell = cell_with((kit.METAL1, (0, 0, 1, 5)), (kit.METAL1, (1.2, 0, 1.4, 5)))
    ((layer, gap, rule),) = [r for r in kit.wide_spacing(cell) if r[1] < 1]
    assert (layer, rule) == (8, 0.22)
    assert gap == pytest.approx(0.2, abs=1e-6)
    assert kit.check_rules(cell) == 1


def test_narrow_lines_are_not_wide():
    cell = cell_with((kit.METAL1, (0, 0, 0.2, 5)), (kit.METAL1, (0.4, 0, 0.6, 5)))
    assert kit.wide_spacing(cell) == []


def test_metal2_past_10_um_needs_06():
    cell = cell_with((kit.METAL2, (0, 0, 12, 12)), (kit.METAL2, (12.5, 0, 12.8, 12)))
    rules = {rule for layer, gap, rule in kit.wide_spacing(cell) if layer == 10 and gap < 1}
    assert rules == {0.6}
    assert kit.check_rules(cell) == 1


# WELL JUNCTIONS
def test_junction_at_zero_bias_is_the_sum_of_the_kit_terms():
    farads = extraction.junction(100, 40, 0.0)
    assert farads == pytest.approx(100 * 70.13e-18 + 40 * 471.3008e-18 + 389.8354e-18 * 14.4)


def test_junction_falls_with_reverse_bias_and_refuses_forward_bias():
    expected = (100 * 70.13e-18 / (1 + 2.6 / 0.3357) ** 0.3874
                + 40 * 471.3008e-18 / (1 + 2.6 / 0.6372219) ** 0.2842892
                + 389.8354e-18 * 14.4 / (1 + 2.6 / 0.51) ** 0.3029153)
    assert extraction.junction(100, 40, 2.6) == pytest.approx(expected)
    assert expected == pytest.approx(18.15e-15, rel=1e-3)
    with pytest.raises(extraction.ExtractionError):
        extraction.junction(100, 40, -0.3)
    with pytest.raises(extraction.ExtractionError):
        extraction.junction(0, 40, 1.0)


NETLIST = """* cell, extracted by Magic
.subckt cell a tp vss
X0 a tp vss vss sg13_lv_nmos w=1u l=0.13u
Cw0 a vss 1e-16
.ends cell
"""


def test_junctions_go_in_before_ends_on_the_well_net():
    text = extraction.with_junctions(NETLIST, [{"net": "tp", "area_um2": 28.8, "perimeter_um": 22.4}])
    lines = text.splitlines()
    assert lines[-1] == ".ends cell"
    name, plus, minus, value = lines[-2].split()
    assert (name, plus, minus) == ("Cwell0", "tp", "vss")
    assert float(value) == pytest.approx(extraction.junction(28.8, 22.4, 2.6), rel=1e-3)


def test_unknown_well_net_and_broken_netlists_fail():
    with pytest.raises(extraction.ExtractionError):
        extraction.with_junctions(NETLIST, [{"net": "nowhere", "area_um2": 1, "perimeter_um": 4}])
    once = extraction.with_junctions(NETLIST, [{"net": "tp", "area_um2": 1, "perimeter_um": 4}])
    for twice in (once, once.replace("extracted by Magic", "extracted by the project")):
        with pytest.raises(extraction.ExtractionError):
            extraction.with_junctions(twice, [{"net": "tp", "area_um2": 1, "perimeter_um": 4}])
    with pytest.raises(extraction.ExtractionError):
        extraction.with_junctions(NETLIST.replace(".ends cell", ""),
                                 [{"net": "tp", "area_um2": 1, "perimeter_um": 4}])


def test_garbled_or_empty_wells_file_fails(tmp_path):
    path = tmp_path / "cell.wells.json"
    path.write_text("[{\"net\": \"tp\", ")
    with pytest.raises(extraction.ExtractionError):
        extraction.read_wells(path)
    path.write_text(json.dumps([]))
    with pytest.raises(extraction.ExtractionError):
        extraction.read_wells(path)
    path.write_text(json.dumps([{"net": "tp", "area_um2": 3}]))
    with pytest.raises(extraction.ExtractionError):
        extraction.read_wells(path)


def test_npn_takes_the_schematic_selft():
    netlist = "* q\n.subckt q c b e vss\nXQ1 c b e vss npn13g2 nx=1\nCw0 b c 1e-17\n.ends q\n"
    schematic = ".subckt q c b e vss\nXQ1 c b e vss npn13G2 Nx=1 selft=0\n.ends\n"
    lines = extraction.self_heating(netlist, schematic).splitlines()
    assert lines[2] == "XQ1 c b e vss npn13g2 nx=1 selft=0"
    assert lines[3] == "Cw0 b c 1e-17"


def test_npn_with_mixed_or_missing_selft_fails():
    netlist = "XQ1 c b e vss npn13g2 nx=1\n"
    mixed = "XQ1 c b e vss npn13G2 selft=0\nXQ2 c b e vss npn13G2 selft=1\n"
    missing = "XQ1 c b e vss npn13G2 selft=0\nXQ2 c b e vss npn13G2\n"
    for schematic in (mixed, missing):
        with pytest.raises(extraction.ExtractionError):
            extraction.self_heating(netlist, schematic)
