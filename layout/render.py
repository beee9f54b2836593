"""Picture of the drawn column, turned on its side, for the layout note."""

import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# layer: colour, opacity, name in the legend
STYLE = {
    (64, 20): ("#c8c8ff", 0.35, "n-well"),
    (125, 44): ("#ff80ff", 0.25, "lvtn"),
    (78, 44): ("#ffd92f", 0.3, "hvtp"),
    (65, 20): ("#2ca02c", 0.7, "diffusion"),
    (65, 44): ("#98df8a", 0.7, "tap"),
    (66, 20): ("#d62728", 0.7, "poly"),
    (67, 20): ("#9467bd", 0.45, "li"),
    (68, 20): ("#1f77b4", 0.35, "metal 1"),
    (69, 20): ("#ff9f1c", 0.4, "metal 2"),
    (70, 20): ("#17becf", 0.3, "metal 3"),
    (71, 20): ("#7f7f7f", 0.25, "metal 4"),
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/gds/hinread_column.gds")
    parser.add_argument("--out", default="doc/column_layout.png")
    args = parser.parse_args()
    library = gdstk.read_gds(args.gds)
    column = next(cell for cell in library.top_level() if cell.name == "hinread_column")
    polygons = column.get_polygons()

    (x0, y0), (x1, y1) = column.bounding_box()
    split = 3.6
    parts = (("sense amplifier and precharge", y0, split), ("sixteen bit cells", split, y1))
    length = max(top - bottom for _, bottom, top in parts)
    figure, panels = plt.subplots(2, 1, figsize=(13, 3.4))
    for axes, (title, bottom, top) in zip(panels, parts):
        for key, (colour, alpha, name) in STYLE.items():
            # turned a quarter: the column's y runs along the page
            shapes = [[(y, x) for x, y in p.points] for p in polygons
                      if (p.layer, p.datatype) == key and p.bounding_box()[1][1] > bottom and p.bounding_box()[0][1] < top]
            axes.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor="none", alpha=alpha, label=name))
        axes.set_xlim(bottom - 0.3, bottom + length + 0.3)
        axes.set_ylim(x0 - 0.3, x1 + 0.3)
        axes.set_aspect("equal")
        axes.set_yticks([0, 2, 4])
        axes.set_title(f"{title}, position along the column in um", fontsize=8, loc="left")
        axes.tick_params(labelsize=7)
    panels[0].legend(loc="lower left", bbox_to_anchor=(0, 1.25), ncol=10, fontsize=7, frameon=False)
    figure.savefig(args.out, dpi=120, bbox_inches="tight")


if __name__ == "__main__":
    main()
