import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from collections import defaultdict, namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from iguana.worst import worst_of_row  # noqa: E402

SIGNOFF = ROOT / "signoff"
SPICE = ROOT / "spice"
SPEC = ROOT / "build" / "signoff" / "iguana_biquad" / "spec"
CORE_SPEC = ROOT / "build" / "signoff" / "gm_core" / "spec"
README = ROOT / "README.md"
DATASHEET = ROOT / "doc" / "datasheet.rst"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
NETLIST_WORDS = ("schematic", "configured", "layout")
DRAWN_KEYS = ("layout", "extracted", "parasitics")

README_BLOCKS = {"iguana_biquad": ("<!-- results begin -->", "<!-- results end -->"),
                 "gm_core": ("<!-- core results begin -->", "<!-- core results end -->")}
DATASHEET_BLOCKS = {"results": (".. results begin", ".. results end"),
                    "mismatch": (".. mismatch results begin", ".. mismatch results end"),
                    "core": (".. core results begin", ".. core results end")}
NETLISTS = {
    "iguana_biquad": "gm_cell and gm_cmfb from their extracted layouts (Magic's capacitance with "
                     "the n-well junctions added by layout/extraction.py), every other block from "
                     "its schematic; the status column is the one signoff prints, which names the "
                     "schematic because five blocks of every bench stay schematic",
    "gm_core": "gm_cell and gm_cmfb from their extracted layouts, the blocks around them in the "
               "bench from their schematics",
}

Record = namedtuple("Record", "corner where value netlist")


class ResultsError(ValueError):
    pass


# CONFIGURATION
def configuration(name="iguana_biquad"):
    config = tomllib.loads((SIGNOFF / f"{name}.toml").read_text())
    included = tomllib.loads((ROOT / config["include"]).read_text()) if "include" in config else {}
    return config, included.get("spec", []) + config.get("spec", [])


def rows(name="iguana_biquad"):
    return {row["name"]: row for row in configuration(name)[1]}


def drawn_cells(config):
    drawn = {cell["name"] for cell in config.get("cell", [])
             if any(cell.get(key) for key in DRAWN_KEYS)}
    library = config.get("library", {})
    if any(library.get(key) for key in DRAWN_KEYS):
        drawn |= set(library.get("cells", []))
    return drawn


def subcircuits(path, seen=None):
    """Names of the subcircuits instantiated in a deck, followed down through spice/."""
    seen = set() if seen is None else seen
    text = re.sub(r"\n\s*\+", " ", Path(path).read_text())
    for line in text.splitlines():
        words = [word for word in line.split(";")[0].split() if "=" not in word]
        if len(words) < 2 or words[0][0] not in "xX":
            continue
        name = words[-1]
        if name in seen:
            continue
        seen.add(name)
        if (SPICE / f"{name}.spice").exists():
            subcircuits(SPICE / f"{name}.spice", seen)
    return seen


def bench_cells(config, bench):
    found = [entry for entry in config.get("bench", []) if entry["name"] == bench]
    if not found:
        raise ResultsError(f"bench {bench} is not in the configuration")
    entry = found[0]
    if "cell" in entry:
        return {entry["cell"]} if isinstance(entry["cell"], str) else set(entry["cell"])
    if "deck" in entry:
        return subcircuits(ROOT / entry["deck"])
    raise ResultsError(f"bench {bench} names neither its cells nor a deck")


def source(config, row, records):
    bench = row["figure"].split(".")[0]
    drawn = bool(bench_cells(config, bench) & drawn_cells(config))
    sources = set()
    for netlist in {record.netlist for record in records}:
        if drawn:
            sources.add("extracted core")
        elif netlist == "schematic":
            sources.add("schematic")
        else:
            raise ResultsError(f"{row['name']}: netlist {netlist} with no drawn cell in bench {bench}")
    text = " and ".join(sorted(sources))

    # The model bench simulates the transistors too, and its row compares the two.
    return f"model against {text}" if bench == "model" else text


# RUN
def spec_folder(name):
    return SPEC if name == "iguana_biquad" else CORE_SPEC


def values(name="iguana_biquad"):
    """Records of values.csv by row, every line checked."""
    path = spec_folder(name) / "values.csv"
    known = rows(name)
    found = defaultdict(list)
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if not header or not {"row", "where", "value", "netlist"} <= set(header):
            raise ResultsError(f"{path}: header {header} lacks row, where, value or netlist")
        for cells in reader:
            place = f"{path} line {reader.line_num}"
            if len(cells) != len(header):
                raise ResultsError(f"{place}: {len(cells)} fields, the header has {len(header)}")
            record = dict(zip(header, cells))
            if record["row"] not in known:
                raise ResultsError(f"{place}: row {record['row']!r} is in no configuration")
            corner = re.match(r"[a-z_]+(?=$|[ ,])", record["where"])
            if not corner or corner.group(0) not in CORNERS:
                raise ResultsError(f"{place}: no known corner in {record['where']!r}")
            try:
                value = float(record["value"])
            except ValueError:
                raise ResultsError(f"{place}: value {record['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise ResultsError(f"{place}: value {record['value']!r} is not a finite number")
            if record["netlist"] not in NETLIST_WORDS:
                raise ResultsError(f"{place}: netlist {record['netlist']!r} is none of "
                                   + ", ".join(NETLIST_WORDS))
            found[record["row"]].append(Record(corner.group(0), record["where"], value,
                                               record["netlist"]))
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


# FIGURES
def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) or "reported"


def corner_cell(row, numbers):
    if not numbers:
        return ""
    if "statistic" in row:
        return f"{min(numbers):.4g} to {max(numbers):.4g}"
    return f"{worst_of_row(numbers, row.get('min'), row.get('max'))[0]:.4g}"


def margin(row, value):
    """Margin of one value to the row's limits, least of both sides, and whether it is absolute.

    In percent of the limit, except against a limit of 0, where it stays in the row's unit.
    None for a reported row.
    """
    sides = [(row[key], sign) for key, sign in (("min", 1), ("max", -1)) if key in row]
    if not sides:
        return None
    absolute = any(limit == 0 for limit, _ in sides)
    scale = [100 / abs(limit) if not absolute else 1 for limit, _ in sides]
    return min(sign * (value - limit) * factor
               for (limit, sign), factor in zip(sides, scale)), absolute


def margin_text(row, numbers):
    if not numbers:
        return ""
    found = [margin(row, value) for value in numbers]
    if found[0] is None:
        return ""
    least, absolute = min(found)
    least += 0.0                                     # -0.0 prints as "-0"
    return f"{least:.3g} (absolute)" if absolute else f"{least:.1f}"


def natural(label):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", label)]


def by_corner(records):
    corners = defaultdict(list)
    for record in records:
        corners[record.corner].append(record.value)
    return corners


# README TABLES
def table(run, name="iguana_biquad"):
    spec, found, status = rows(name), values(name), statuses(name)
    reading = (" A mismatch row shows its worst sample, and the offset row its mean minus and plus "
               "3 sigma." if name == "iguana_biquad" else "")
    lines = [f"Run: `signoff run signoff/{name}.toml` on commit {run}, with {NETLISTS[name]}.{reading}", "",
             "| row | figure | limit | unit | " + " | ".join(CORNERS) + " | status |",
             "|---|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row_name, row in spec.items():
        corners = by_corner(found.get(row_name, []))
        cells = [corner_cell(row, corners.get(corner, [])) for corner in CORNERS]
        listed = status.get(row.get("about", ""))
        if listed:
            state = listed.pop(0)
        elif row_name in found:
            raise ResultsError(f"{row_name} has values but no status in table.md")
        else:
            state = "not measured"
        lines.append(f"| {row_name} | {row['figure']} | {limit_text(row)} | {row.get('unit', '')} | "
                     + " | ".join(cells) + f" | {state} |")
    return "\n".join(lines)


# DATASHEET TABLES
def list_table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header, *body]:
        for index, cell in enumerate(cells):
            lead = "   * -" if index == 0 else "     -"
            lines.append(f"{lead} {cell}".rstrip())
    return "\n".join(lines)


def run_line(run, name):
    return f"Run: ``signoff run signoff/{name}.toml`` on commit {run}."


def datasheet_table(run, name="iguana_biquad"):
    config, spec = configuration(name)
    found = values(name)
    body = []
    for row in spec:
        records = found.get(row["name"], [])
        corners = by_corner(records)
        limit = limit_text(row) + (" (stretch)" if row.get("stretch") else "")
        cells = [corner_cell(row, corners.get(corner, [])) for corner in CORNERS]
        if records:
            numbers = [record.value for record in records]
            tail = [margin_text(row, numbers), source(config, row, records)]
        else:
            tail = ["", "not measured"]
        body.append([row["name"], limit, row.get("unit", ""), *cells, *tail])
    header = ["row", "limit", "unit", *CORNERS, "margin (%)", "source"]
    return run_line(run, name) + "\n\n" + list_table(header, body)


def mismatch_table(run, name="iguana_biquad"):
    found = values(name)
    body = []
    for row in configuration(name)[1]:
        if "samples" not in row:
            continue
        records = found.get(row["name"], [])
        limit = limit_text(row) + (" (stretch)" if row.get("stretch") else "")
        if not records:
            body.append([row["name"], limit, row.get("unit", ""), "not measured", "", "", ""])
            continue
        numbers = [record.value for record in records]
        if "statistic" in row:
            kind = records[0].where.split(",", 1)[-1].strip()
            body.append([row["name"], limit, row.get("unit", ""), kind, "",
                         f"{min(numbers):.4g} to {max(numbers):.4g}", "reported"])
            continue

        # worst of each sample, then the worst sample
        samples = defaultdict(list)
        for record in records:
            samples[record.where].append(record.value)
        labels = sorted(samples, key=natural)
        worsts = [worst_of_row(samples[label], row.get("min"), row.get("max"))[0]
                  for label in labels]
        value, label = worst_of_row(worsts, row.get("min"), row.get("max"), labels)
        expected = row["samples"] * len({record.corner for record in records})
        if margin(row, value) is None:
            missed = "reported"
        else:
            missed = str(sum(any(margin(row, number)[0] < 0 for number in samples[label])
                             for label in labels))
        body.append([row["name"], limit, row.get("unit", ""), f"{len(labels)} of {expected}",
                     label, f"{value:.4g}", missed])
    header = ["row", "limit", "unit", "samples with a value", "worst sample", "worst value",
              "samples that miss"]
    return run_line(run, name) + "\n\n" + list_table(header, body)


# WRITING
def fill(path, text, begin, end, body, comment):
    if begin not in text or end not in text:
        raise SystemExit(f"{path}: no {begin} ... {end} block")
    block = f"{begin}\n{comment}\n{body}\n{end}"
    return re.sub(re.escape(begin) + ".*?" + re.escape(end), lambda _: block, text, flags=re.S)


def readme_text(run, text, path=README):
    for name, (begin, end) in README_BLOCKS.items():
        text = fill(path, text, begin, end, table(run, name),
                    "<!-- written by doc/results.py from the run's spec/values.csv -->")
    return text


def datasheet_text(run, text, path=DATASHEET):
    tables = {"results": datasheet_table(run), "mismatch": mismatch_table(run),
              "core": datasheet_table(run, "gm_core")}

    # RST needs a blank line after each comment, or the comment swallows the table.
    for key, (begin, end) in DATASHEET_BLOCKS.items():
        text = fill(path, text, begin, end, f"\n{tables[key]}\n",
                    "\n.. written by doc/results.py from the run's spec/values.csv")
    return text


def main():
    parser = argparse.ArgumentParser(description="results tables of the README and the datasheet")
    parser.add_argument("commit", nargs="?", help="commit of the run (default: HEAD)")
    arguments = parser.parse_args()
    run = arguments.commit or subprocess.run(
        ["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
        check=True).stdout.strip()

    # Both texts are made before either file is written, so a bad run leaves both untouched.
    readme = readme_text(run, README.read_text())
    datasheet = datasheet_text(run, DATASHEET.read_text())
    README.write_text(readme)
    DATASHEET.write_text(datasheet)


if __name__ == "__main__":
    main()
