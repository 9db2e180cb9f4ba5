# Plot of the drawn core: python3 layout/plot.py [GDS] [PNG]

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

source = sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/core_layout.png"

# Bottom layer first
LAYERS = [
    ((31, 0), "NWell", "#c8e6c9", 1.0),
    ((1, 0), "Activ", "#66bb6a", 1.0),
    ((14, 0), "pSD", "#fff59d", 0.35),
    ((128, 0), "rppd body", "#8d6e63", 1.0),
    ((5, 0), "GatPoly", "#e53935", 0.8),
    ((8, 0), "Metal1", "#1e88e5", 0.45),
    ((10, 0), "Metal2", "#8e24aa", 0.45),
    ((30, 0), "Metal3", "#fb8c00", 0.7),
    ((36, 0), "MIM", "#90a4ae", 0.6),
]

top = next(cell for cell in gdstk.read_gds(source).cells if cell.name == "core")
polygons = {}
for polygon in top.get_polygons():
    polygons.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

figure, axes = plt.subplots(figsize=(12, 10), dpi=100)
for layer, name, colour, alpha in LAYERS:
    if layer in polygons:
        axes.add_collection(PolyCollection(polygons[layer], facecolors=colour, edgecolors="none", alpha=alpha, label=name))
# Device names from the text layer, port names from the Metal3 labels
for label in top.labels:
    if (label.layer, label.texttype) == (63, 0):
        turned = 90 if label.rotation else 0
        axes.text(*label.origin, label.text, fontsize=4.5 if turned else 7, ha="center", va="center", rotation=turned)
    elif label.layer == 30:
        axes.text(*label.origin, label.text, fontsize=6, ha="center", va="bottom", rotation=90, color="#bf360c")

(left, bottom), (right, upper) = top.bounding_box()
axes.set_xlim(left - 2, right + 2)
axes.set_ylim(bottom - 2, upper + 2)
axes.set_aspect("equal")
axes.set_xlabel("x (um)")
axes.set_ylabel("y (um)")
axes.set_title("kaoina core")
axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8)
figure.tight_layout()
figure.savefig(target)
