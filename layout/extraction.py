import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
OWN = EXTRACTED / "own"
GDS = ROOT / "build" / "gds"
SCHEMATICS = ROOT / "spice"

# N-WELL JUNCTION
# The kit's n-well to substrate diode (ddnwpsub, xd = 0): area, edge and corner terms, each
# cj / (1 + V/vj)^m. Magic extracts none of it, so it is added here from the drawn wells.
AREA = (70.13e-18, 0.3357, 0.3874)         # F/um2, V, m
EDGE = (471.3008e-18, 0.6372219, 0.2842892)  # F/um
CORNER = (389.8354e-18 * 14.4, 0.51, 0.3029153)  # F a well

# Reverse bias of each well at the tt operating point (V). A net not listed is taken at 0 V,
# which gives its largest junction.
BIAS = {"vdd": 3.3, "tp": 2.6, "tn": 2.6}

SUBSTRATE = "vss"


class ExtractionError(ValueError):
    pass


def junction(area_um2, perimeter_um, volts):
    """Small-signal capacitance (F) of one n-well at a reverse bias."""
    if area_um2 <= 0 or perimeter_um <= 0:
        raise ExtractionError(f"a well needs a positive area and edge, not {area_um2}, {perimeter_um}")
    if volts < 0:
        raise ExtractionError(f"the well junction is forward biased at {volts} V")

    def term(scale, parameters):
        cj, vj, m = parameters
        return scale * cj / (1 + volts / vj) ** m

    return term(area_um2, AREA) + term(perimeter_um, EDGE) + term(1.0, CORNER)


def well_capacitance(well):
    """Junction (F) of one entry of a wells file at its net's bias."""
    return junction(well["area_um2"], well["perimeter_um"], BIAS.get(well["net"], 0.0))


def read_wells(path):
    try:
        wells = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ExtractionError(f"{path}: {error}") from error
    if not isinstance(wells, list) or not wells:
        raise ExtractionError(f"{path}: no wells")
    for well in wells:
        if not {"net", "area_um2", "perimeter_um"} <= set(well):
            raise ExtractionError(f"{path}: a well lacks net, area_um2 or perimeter_um: {well}")
    return wells


def with_junctions(netlist, wells):
    """The extracted subcircuit with one capacitor to the substrate for every well."""
    lines = netlist.splitlines()
    if not lines or "extracted by Magic" not in lines[0] or any(
            line.lower().startswith("cwell") for line in lines):
        raise ExtractionError("the netlist is not Magic's own, or already holds well junctions")
    ends = [i for i, line in enumerate(lines) if re.match(r"\s*\.ends\b", line, re.I)]
    header = [line for line in lines if re.match(r"\s*\.subckt\b", line, re.I)]
    if len(ends) != 1 or len(header) != 1:
        raise ExtractionError("the extracted netlist must hold exactly one subcircuit")
    ports = header[0].split()[2:]
    nets = set(ports) | {word for line in lines if line.strip() and line[0] not in "*.+"
                         for word in line.split()[1:] if "=" not in word}
    if SUBSTRATE not in ports:
        raise ExtractionError(f"the cell has no {SUBSTRATE} port")
    added = []
    for index, well in enumerate(wells):
        if well["net"] not in nets:
            raise ExtractionError(f"well net {well['net']} is not in the extracted netlist")
        volts = BIAS.get(well["net"], 0.0)
        added.append(f"* n-well {well['area_um2']:.1f} um2, {well['perimeter_um']:.1f} um, {volts} V")
        added.append(f"Cwell{index} {well['net']} {SUBSTRATE} {well_capacitance(well):.4g}")
    return "\n".join(lines[:ends[0]] + added + lines[ends[0]:]) + "\n"


# SELF-HEATING
# Magic writes every npn13G2 without the instance's selft, and the model's default is selft=1.
def self_heating(netlist, schematic):
    """The extracted netlist with the schematic's one selft setting on every npn13G2."""
    npn = [line for line in schematic.splitlines()
           if re.search(r"\bnpn13g2\b", line, re.I) and not line.lstrip().startswith("*")]
    if not npn:
        return netlist
    settings = [re.search(r"\bselft\s*=\s*(\S+)", line, re.I) for line in npn]
    if not all(settings) or len({match.group(1) for match in settings}) != 1:
        raise ExtractionError("the schematic's npn13G2 do not share one selft setting")
    setting = settings[0].group(1)
    lines = []
    for line in netlist.splitlines():
        if re.search(r"\bnpn13g2\b", line, re.I) and not re.search(r"\bselft\b", line, re.I):
            line = f"{line} selft={setting}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def main(cells):
    OWN.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        wells = read_wells(GDS / f"{cell}.wells.json")
        source = EXTRACTED / f"{cell}.spice"
        layout = GDS / f"{cell}.gds"
        if not source.exists() or source.stat().st_mtime < layout.stat().st_mtime:
            raise ExtractionError(f"{source} is missing or older than {layout}; "
                                  "run signoff extract first")
        text = with_junctions(source.read_text(), wells)
        text = self_heating(text, (SCHEMATICS / f"{cell}.spice").read_text())
        (OWN / f"{cell}.spice").write_text(
            text.replace("extracted by Magic", "extracted by Magic, with the n-well junctions "
                         "and the schematic's selft added by layout/extraction.py", 1))
        total = sum(well_capacitance(well) for well in wells)
        print(f"{cell}: {len(wells)} wells, {total * 1e15:.1f} fF of junction added")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ExtractionError as error:
        sys.exit(f"extraction: {error}")
