# slicesteer layout picture

import argparse
import pathlib

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

# layers drawn, bottom first; the met5 plate is left out so that the array shows
STYLE = [
    ("nwell", (64, 20), "#c8c8a0", 0.5),
    ("diff", (65, 20), "#3c9a3c", 0.7),
    ("tap", (65, 44), "#7a4fb0", 0.7),
    ("poly", (66, 20), "#d03030", 0.7),
    ("li", (67, 20), "#a0a0ff", 0.35),
    ("met1", (68, 20), "#3050d0", 0.35),
    ("met2", (69, 20), "#d070d0", 0.35),
    ("met3", (70, 20), "#30b0b0", 0.3),
    ("met4", (71, 20), "#e0a030", 0.3),
]


def read_cell(path, name):
    """The named cell of a GDS file, or its top cell."""
    library = gdstk.read_gds(ROOT / path)
    cells = {cell.name: cell for cell in library.cells}
    if name:
        if name not in cells:
            raise SystemExit(f"{path} holds no cell {name}")
        return cells[name]
    return library.top_level()[0]


def draw(axes, cell, box):
    polygons = cell.get_polygons()
    print(f"read {len(polygons)} shapes of {cell.name}")
    for name, key, colour, alpha in STYLE:
        shapes = [shape.points for shape in polygons if (shape.layer, shape.datatype) == key]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    x0, y0, x1, y1 = box
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")


def main():
    parser = argparse.ArgumentParser(description="Draw the layers of one or more cells, side by side.")
    parser.add_argument("--gds", nargs="+", default=["build/gds/slicesteer_core.gds"], help="one GDS file per panel")
    parser.add_argument("--cell", nargs="+", help="the cell of each file (default: its top cell)")
    parser.add_argument("--out", default="doc/core_layout.png")
    parser.add_argument("--zoom", help="x0,y0,x1,y1 in um, for every panel")
    args = parser.parse_args()
    names = args.cell or [None] * len(args.gds)
    if len(names) != len(args.gds):
        parser.error("give one cell for each GDS file")

    # read the flattened cells, one panel each
    cells = [read_cell(path, name) for path, name in zip(args.gds, names)]
    if len(cells) == 1:
        figure, panels = plt.subplots(figsize=(8, 5.2), dpi=110)
        panels = [panels]
    else:
        figure, panels = plt.subplots(1, len(cells), figsize=(2.6 * len(cells) + 1.2, 7), dpi=110)

    # draw layer by layer, every panel over the same height so that the cells compare in size
    low = min(cell.bounding_box()[0][1] for cell in cells)
    high = max(cell.bounding_box()[1][1] for cell in cells)
    for axes, cell in zip(panels, cells):
        (x0, _), (x1, _) = cell.bounding_box()
        draw(axes, cell, map(float, args.zoom.split(",")) if args.zoom else (x0, low, x1, high))
        if len(cells) == 1:
            axes.set_title(cell.name)
        else:
            axes.set_title(cell.name, fontsize=9)
    panels[0].set_ylabel("y (um)")
    panels[-1].legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8, frameon=False)
    figure.tight_layout()

    # save with the name of this script in the metadata
    out = ROOT / args.out
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, metadata={"Software": "layout/picture.py", "Source": " ".join(args.gds)})
    print(f"wrote {args.out}, {out.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
