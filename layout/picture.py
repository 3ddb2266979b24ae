# slicesteer core picture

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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/gds/slicesteer_core.gds")
    parser.add_argument("--out", default="doc/core_layout.png")
    parser.add_argument("--zoom", help="x0,y0,x1,y1 in um")
    args = parser.parse_args()

    # read the flattened top cell
    library = gdstk.read_gds(ROOT / args.gds)
    top = library.top_level()[0]
    polygons = top.get_polygons()
    print(f"read {len(polygons)} shapes of {top.name}")

    # draw layer by layer
    figure, axes = plt.subplots(figsize=(8, 5.2), dpi=110)
    for name, key, colour, alpha in STYLE:
        shapes = [shape.points for shape in polygons if (shape.layer, shape.datatype) == key]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    (x0, y0), (x1, y1) = top.bounding_box()
    if args.zoom:
        x0, y0, x1, y1 = map(float, args.zoom.split(","))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(top.name)
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8, frameon=False)
    figure.tight_layout()

    # save with the name of this script in the metadata
    out = ROOT / args.out
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, metadata={"Software": "layout/picture.py", "Source": args.gds})
    print(f"wrote {args.out}, {out.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
