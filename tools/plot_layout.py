#!/usr/bin/env python3
import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = Path(__file__).resolve().parent.parent

# DRAWN LAYERS, BOTTOM UP
LAYERS = [
    ((31, 0), "NWell", "#d9c7a7", 0.5),
    ((1, 0), "Activ", "#3c9d3c", 0.6),
    ((128, 0), "PolyRes", "#c96b6b", 0.6),
    ((5, 0), "GatPoly", "#c0392b", 0.7),
    ((8, 0), "Metal1", "#2e6fd8", 0.35),
    ((10, 0), "Metal2", "#8e44ad", 0.35),
    ((30, 0), "Metal3", "#16a085", 0.45),
    ((50, 0), "Metal4", "#e67e22", 0.45),
    ((67, 0), "Metal5", "#7f8c8d", 0.35),
    ((36, 0), "MIM", "#f1c40f", 0.35),
    ((126, 0), "TopMetal1", "#34495e", 0.3),
]


# DRAWN CELLS
# (cell, plot, width in inches); each comes from build/gds/CELL.gds
DRAWN = [("nemix_core", "core_layout.png", 7.0), ("lo_balun", "lo_balun_layout.png", 4.5)]


def plot(gds, name, out, width):
    if not gds.is_file():
        raise SystemExit(f"{gds} is missing; run make layout first")
    library = gdstk.read_gds(str(gds))
    cells = [cell for cell in library.cells if cell.name == name]
    if not cells:
        raise SystemExit(f"{gds} has no cell {name}")
    cell = cells[0]
    polygons = {}
    for polygon in cell.get_polygons():
        polygons.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(width, width * (y1 - y0) / (x1 - x0) + 0.4))
    for key, label, colour, alpha in LAYERS:
        if key in polygons:
            axes.add_collection(PolyCollection(polygons[key], facecolors=colour, edgecolors="none",
                                               alpha=alpha, label=label))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.0, 1.0), frameon=False)
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=110)
    plt.close(figure)
    print(f"wrote {out.relative_to(ROOT) if out.is_relative_to(ROOT) else out}")


def main():
    parser = argparse.ArgumentParser(description="Draw each drawn cell as a small PNG.")
    parser.add_argument("--gds-dir", type=Path, default=ROOT / "build" / "gds")
    parser.add_argument("--out-dir", type=Path, default=ROOT / "doc" / "plots")
    args = parser.parse_args()
    for name, out, width in DRAWN:
        plot(args.gds_dir / f"{name}.gds", name, args.out_dir.resolve() / out, width)


if __name__ == "__main__":
    main()
