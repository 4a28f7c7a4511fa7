import csv
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "doc" / "results.py"


@pytest.fixture()
def results(tmp_path, monkeypatch):
    spec = importlib.util.spec_from_file_location("results_table", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    monkeypatch.setattr(module, "SPEC", tmp_path)
    return module


def write_run(folder, records):
    with open(folder / "values.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["row", "where", "value", "netlist"])
        writer.writeheader()
        for row, where, value in records:
            writer.writerow({"row": row, "where": where, "value": value, "netlist": "schematic"})
    (folder / "table.md").write_text("| a | b | c | d | e | f | g | h |\n|---|\n")


def cells(table, row):
    line = next(line for line in table.splitlines() if line.startswith(f"| {row} |"))
    return [cell.strip() for cell in line.strip("|").split("|")][4:8]


# each corner holds two values, in both orders, so the pick cannot be the first or the last
RECORDS = [
    ("f0_low_min", "tt", 16.3), ("f0_low_min", "tt", 21.5),
    ("f0_low_min", "ss_hot", 24.0), ("f0_low_min", "ss_hot", 12.5),
    ("f0_low_max", "ss_cold", 145.6), ("f0_low_max", "ss_cold", 101.0),
    ("f0_low_max", "ff_cold", 104.0), ("f0_low_max", "ff_cold", 197.5),
    ("offset", "tt, 3sigma of 16 samples", -128.1), ("offset", "tt, 3sigma of 16 samples", 140.3),
]


def test_worst_of_each_corner(results, tmp_path):
    write_run(tmp_path, RECORDS)
    table = results.table("abc1234")
    assert cells(table, "f0_low_min") == ["21.5", "24", "", ""]
    assert cells(table, "f0_low_max") == ["", "", "101", "104"]
    assert cells(table, "offset") == ["-128.1 to 140.3", "", "", ""]
    assert "commit abc1234" in table


def test_garbled_value_fails(results, tmp_path):
    write_run(tmp_path, [("f0_low_min", "tt", "16.3"), ("f0_low_min", "tt", "NaN")])
    with pytest.raises(ValueError, match="NaN"):
        results.table("abc1234")


def test_missing_run_fails(results):
    with pytest.raises(FileNotFoundError):
        results.table("abc1234")


def test_rows_that_share_their_about_text_keep_their_own_status(results, tmp_path):
    write_run(tmp_path, [("bandpass", "tt", 13.2), ("bandpass_mc", "tt sample 1", 1.31)])
    spec = {row["name"]: row for row in results.rows().values()}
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
                         ("core_cmfb_pm", "ff_cold", 65.6), ("core_cmfb_pm", "ff_cold", 97.0)])
    table = results.table("abc1234", "gm_core")
    assert cells(table, "core_cmfb_pm") == ["73.8", "", "", "65.6"]
    assert "signoff/gm_core.toml" in table and "extracted layouts" in table
