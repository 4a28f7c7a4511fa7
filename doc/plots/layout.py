import argparse
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CELLS = ["gm_cell", "gm_cmfb"]

# LAYERS
# (layer, datatype, name, colour of the kit's layer properties), drawn bottom to top
LAYERS = [
    (31, 0, "NWell", "#268c6b"),
    (1, 0, "Activ", "#00ff00"),
    (5, 0, "GatPoly", "#bf4026"),
    (8, 0, "Metal1", "#39bfff"),
    (10, 0, "Metal2", "#9999b3"),
    (30, 0, "Metal3", "#d80000"),
    (36, 0, "MIM", "#268c6b"),
    (50, 0, "Metal4", "#93e837"),
]
METAL_LAYERS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5"}
LABEL_TYPE = 25


class LayoutPlotError(RuntimeError):
    pass


def top_cell(path, name):
    if not path.exists():
        raise LayoutPlotError(f"{path} does not exist, so {name} is not drawn yet (make layout)")
    library = gdstk.read_gds(str(path))
    for cell in library.top_level():
        if cell.name == name:
            return cell
    names = ", ".join(cell.name for cell in library.top_level())
    raise LayoutPlotError(f"{path} has no top cell {name} (top cells: {names or 'none'})")


def port_labels(cell):
    """Text, position and metal of each label on a metal's text datatype in the top cell itself."""
    ports = []
    for text in cell.get_labels(depth=0):
        if text.layer in METAL_LAYERS and text.texttype == LABEL_TYPE:
            ports.append((text.text, text.origin, METAL_LAYERS[text.layer]))
    return ports


def plot_cell(path, name, output):
    cell = top_cell(path, name)
    ports = port_labels(cell)
    if not ports:
        raise LayoutPlotError(f"{path}: {name} has no port labels on a metal's text datatype")
    (x0, y0), (x1, y1) = cell.bounding_box()
    width, height = x1 - x0, y1 - y0

    scale = 7.0 / max(width, height)
    figure, axis = plt.subplots(figsize=(max(width * scale, 3.0) + 1.4, max(height * scale, 3.0)))
    drawn = 0
    for layer, datatype, layer_name, colour in LAYERS:
        polygons = [polygon.points for polygon in cell.get_polygons(layer=layer, datatype=datatype)]
        if not polygons:
            continue
        drawn += len(polygons)
        # MIM shares the n-well colour in the kit's properties, so it is hatched
        hatched = layer_name == "MIM"
        axis.add_collection(PolyCollection(polygons, facecolors="none" if hatched else colour,
                                           edgecolors=colour, hatch="xxx" if hatched else None,
                                           alpha=0.45 if not hatched else 0.9, linewidths=0.3,
                                           label=layer_name))
    if not drawn:
        raise LayoutPlotError(f"{path}: {name} has no shapes on the plotted layers")

    # Labels side by side within 4 % of the cell are turned upright so they do not overlap.
    near = 0.04 * max(width, height)
    for text, (x, y), metal in ports:
        crowded = any(abs(x - u) < near and abs(y - v) < near / 4 and (u, v) != (x, y)
                      for _, (u, v), _ in ports)
        axis.plot(x, y, marker="+", color="black", markersize=4, linewidth=0)
        axis.annotate(text, (x, y), xytext=(0, -3) if crowded else (2, 2),
                      textcoords="offset points", fontsize=5 if crowded else 6,
                      rotation=90 if crowded else 0, ha="center" if crowded else "left",
                      va="top" if crowded else "bottom")

    axis.set_xlim(x0 - 0.02 * width, x1 + 0.02 * width)
    axis.set_ylim(y0 - 0.02 * height, y1 + 0.02 * height)
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.set_title(f"{name}, {width:.1f} x {height:.1f} um, from {path.name}", fontsize=9)
    axis.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1.0), frameon=False)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=110)
    plt.close(figure)
    return len(ports), drawn


def main():
    parser = argparse.ArgumentParser(description="PNG of each drawn cell from its GDS")
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds")
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent)
    arguments = parser.parse_args()

    for name in arguments.cells:
        path = arguments.gds / f"{name}.gds"
        output = arguments.out / f"{name}.png"
        ports, shapes = plot_cell(path, name, output)
        print(f"{output} from {path} ({shapes} shapes, {ports} port labels)")


if __name__ == "__main__":
    try:
        main()
    except (LayoutPlotError, OSError) as error:
        print(f"layout plot failed: {error}", file=sys.stderr)
        sys.exit(1)
