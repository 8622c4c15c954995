"""Picture of a drawn cell from its GDS"""
import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# layer, colour, opacity, bottom to top
LAYERS = [((31, 0), "#d8c8a0", 0.5), ((1, 0), "#3a9a3a", 0.8), ((5, 0), "#c03030", 0.8),
          ((10, 0), "#4060d0", 0.6), ((30, 0), "#30a0c0", 0.6), ((50, 0), "#a040a0", 0.7),
          ((126, 0), "#e0a020", 0.35)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", default="agc_core")
    parser.add_argument("--out", default="doc/core_layout.png")
    parser.add_argument("--dpi", type=int, default=110)
    args = parser.parse_args(argv)

    # sort the flattened shapes by layer
    library = gdstk.read_gds(args.gds)
    top = next(cell for cell in library.cells if cell.name == args.cell).copy("picture").flatten()
    shapes = {layer: [] for layer, _, _ in LAYERS}
    for polygon in top.polygons:
        key = (polygon.layer, polygon.datatype)
        if key in shapes:
            shapes[key].append(polygon.points)

    # draw the layers bottom to top
    (x0, y0), (x1, y1) = top.bounding_box()
    figure, axes = plt.subplots(figsize=(10, 10 * (y1 - y0) / (x1 - x0)))
    for layer, colour, alpha in LAYERS:
        axes.add_collection(PolyCollection(shapes[layer], facecolors=colour, edgecolors="none", alpha=alpha))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{args.cell}, {x1 - x0:.0f} x {y1 - y0:.0f} um")
    figure.tight_layout()
    figure.savefig(args.out, dpi=args.dpi)
    print(f"png: wrote {args.out}")


if __name__ == "__main__":
    main()
