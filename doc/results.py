import csv
import re
import subprocess
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from iguana.worst import worst_of_row  # noqa: E402

SIGNOFF = ROOT / "signoff"
SPEC = ROOT / "build" / "signoff" / "iguana_biquad" / "spec"
CORE_SPEC = ROOT / "build" / "signoff" / "gm_core" / "spec"
README = ROOT / "README.md"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
BLOCKS = {"iguana_biquad": ("<!-- results begin -->", "<!-- results end -->"),
          "gm_core": ("<!-- core results begin -->", "<!-- core results end -->")}
NETLISTS = {
    "iguana_biquad": "gm_cell and gm_cmfb from their extracted layouts (Magic's capacitance with "
                     "the n-well junctions added by layout/extraction.py), every other block from "
                     "its schematic; the status column is the one signoff prints, which names the "
                     "schematic because five blocks of every bench stay schematic",
    "gm_core": "gm_cell and gm_cmfb from their extracted layouts, the blocks around them in the "
               "bench from their schematics",
}


def rows(name="iguana_biquad"):
    specs = tomllib.loads((SIGNOFF / f"{name}.limits.toml").read_text())["spec"] + \
        tomllib.loads((SIGNOFF / f"{name}.toml").read_text()).get("spec", [])
    return {row["name"]: row for row in specs}


def spec_folder(name):
    return SPEC if name == "iguana_biquad" else CORE_SPEC


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) or "reported"


def values(name="iguana_biquad"):
    found = defaultdict(lambda: defaultdict(list))
    with open(spec_folder(name) / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            corner = re.match(r"[a-z_]+", record["where"]).group(0)
            found[record["row"]][corner].append((float(record["value"]), record["netlist"]))
    return found


def statuses(name="iguana_biquad"):
    """Status column of table.md, keyed by the row's 'about' text, in table order.

    Several rows share an 'about' text (each mismatch row is "the same under fixed-seed
    mismatch"), so each text keeps the statuses of its rows in the order of the table, which is
    the order of the rows in the limits and then the configuration.
    """
    status = defaultdict(list)
    for line in (spec_folder(name) / "table.md").read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 8:
            status[cells[0]].append(cells[7])
    return status


def table(run, name="iguana_biquad"):
    spec, found, status = rows(name), values(name), statuses(name)
    reading = (" A mismatch row shows its worst sample, and the offset row its mean minus and plus "
               "3 sigma." if name == "iguana_biquad" else "")
    lines = [f"Run: `signoff run signoff/{name}.toml` on commit {run}, with {NETLISTS[name]}.{reading}", "",
             "| row | figure | limit | unit | " + " | ".join(CORNERS) + " | status |",
             "|---|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for name, row in spec.items():
        cells = []
        for corner in CORNERS:
            numbers = [value for value, _ in found.get(name, {}).get(corner, [])]
            if not numbers:
                cells.append("")
            elif "statistic" in row:
                cells.append(f"{min(numbers):.4g} to {max(numbers):.4g}")
            else:
                value, _ = worst_of_row(numbers, row.get("min"), row.get("max"))
                cells.append(f"{value:.4g}")
        listed = status.get(row.get("about", ""))
        state = listed.pop(0) if listed else "not measured"
        lines.append(f"| {name} | {row['figure']} | {limit_text(row)} | {row.get('unit', '')} | "
                     + " | ".join(cells) + f" | {state} |")
    return "\n".join(lines)


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else subprocess.run(
        ["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
        check=True).stdout.strip()
    text = README.read_text()
    for name, (begin, end) in BLOCKS.items():
        if begin not in text or end not in text:
            raise SystemExit(f"{README}: no {begin} ... {end} block")
        block = (f"{begin}\n<!-- written by doc/results.py from the run's spec/values.csv -->\n"
                 f"{table(run, name)}\n{end}")
        text = re.sub(re.escape(begin) + ".*?" + re.escape(end), lambda _: block, text, flags=re.S)
    README.write_text(text)


if __name__ == "__main__":
    main()
