import csv
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "results.py"
CASES = ROOT / "tests" / "cases" / "results"


@pytest.fixture()
def results(tmp_path, monkeypatch):
    spec = importlib.util.spec_from_file_location("results_table", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    monkeypatch.setattr(module, "SPEC", tmp_path)
    return module


@pytest.fixture()
def cases(results, monkeypatch):
    """The generator on the small configuration of tests/cases/results."""
    monkeypatch.setattr(results, "SIGNOFF", CASES / "signoff")

    def use(folder):
        monkeypatch.setattr(results, "SPEC", CASES / folder)
        return results
    return use


def write_run(folder, records, rows):
    with open(folder / "values.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["row", "where", "value", "unit", "netlist"])
        writer.writeheader()
        for row, where, value in records:
            writer.writerow({"row": row, "where": where, "value": value, "unit": "",
                             "netlist": "schematic"})
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|"]
    lines += [f"| {row.get('about', '')} | x | x | x | x | x | x | met on the schematic |"
              for row in rows.values()]
    (folder / "table.md").write_text("\n".join(lines) + "\n")


def cells(table, row):
    line = next(line for line in table.splitlines() if line.startswith(f"| {row} |"))
    return [cell.strip() for cell in line.strip("|").split("|")][4:8]


def rst_rows(text):
    """Rows of the list-table in text, by their first cell."""
    rows, current = {}, None
    for line in text.splitlines():
        if line.startswith("   * -"):
            current = [line[6:].strip()]
            rows[current[0]] = current
        elif line.startswith("     -") and current is not None:
            current.append(line[6:].strip())
    return rows


# README TABLE
# each corner holds two values, in both orders, so the pick cannot be the first or the last
RECORDS = [
    ("f0_low_min", "tt", 16.3), ("f0_low_min", "tt", 21.5),
    ("f0_low_min", "ss_hot", 24.0), ("f0_low_min", "ss_hot", 12.5),
    ("f0_low_max", "ss_cold", 145.6), ("f0_low_max", "ss_cold", 101.0),
    ("f0_low_max", "ff_cold", 104.0), ("f0_low_max", "ff_cold", 197.5),
    ("offset", "tt, 3sigma of 16 samples", -128.1), ("offset", "tt, 3sigma of 16 samples", 140.3),
]


def test_worst_of_each_corner(results, tmp_path):
    write_run(tmp_path, RECORDS, results.rows())
    table = results.table("abc1234")
    assert cells(table, "f0_low_min") == ["21.5", "24", "", ""]
    assert cells(table, "f0_low_max") == ["", "", "101", "104"]
    assert cells(table, "offset") == ["-128.1 to 140.3", "", "", ""]
    assert "commit abc1234" in table


def test_garbled_value_fails(results, tmp_path):
    write_run(tmp_path, [("f0_low_min", "tt", "16.3"), ("f0_low_min", "tt", "NaN")], results.rows())
    with pytest.raises(ValueError, match="NaN"):
        results.table("abc1234")


def test_missing_run_fails(results):
    with pytest.raises(FileNotFoundError):
        results.table("abc1234")


def test_row_with_values_and_no_status_fails(results, tmp_path):
    write_run(tmp_path, RECORDS, {})
    with pytest.raises(ValueError, match="no status"):
        results.table("abc1234")


def test_rows_that_share_their_about_text_keep_their_own_status(results, tmp_path):
    spec = results.rows()
    write_run(tmp_path, [("bandpass", "tt", 13.2), ("bandpass_mc", "tt sample 1", 1.31)], spec)
    shared = spec["bandpass_mc"]["about"]
    assert sum(row.get("about") == shared for row in spec.values()) > 1
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|"]
    for name, row in spec.items():
        state = "missed on the schematic" if name == "bandpass_mc" else "met on the schematic"
        lines.append(f"| {row.get('about', '')} | x | x | x | x | x | x | {state} |")
    (tmp_path / "table.md").write_text("\n".join(lines) + "\n")
    table = results.table("abc1234")
    status = {line.split("|")[1].strip(): line.strip("|").split("|")[-1].strip()
              for line in table.splitlines() if line.startswith("| ") and "---" not in line}
    assert status["bandpass_mc"] == "missed on the schematic"
    assert status["bandpass"] == "met on the schematic"
    assert status["retries_bandpass_mc"] == "met on the schematic"


def test_core_table_takes_the_least_margin_of_each_corner(results, tmp_path, monkeypatch):
    monkeypatch.setattr(results, "CORE_SPEC", tmp_path)
    write_run(tmp_path, [("core_cmfb_pm", "tt", 98.9), ("core_cmfb_pm", "tt", 73.8),
                         ("core_cmfb_pm", "ff_cold", 65.6), ("core_cmfb_pm", "ff_cold", 97.0)],
              results.rows("gm_core"))
    table = results.table("abc1234", "gm_core")
    assert cells(table, "core_cmfb_pm") == ["73.8", "", "", "65.6"]
    assert "signoff/gm_core.toml" in table and "extracted layouts" in table


# DATASHEET TABLE
# columns after the row name: limit, unit, tt, ss_hot, ss_cold, ff_cold, margin, source
EXPECTED = {
    "f0_low_min": ["<= 25", "MHz", "14.6", "11.3", "12.9", "20", "20.0", "extracted core"],
    "f0_low_max": [">= 100", "MHz", "150", "115", "135", "180", "15.0", "extracted core"],
    "hd3_high_r09": ["<= -40", "dBc", "-64.5", "-71.4", "-61.6", "-66.2", "54.0",
                     "extracted core"],
    "power": ["<= 22", "mW", "20.9", "", "", "", "5.0", "extracted core"],
    "bandpass": [">= 9", "dB", "13.5", "13.6", "13.4", "7.2", "-20.0", "extracted core"],
    "bandpass_mc": [">= 9", "dB", "1.2", "", "", "", "-86.7", "extracted core"],
    "model_f0": ["<= 5", "%", "", "", "", "", "", "not measured"],
    "noise_in": ["<= 15 (stretch)", "nV/rtHz", "160.1", "147.9", "152.1", "166", "-1006.7",
                 "schematic"],
    "offset": ["reported (stretch)", "mV", "-128.1 to 140.3", "", "", "", "", "extracted core"],
    "f0_at_q2": [">= 1.9 and <= 2.1", "", "2", "2.05", "1.95", "1.93", "1.6", "extracted core"],
    "retries_f0": ["<= 0", "", "0", "0", "1", "0", "-1 (absolute)", "extracted core"],
    "offset_max_abs": ["reported (stretch)", "mV", "-20.3", "", "", "", "", "extracted core"],
    "retries_bandpass_mc": ["<= 0", "", "0", "", "", "", "0 (absolute)", "extracted core"],
}


@pytest.mark.parametrize("folder", ["ordered", "reversed"])
def test_datasheet_rows_in_both_orders_of_corners(cases, folder):
    results = cases(folder)
    text = results.datasheet_table("abc1234")
    assert text.startswith("Run: ``signoff run signoff/iguana_biquad.toml`` on commit abc1234.")
    rows = rst_rows(text)
    assert rows.pop("row") == ["row", "limit", "unit", "tt", "ss_hot", "ss_cold", "ff_cold",
                               "margin (%)", "source"]
    assert {name: cells[1:] for name, cells in rows.items()} == EXPECTED


@pytest.mark.parametrize("folder", ["ordered", "reversed"])
def test_mismatch_rows_in_both_orders_of_samples(cases, folder):
    rows = rst_rows(cases(folder).mismatch_table("abc1234"))
    assert rows["bandpass_mc"][3:] == ["3 of 12", "tt sample 2", "1.2", "2"]
    assert rows["retries_bandpass_mc"][3:] == ["3 of 12", "tt sample 1", "0", "0"]
    assert rows["offset_max_abs"][3:] == ["2 of 16", "tt sample 2", "-20.3", "reported"]
    assert rows["offset"][3:] == ["3sigma of 16 samples", "", "-128.1 to 140.3", "reported"]
    assert set(rows) == {"row", "bandpass_mc", "retries_bandpass_mc", "offset_max_abs", "offset"}


def test_mismatch_row_with_no_value(cases, tmp_path, monkeypatch):
    results = cases("ordered")
    lines = (CASES / "ordered" / "values.csv").read_text().splitlines()
    (tmp_path / "values.csv").write_text(
        "\n".join(line for line in lines if not line.startswith("bandpass_mc,")) + "\n")
    monkeypatch.setattr(results, "SPEC", tmp_path)
    rows = rst_rows(results.mismatch_table("abc1234"))
    assert rows["bandpass_mc"][3:] == ["not measured", "", "", ""]
    assert rst_rows(results.datasheet_table("abc1234"))["bandpass_mc"][-1] == "not measured"


def test_garbled_line_fails(cases):
    results = cases("garbled")
    with pytest.raises(ValueError, match="line 3: 4 fields"):
        results.datasheet_table("abc1234")
    with pytest.raises(ValueError, match="line 3"):
        results.table("abc1234")


@pytest.mark.parametrize("line, message", [
    ("f0_low_min,tt,14.6.2,MHz,schematic", "not a number"),
    ("f0_low_min,tt,inf,MHz,schematic", "not a finite number"),
    ("f0_low_min,typical,14.6,MHz,schematic", "no known corner"),
    ("f0_low_min,tt,14.6,MHz,extracted", "netlist"),
    ("f0_lowest,tt,14.6,MHz,schematic", "in no configuration"),
])
def test_bad_field_fails(cases, tmp_path, monkeypatch, line, message):
    results = cases("ordered")
    (tmp_path / "values.csv").write_text(f"row,where,value,unit,netlist\n{line}\n")
    monkeypatch.setattr(results, "SPEC", tmp_path)
    with pytest.raises(ValueError, match=message):
        results.datasheet_table("abc1234")


def test_model_row_names_the_transistors_it_is_compared_with(cases):
    results = cases("ordered")
    config, spec = results.configuration()
    row = next(row for row in spec if row["name"] == "model_f0")
    record = results.Record("tt", "tt", 1.2, "schematic")
    assert results.source(config, row, [record]) == "model against extracted core"


def test_configured_netlist_with_no_drawn_cell_fails(cases):
    results = cases("ordered")
    config, spec = results.configuration()
    row = next(row for row in spec if row["name"] == "noise_in")
    with pytest.raises(ValueError, match="no drawn cell"):
        results.source(config, row, [results.Record("tt", "tt", 1.0, "configured")])


def test_every_bench_of_the_sign_off_holds_the_extracted_core(results):
    for name, netlist in (("iguana_biquad", "schematic"), ("gm_core", "layout")):
        config, spec = results.configuration(name)
        record = results.Record("tt", "tt", 1.0, netlist)
        benches = {entry["name"] for entry in config["bench"]}
        for row in spec:
            bench = row["figure"].split(".")[0]
            if bench in benches:
                expected = "model against extracted core" if bench == "model" else "extracted core"
                assert results.source(config, row, [record]) == expected, row["name"]


# WRITING
def test_datasheet_blocks_are_filled_in_place(cases, monkeypatch):
    results = cases("ordered")
    monkeypatch.setattr(results, "CORE_SPEC", CASES / "ordered")
    monkeypatch.setattr(results, "datasheet_table",
                        lambda run, name="iguana_biquad": f"{name} table of {run}")
    text = "\n\n".join(["Results", ".. results begin", "old", ".. results end",
                        ".. mismatch results begin", ".. mismatch results end",
                        ".. core results begin", "old", ".. core results end", "Power"])
    written = results.datasheet_text("abc1234", text)
    assert "old" not in written and written.startswith("Results") and written.endswith("Power")
    assert "iguana_biquad table of abc1234\n\n.. results end" in written
    assert "gm_core table of abc1234" in written
    assert "   * - bandpass_mc" in written
    assert ".. results begin\n\n.. written by doc/results.py" in written


def test_missing_marker_fails(cases, monkeypatch):
    results = cases("ordered")
    monkeypatch.setattr(results, "datasheet_table", lambda run, name="iguana_biquad": "table")
    with pytest.raises(SystemExit, match="mismatch results begin"):
        results.datasheet_text("abc1234", ".. results begin\n\n.. results end\n")


def test_deck_instances_are_followed_through_continuations_and_comments(results, tmp_path):
    deck = tmp_path / "deck.cir"
    deck.write_text("* deck\nXdut inp inn outp outn vcm ibias itp itn iqp iqn range\n"
                    "+ vdd 0 iguana_biquad\nXb ibias vcm eref vcasn vcasp vpl vpc vnb vnc vnh q vdd 0\n"
                    "+ bias\nXc x1p x1n range vdd 0 capbank cfix=7u ; fixed 7 um\n.end\n")
    found = results.subcircuits(deck)
    assert {"iguana_biquad", "gm_cell", "gm_cmfb", "bias", "capbank"} <= found
    assert not {"vdd", "um"} & found
