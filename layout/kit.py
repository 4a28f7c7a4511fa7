import json
import os
import shutil
import sys
import tempfile
from pathlib import Path

import gdstk
import numpy as np
from shapely.geometry import Point, Polygon
from shapely.ops import unary_union

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
PRIMITIVES = KIT / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"

# LAYERS
# (layer, datatype) of the kit's layer map; labels go on the metal's text datatype
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
NWELL = (31, 0)
THICKOX = (44, 0)
TEXT = 25

METALS = [METAL1, METAL2, METAL3, METAL4]
VIAS = [VIA1, VIA2, VIA3]

# VIA RULES
# cut size, and the metal enclosure on every side that the kit's deck accepts without an end rule
VIA_SIZE = 0.19
VIA_SPACE = 0.22
VIA_ENCLOSURE = 0.05
CONT_SIZE = 0.16
CONT_SPACE = 0.18


# DEVICE CELLS
def device_cells(name, specs):
    """Cells made by the kit's PCells, {cell: (pcell, {parameter: value})}, read back by gdstk.

    The PCells are run through the klayout module without its GUI, written to
    build/gds/NAME_devices.gds and read again, so each block script works in gdstk alone.
    """
    python = KIT / "libs.tech" / "klayout" / "python"
    sys.path[:0] = [str(python), str(python / "pycell4klayout-api" / "source" / "python")]

    # The kit's library writes each preprocessed PCell module to one fixed name in the temporary
    # folder and deletes it after import, so two scripts at once removed each other's files. Each
    # run takes a private folder.
    private = tempfile.mkdtemp(prefix="pycells-")
    tempfile.tempdir = private
    try:
        import pya
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        tempfile.tempdir = None
        shutil.rmtree(private, ignore_errors=True)

    library = pya.Library.library_by_name("SG13_dev")
    layout = pya.Layout()
    layout.dbu = 0.001
    for cell, (pcell, parameters) in specs.items():
        variant = layout.add_pcell_variant(library, library.layout().pcell_id(pcell),
                                           {k: v for k, v in parameters.items()})
        wrapper = layout.create_cell(cell)
        wrapper.insert(pya.CellInstArray(variant, pya.Trans()))
    GDS.mkdir(parents=True, exist_ok=True)
    path = GDS / f"{name}_devices.gds"
    layout.write(str(path))

    cells = {}
    for cell in gdstk.read_gds(str(path)).cells:
        if cell.name in specs:
            cells[cell.name] = cell.flatten()
    return cells


def kit_cell(name):
    """A fixed cell of the kit's primitive library, such as npn13G2."""
    library = gdstk.read_gds(str(PRIMITIVES))
    for cell in library.cells:
        if cell.name == name:
            return cell.copy(name).flatten()
    raise KeyError(f"{name} is not in {PRIMITIVES}")


# DRAWING
def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def wire(cell, layer, points, width):
    """A Manhattan path with square ends, as rectangles so that no end rule is met."""
    half = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        rect(cell, layer, min(x0, x1) - half, min(y0, y1) - half,
             max(x0, x1) + half, max(y0, y1) + half)


def via(cell, lower, x, y, columns=1, rows=1):
    """A via array from metal `lower` (1 to 3) to the next one up, centred on (x, y)."""
    pitch = VIA_SIZE + VIA_SPACE
    width = columns * VIA_SIZE + (columns - 1) * VIA_SPACE
    height = rows * VIA_SIZE + (rows - 1) * VIA_SPACE
    x0, y0 = x - width / 2, y - height / 2
    for i in range(columns):
        for j in range(rows):
            rect(cell, VIAS[lower - 1], x0 + i * pitch, y0 + j * pitch,
                 x0 + i * pitch + VIA_SIZE, y0 + j * pitch + VIA_SIZE)
    e = VIA_ENCLOSURE
    for metal in (METALS[lower - 1], METALS[lower]):
        rect(cell, metal, x0 - e, y0 - e, x0 + width + e, y0 + height + e)


def stack(cell, x, y, top, bottom=1, columns=1, rows=1):
    for lower in range(bottom, top):
        via(cell, lower, x, y, columns, rows)


def label(cell, metal, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=metal[0], texttype=TEXT))


def place(cell, device, x, y, rotation=0.0, x_reflection=False):
    cell.add(gdstk.Reference(device, (x, y), rotation=rotation, x_reflection=x_reflection))


def write(cell, path=None):
    path = Path(path or GDS / f"{cell.name}.gds")
    path.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(str(path))
    return path


# N-WELLS
def wells(cell, probes):
    """Area, perimeter and shape of every merged n-well, named by the net whose probe point lies
    in it. probes is {net: [(x, y), ...]}; a well on no net or on two, and a net whose probes lie
    in no well, are errors."""
    entries = []
    for part in _parts(_shapes(cell, NWELL)):
        nets = {net for net, points in probes.items() if any(part.covers(Point(p)) for p in points)}
        if len(nets) != 1:
            raise ValueError(f"n-well at {part.bounds} is on {sorted(nets) or 'no net'}")
        entries.append({"net": nets.pop(), "area_um2": round(part.area, 3),
                        "perimeter_um": round(part.length, 3), "shape": part})
    missing = set(probes) - {entry["net"] for entry in entries}
    if missing:
        raise ValueError(f"no n-well holds the probe of {sorted(missing)}")
    return entries


def write_wells(name, entries):
    """build/gds/NAME.wells.json, which the own extraction reads."""
    records = [{key: value for key, value in entry.items() if key != "shape"} for entry in entries]
    (GDS / f"{name}.wells.json").write_text(json.dumps(records, indent=1) + "\n")


# OWN RULE MEASUREMENTS
def _shapes(cell, layer):
    polygons = [Polygon(p.points) for p in cell.get_polygons(layer=layer[0], datatype=layer[1])]
    return unary_union([p for p in polygons if p.area > 0])


def _parts(geometry):
    if geometry.is_empty:
        return []
    return list(getattr(geometry, "geoms", [geometry]))


def _samples(polygon, step=0.5):
    """Vertices and a grid of points inside a polygon."""
    points = [Point(x, y) for x, y in polygon.exterior.coords]
    x0, y0, x1, y1 = polygon.bounds
    for x in np.arange(x0, x1 + step, step):
        for y in np.arange(y0, y1 + step, step):
            point = Point(min(x, x1), min(y, y1))
            if polygon.covers(point):
                points.append(point)
    return points


def latch_up(cell):
    """Largest distance (um) from an N+ area outside the wells to a substrate tie (LU.b), and
    from a P+ area inside a well to a well tie (LU.a)."""
    activ = _shapes(cell, ACTIV)
    psd = _shapes(cell, PSD)
    nwell = _shapes(cell, NWELL)
    gate = _shapes(cell, GATPOLY)
    diffusion = activ.difference(gate)
    n_plus = diffusion.difference(psd)
    p_plus = diffusion.intersection(psd)
    substrate_ties = p_plus.difference(nwell)
    well_ties = n_plus.intersection(nwell)
    n_devices = n_plus.difference(nwell)
    p_devices = p_plus.intersection(nwell)

    def worst(areas, ties):
        if not _parts(areas):
            return 0.0
        if ties.is_empty:
            return float("inf")
        return max(ties.distance(point) for area in _parts(areas) for point in _samples(area))

    return worst(n_devices.difference(substrate_ties.buffer(0.01)), substrate_ties), \
        worst(p_devices.difference(well_ties.buffer(0.01)), well_ties)


def wide_spacing(cell):
    """Least space (um) beside a wide line on Metal1 to Metal4, with the rule it must meet.

    A wide part is what survives an opening by the width limit (0.3 um on Metal1, 0.39 um
    above). Its space to any other shape on the layer is held to 0.22 and 0.24 um, and to 0.6 um
    where the wide part is over 10 um in both directions. The run length is not measured, so the
    check is stricter than the deck's rule where runs are short.
    """
    results = []
    for metal in METALS:
        limit, space = (0.3, 0.22) if metal == METAL1 else (0.39, 0.24)
        shapes = _shapes(cell, metal)
        for shape in _parts(shapes):
            wide = shape.buffer(-limit / 2, join_style=2).buffer(limit / 2, join_style=2)
            others = shapes.difference(shape)
            for part in _parts(wide):
                x0, y0, x1, y1 = part.bounds
                rule = 0.6 if min(x1 - x0, y1 - y0) > 10 else space
                if others.is_empty:
                    continue
                gap = part.distance(others)
                results.append((metal[0], gap, rule))
    return results


def check_rules(cell):
    """Print LU.a, LU.b and the wide-metal spaces of a cell; return the number of misses."""
    misses = 0
    lu_b, lu_a = latch_up(cell)
    for name, value in (("LU.b", lu_b), ("LU.a", lu_a)):
        ok = value <= 20.0
        misses += not ok
        print(f"{cell.name}: {name} farthest diffusion from its tie {value:.2f} um "
              f"(at most 20) {'ok' if ok else 'MISS'}")
    for layer in sorted({r[0] for r in wide_spacing(cell)}):
        rows = [r for r in wide_spacing(cell) if r[0] == layer]
        gap, rule = min(((g, r) for _, g, r in rows), key=lambda item: item[0] - item[1])
        ok = all(g >= r - 1e-6 for _, g, r in rows)
        misses += not ok
        print(f"{cell.name}: wide metal on layer {layer} least space {gap:.3f} um "
              f"against {rule} um {'ok' if ok else 'MISS'}")
    if not any(True for _ in wide_spacing(cell)):
        print(f"{cell.name}: no wide metal beside another shape")
    return misses
