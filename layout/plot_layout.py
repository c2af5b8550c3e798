#!/usr/bin/env python3
import os
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# drawing order and colours, lowest layer first
STYLE = [
    ((64, 20), "#e8e0a0", "nwell"),
    ((86, 20), "#f4d0d0", "rpm"),
    ((65, 20), "#40a040", "diff"),
    ((65, 44), "#70c070", "tap"),
    ((66, 20), "#d03030", "poly"),
    ((68, 20), "#3050d0", "met1"),
    ((69, 20), "#c060c0", "met2"),
    ((70, 20), "#30b0b0", "met3"),
    ((89, 44), "#a0a0a0", "capm"),
    ((71, 20), "#e09020", "met4"),
    ((72, 20), "#808080", "met5"),
]


def main(gds, png, zoom=None):
    top = gdstk.read_gds(gds).top_level()[0]
    figure, axes = plt.subplots(figsize=(10, 4.6), dpi=110)
    for (layer, datatype), colour, name in STYLE:
        polygons = top.get_polygons(layer=layer, datatype=datatype)
        if polygons:
            axes.add_collection(PolyCollection([p.points for p in polygons], facecolor=colour,
                                               edgecolor="none", alpha=0.55, label=name))
    (x0, y0), (x1, y1) = top.bounding_box()
    if zoom:
        x0, y0, x1, y1 = zoom
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{top.name}, {x1 - x0:.0f} x {y1 - y0:.0f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    zoom = [float(v) for v in sys.argv[3:7]] if len(sys.argv) > 6 else None
    main(sys.argv[1], sys.argv[2], zoom)
