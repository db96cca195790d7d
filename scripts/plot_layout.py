"""Plots the drawn column pair from its GDS into doc/levwake_colpair_layout.png.

Run: python3 scripts/plot_layout.py [in.gds] [out.png]   (make layout-png)
"""

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "levwake_colpair.gds"
PNG = ROOT / "doc" / "levwake_colpair_layout.png"

# (layer, datatype): name, colour, opacity; drawn bottom to top
LAYERS = [((64, 20), "nwell", "#f2e6a0", 0.5), ((65, 44), "tap", "#7a9e3c", 0.8),
          ((65, 20), "diff", "#3fa34d", 0.8), ((66, 20), "poly", "#d62728", 0.7),
          ((67, 20), "li", "#1f9fd6", 0.45), ((68, 20), "met1", "#6a5acd", 0.35),
          ((69, 20), "met2", "#e377c2", 0.35), ((70, 20), "met3", "#8c564b", 0.45),
          ((71, 20), "met4", "#17becf", 0.45)]


def main():
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else GDS
    png = Path(sys.argv[2]) if len(sys.argv) > 2 else PNG
    lib = gdstk.read_gds(str(gds))
    top = lib.top_level()[0]
    flat = top.copy(top.name + "_flat").flatten()
    (x0, y0), (x1, y1) = flat.bounding_box()
    scale = 11.0 / (y1 - y0)
    fig, ax = plt.subplots(figsize=((x1 - x0) * scale + 1.6, 11.6))
    handles = []
    for key, name, colour, alpha in LAYERS:
        polys = [p.points for p in flat.polygons if (p.layer, p.datatype) == key]
        if polys:
            ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none", alpha=alpha))
            handles.append(Patch(facecolor=colour, alpha=alpha, label=name))
    for lab in flat.labels:
        ax.text(*lab.origin, lab.text, fontsize=3.5, ha="center", va="center", color="black")
    ax.set_xlim(x0 - 0.5, x1 + 0.5)
    ax.set_ylim(y0 - 0.5, y1 + 0.5)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.set_title(f"{top.name}: {x1 - x0:.2f} x {y1 - y0:.2f} um", fontsize=9)
    ax.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=110)
    print(f"wrote {png} ({png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
