"""Plots for the datasheet from bench records and the layout.

Usage: python3 -m maltau.plot train FOLDER OUT.png
       python3 -m maltau.plot layout GDS OUT.png
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from maltau import post  # noqa: E402


def train(folder, out):
    records = [("train_slow.txt", "12.5 MHz, code 1"), ("train_fast.txt", "100 MHz, code 15")]
    records = [(name, label) for name, label in records if (folder / name).is_file()]
    if not records and (folder / "train.txt").is_file():
        records = [("train.txt", "100 MHz, code 4")]
    if not records:
        raise FileNotFoundError(f"no train record in {folder}")
    figure, axes = plt.subplots(len(records), 1, figsize=(6.4, 2.6 * len(records)), squeeze=False)
    for axis, (name, label) in zip(axes[:, 0], records):
        result = post.train_fit(folder / name)
        time = result["edges"] * 1e6
        axis.plot(time, result["measured"] * 1e6, ".", markersize=2, label="isyn, mean per clock period")
        axis.plot(time, result["model"] * 1e6, "-", linewidth=0.8, label="equation, fitted")
        axis.set_title(f"{label}: tau {result['tau'] * 1e6:.3f} us, "
                       f"worst error {result['error_pct']:.2f} % of peak", fontsize=9)
        axis.set_xlabel("time (us)")
        axis.set_ylabel("isyn (uA)")
        axis.legend(fontsize=7)
        print(f"{name}: tau = {result['tau'] * 1e6:.4f} us "
              f"({(result['tau'] / result['nominal_tau'] - 1) * 100:+.2f} % against C_int/(f C_s)), "
              f"error = {result['error_pct']:.3f} % of peak")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


# drawn from the bottom up: (layer, datatype), colour, name
LAYOUT_LAYERS = [
    ((64, 20), "#b8d8b8", "n-well"),
    ((65, 20), "#2e8b57", "diffusion"),
    ((66, 20), "#d03030", "poly"),
    ((67, 20), "#9370db", "li1"),
    ((68, 20), "#4169e1", "metal 1"),
    ((69, 20), "#ff8c00", "metal 2"),
    ((70, 20), "#20b2aa", "metal 3"),
    ((89, 44), "#8b4513", "MIM"),
    ((71, 20), "#c71585", "metal 4"),
]


def layout(gds, out):
    import gdstk
    from matplotlib.collections import PolyCollection
    from matplotlib.patches import Patch

    library = gdstk.read_gds(str(gds))
    top = library.top_level()
    if len(top) != 1:
        raise ValueError(f"{gds}: expected one top cell, found {len(top)}")
    cell = top[0]
    figure, axis = plt.subplots(figsize=(7, 7))
    for (layer, datatype), colour, _ in LAYOUT_LAYERS:
        shapes = cell.get_polygons(layer=layer, datatype=datatype)
        axis.add_collection(PolyCollection([shape.points for shape in shapes], facecolors=colour,
                                           edgecolors="none", alpha=0.45))
    (left, bottom), (right, top_edge) = cell.bounding_box()
    axis.set_xlim(left, right)
    axis.set_ylim(bottom, top_edge)
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.set_title(f"{cell.name}, {right - left:.1f} um x {top_edge - bottom:.1f} um", fontsize=9)
    axis.legend(handles=[Patch(color=colour, alpha=0.6, label=name) for _, colour, name in LAYOUT_LAYERS],
                fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1))
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    plots = {"train": train, "layout": layout}
    if len(argv) != 3 or argv[0] not in plots:
        print(__doc__, file=sys.stderr)
        return 2
    plots[argv[0]](Path(argv[1]), Path(argv[2]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
