"""Plots for the datasheet from bench records.

Usage: python3 -m maltau.plot train FOLDER OUT.png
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


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3 or argv[0] != "train":
        print(__doc__, file=sys.stderr)
        return 2
    train(Path(argv[1]), Path(argv[2]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
