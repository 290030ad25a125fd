"""Plots for the datasheet from bench records and the layout.

Usage: python3 -m maltau.plot train FOLDER OUT.png
       python3 -m maltau.plot decays FOLDER [FOLDER ...] OUT.png
       python3 -m maltau.plot sum FOLDER OUT.png
       python3 -m maltau.plot offsets FOLDER OUT.png
       python3 -m maltau.plot tau_clock CSV OUT.png
       python3 -m maltau.plot layout GDS OUT.png
"""

import csv
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

from maltau import fit, post  # noqa: E402
from maltau.model import CLOCKS_MHZ, TABLE_HEADER  # noqa: E402

SMALL = (6.4, 3.5)
DPI = 90
CODE_COLOURS = {15: "#1f77b4", 4: "#2ca02c", 1: "#d62728"}
CORNER_MARKERS = ["o", "v", "^", "s", "D"]
OFFSET_LIMIT_MV = 15
CLOCK_COLOURS = {12.5: "#9467bd", 25.0: "#2ca02c", 50.0: "#ff7f0e", 100.0: "#1f77b4"}


# TRAINS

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


# DECAYS

def per_cycle_tau(code, period):
    return period / np.log(1 + code / post.UNIT_RATIO)


def decay_records(folder):
    """Strobed decays after the last event at codes 15, 4 and 1 of one tau bench run.

    Each entry holds the strobe times after the last event, the excursion above
    the fitted rest, the fitted tau and rest, and both equations' tau.
    """
    records = {}
    for value, times, values, reference, period, last_event in post.decays(folder / "tau.txt"):
        if value not in CODE_COLOURS:
            continue
        tau, rest, _ = fit.decay(times, values, period)
        records[value] = {
            "time": times - last_event,
            "excursion": values - rest,
            "tau": tau,
            "rest_mv": (rest - np.mean(reference)) * 1e3,
            "period": period,
            "nominal_tau": post.nominal_tau(value, period),
            "per_cycle_tau": per_cycle_tau(value, period),
        }
    missing = [value for value in CODE_COLOURS if value not in records]
    if missing:
        raise fit.FitError(f"{folder}: no decay found at code {', '.join(map(str, missing))}")
    return records


def decays(folders, out):
    runs = [(folder.name, decay_records(folder)) for folder in folders]
    figure, axis = plt.subplots(figsize=SMALL)
    floor = np.inf
    for index, (corner, records) in enumerate(runs):
        marker = CORNER_MARKERS[index % len(CORNER_MARKERS)]
        for value, record in records.items():
            colour = CODE_COLOURS[value]
            time = record["time"] * 1e6
            excursion = record["excursion"] * 1e3
            # Every strobe of a long decay would hide the equations, so about 40 are drawn.
            # The tail can dip below the fitted rest, which a log axis cannot show.
            shown = np.zeros(len(time), dtype=bool)
            shown[::max(len(time) // 40, 1)] = True
            shown &= excursion > 0
            axis.plot(time[shown], excursion[shown], marker, color=colour, markersize=3.5,
                      markerfacecolor="none", markeredgewidth=0.8, linestyle="none")
            floor = min(floor, np.min(excursion[excursion > 0]))

            # both equations start from the first strobe
            elapsed = record["time"] - record["time"][0]
            cycles = np.round(elapsed / record["period"])
            start = excursion[0]
            axis.plot(time, start * np.exp(-elapsed / record["nominal_tau"]), "--", color=colour, linewidth=0.9)
            axis.plot(time, start * (post.UNIT_RATIO / (post.UNIT_RATIO + value)) ** cycles,
                      ":", color="black", linewidth=0.9)

            print(f"decays {corner} code {value}: {len(time)} strobes from {start:.1f} mV above the fitted rest "
                  f"({record['rest_mv']:+.2f} mV from vref), tau = {record['tau'] * 1e6:.4f} us, "
                  f"{(record['tau'] / record['nominal_tau'] - 1) * 100:+.2f} % against C_int/(f C_s) "
                  f"= {record['nominal_tau'] * 1e6:.4f} us, "
                  f"{(record['tau'] / record['per_cycle_tau'] - 1) * 100:+.2f} % against the per-cycle law "
                  f"= {record['per_cycle_tau'] * 1e6:.4f} us")

    axis.set_yscale("log")
    axis.set_ylim(bottom=max(floor * 0.7, 0.1))
    axis.set_xlabel("time after the last event (us)")
    axis.set_ylabel("vint above rest (mV)")
    period = runs[0][1][1]["period"]
    axis.set_title(f"Strobed decays at {1e-6 / period:.0f} MHz, {', '.join(corner for corner, _ in runs)}",
                   fontsize=9)
    handles = [Line2D([], [], color=CODE_COLOURS[value], marker="o", markersize=3.5, markerfacecolor="none",
                      linestyle="none", label=f"code {value}") for value in CODE_COLOURS]
    handles += [Line2D([], [], color="grey", linestyle="--", linewidth=0.9, label="exp(-t/tau), C_int/(f C_s)"),
                Line2D([], [], color="black", linestyle=":", linewidth=0.9, label="per-cycle law")]
    if len(runs) > 1:
        handles += [Line2D([], [], color="grey", marker=CORNER_MARKERS[index % len(CORNER_MARKERS)],
                           markerfacecolor="none", markersize=3.5, linestyle="none",
                           label=corner) for index, (corner, _) in enumerate(runs)]
    axis.legend(handles=handles, fontsize=7, loc="upper right", ncol=2 if len(runs) > 1 else 1)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


# SUM

def sum_plot(folder, out):
    record = post.sum_record(folder)
    shown = record["time"] > -10 * record["period"]
    time = record["time"][shown] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SMALL, sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(time, record["linear"][shown] * 1e3, "-", color="black", linewidth=0.9,
             label="sum of shifted single events")
    top.plot(time, record["measured"][shown] * 1e3, ".", color="#1f77b4", markersize=3,
             label="train minus base")
    for start in record["starts"]:
        top.axvline(start * 1e6, color="grey", linewidth=0.5, alpha=0.5)
    top.set_ylabel("vint (mV)")
    top.legend(fontsize=7, loc="lower right")
    events = len(record["starts"])
    top.set_title(f"{folder.name}: {events} events, peak {record['peak'] * 1e3:.1f} mV, "
                  f"worst error {record['error_pct']:.2f} % of peak", fontsize=9)
    error = (record["measured"] - record["linear"])[shown] * 1e3
    bottom.plot(time[record["after"][shown]], error[record["after"][shown]], ".-", color="#d62728",
                markersize=2, linewidth=0.6)
    bottom.axhline(0, color="black", linewidth=0.5)
    bottom.set_ylabel("error (mV)", fontsize=8)
    bottom.set_xlabel("time after the first event (us)")
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)
    print(f"sum {folder.name}: {events} events, linear peak {record['peak'] * 1e3:.2f} mV, "
          f"worst error {record['worst_error'] * 1e3:+.3f} mV = {record['error_pct']:.3f} % of peak "
          f"at {record['worst_time'] * 1e6:.3f} us after the first event")


# OFFSETS

def sample_folders(folder):
    samples = [path for path in folder.glob("*_sample_*") if path.is_dir()]
    if len(samples) < 2:
        raise fit.FitError(f"{folder}: {len(samples)} mismatch samples, at least two are needed for a sigma")
    return sorted(samples, key=lambda path: int(path.name.rsplit("_", 1)[1]))


def offset_statistics(folder):
    """Rest offset of every sample at each code, with the mean, the sample sigma and |mean| + 3 sigma."""
    samples = sample_folders(folder)
    figures = [post.offset_figures(sample) for sample in samples]
    rests = np.array([[sample[f"offset_code{value}_mv"] for value in range(1, 16)] for sample in figures])
    mean = rests.mean(axis=0)
    sigma = rests.std(axis=0, ddof=1)
    return {"corner": samples[0].name.rsplit("_sample_", 1)[0], "codes": np.arange(1, 16), "rests": rests,
            "mean": mean, "sigma": sigma, "bound": np.abs(mean) + 3 * sigma}


def offsets(folder, out):
    statistics = offset_statistics(folder)
    codes, rests = statistics["codes"], statistics["rests"]
    mean, sigma, bound = statistics["mean"], statistics["sigma"], statistics["bound"]
    count = len(rests)
    figure, axis = plt.subplots(figsize=SMALL)
    spread = np.linspace(-0.2, 0.2, count)
    for row, shift in zip(rests, spread):
        axis.plot(codes + shift, row, ".", color="grey", markersize=3)
    axis.fill_between(codes, mean - 3 * sigma, mean + 3 * sigma, color="#1f77b4", alpha=0.15,
                      label="mean +- 3 sigma")
    axis.plot(codes, mean, "-o", color="#1f77b4", markersize=3, linewidth=1, label="mean")
    axis.plot(codes, bound, "_", color="#d62728", markersize=10, markeredgewidth=1.5, label="|mean| + 3 sigma")
    for limit in (OFFSET_LIMIT_MV, -OFFSET_LIMIT_MV):
        axis.axhline(limit, color="black", linestyle="--", linewidth=0.9)
    axis.plot([], [], ".", color="grey", label=f"{count} samples")
    axis.plot([], [], "--", color="black", linewidth=0.9, label=f"limit +-{OFFSET_LIMIT_MV} mV")
    axis.set_xticks(codes)
    axis.set_xlim(0.4, 15.6)
    axis.set_ylim(-OFFSET_LIMIT_MV * 1.25, OFFSET_LIMIT_MV * 1.45)
    axis.set_xlabel("leak code")
    axis.set_ylabel("rest of vint - vref (mV)")
    worst_code = int(codes[np.argmax(bound)])
    axis.set_title(f"Rest offset at {statistics['corner']}, {count} samples: |mean| + 3 sigma at most "
                   f"{bound.max():.1f} mV (code {worst_code})", fontsize=9)
    axis.legend(fontsize=7, loc="upper center", ncol=5, columnspacing=1, handletextpad=0.4)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)
    best_code = int(codes[np.argmin(bound)])
    print(f"offsets {statistics['corner']}: {count} samples, mean {mean.min():+.2f} to {mean.max():+.2f} mV, "
          f"sigma {sigma.min():.2f} to {sigma.max():.2f} mV, |mean| + 3 sigma {bound.min():.2f} mV "
          f"(code {best_code}) to {bound.max():.2f} mV (code {worst_code}), limit {OFFSET_LIMIT_MV} mV")


# TAU AGAINST CLOCK

TAU_CLOCK_HEADER = TABLE_HEADER.split(",")


def read_tau_clock(path):
    """Model and transistor tau from the CSV, checked for every clock and code of the model."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or [field.strip() for field in lines[0]] != TAU_CLOCK_HEADER:
        raise ValueError(f"{path}: header is not {','.join(TAU_CLOCK_HEADER)}")
    rows = {}
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(TAU_CLOCK_HEADER):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(TAU_CLOCK_HEADER)}")
        source, corner = fields[0].strip(), fields[1].strip()
        try:
            clock, code, tau, nominal = float(fields[2]), int(fields[3]), float(fields[4]), float(fields[5])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from error
        if source not in ("model", "transistor"):
            raise ValueError(f"{path}:{number}: source {source!r} is neither model nor transistor")
        if clock not in CLOCKS_MHZ or not 1 <= code <= 15:
            raise ValueError(f"{path}:{number}: no clock {clock} MHz or code {code} in the specification")
        if not (np.isfinite(tau) and tau > 0):
            raise ValueError(f"{path}:{number}: tau {tau} us")
        # the nominal column catches a swapped or mis-scaled column
        expected = post.UNIT_RATIO / (clock * code)
        if not abs(nominal / expected - 1) <= 1e-3:
            raise ValueError(f"{path}:{number}: nominal {nominal} us, C_int/(f C_s) is {expected:.6g} us")
        key = (source, corner, clock, code)
        if key in rows:
            raise ValueError(f"{path}:{number}: a second row for {source} {corner} {clock} MHz code {code}")
        rows[key] = tau
    corners = list(dict.fromkeys(corner for source, corner, _, _ in rows if source == "model"))
    if "tt" not in corners:
        raise ValueError(f"{path}: no model rows at tt")
    corners.sort(key=lambda corner: corner != "tt")
    for corner in corners:
        for clock in CLOCKS_MHZ:
            missing = [code for code in range(1, 16) if ("model", corner, clock, code) not in rows]
            if missing:
                raise ValueError(f"{path}: model {corner} {clock} MHz has no code {missing}")
    transistor = {key[1:]: tau for key, tau in rows.items() if key[0] == "transistor"}
    if not transistor:
        raise ValueError(f"{path}: no transistor rows")
    unmatched = [key for key in transistor if key[0] not in corners]
    if unmatched:
        raise ValueError(f"{path}: transistor rows without a model corner: {unmatched}")
    model = {key[1:]: tau for key, tau in rows.items() if key[0] == "model"}
    return corners, model, transistor


def model_difference(model, transistor):
    """Largest tau difference of the model against the transistors in %, sign kept, with where."""
    differences = {key: (model[key] / tau - 1) * 100 for key, tau in transistor.items()}
    where = max(differences, key=lambda key: abs(differences[key]))
    return differences[where], where


def tau_clock(path, out):
    corners, model, transistor = read_tau_clock(path)
    codes = np.arange(1, 16)
    figure, axis = plt.subplots(figsize=SMALL)
    for clock in CLOCKS_MHZ:
        colour = CLOCK_COLOURS[clock]
        for corner in corners:
            taus = np.array([model[(corner, clock, code)] for code in codes])
            if corner == "tt":
                axis.plot(codes, taus, "-", color=colour, linewidth=1.3, label=f"{clock:g} MHz")
            else:
                axis.plot(codes, taus, "-", color=colour, linewidth=0.5, alpha=0.7)
        axis.plot(codes, post.UNIT_RATIO / (clock * codes), "--", color=colour, linewidth=0.8)

        taus = np.array([model[("tt", clock, code)] for code in codes])
        error = (taus / (post.UNIT_RATIO / (clock * codes)) - 1) * 100
        print(f"tau_clock model tt {clock:g} MHz: tau {taus[0]:.4g} us at code 1 to {taus[-1]:.4g} us at code 15, "
              f"{error.min():+.2f} to {error.max():+.2f} % against C_int/(f C_s)")

    for index, corner in enumerate(corners):
        points = sorted((key[2], tau) for key, tau in transistor.items() if key[0] == corner)
        if points:
            axis.plot([code for code, _ in points], [tau for _, tau in points],
                      CORNER_MARKERS[index % len(CORNER_MARKERS)], color="black", markersize=5,
                      markerfacecolor="none", label=f"transistors {corner}")
    axis.plot([], [], "--", color="grey", linewidth=0.8, label="C_int/(f C_s)")
    axis.plot([], [], "-", color="grey", linewidth=0.5, label="model, other corners")
    axis.set_yscale("log")
    axis.set_xticks(codes)
    axis.set_xlabel("leak code")
    axis.set_ylabel("tau (us)")
    difference, (corner, clock, code) = model_difference(model, transistor)
    axis.set_title(f"tau of the model and the transistors, largest difference {difference:+.2f} %", fontsize=9)
    axis.legend(fontsize=6.5, loc="upper right", ncol=2)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)
    print(f"tau_clock model against transistors: {len(transistor)} points, largest difference "
          f"{difference:+.2f} % at {corner} {clock:g} MHz code {code}")


# LAYOUT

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
    plots = {"train": train, "sum": sum_plot, "offsets": offsets, "tau_clock": tau_clock, "layout": layout}
    several = len(argv) >= 3 and argv[0] == "decays"
    if not several and (len(argv) != 3 or argv[0] not in plots):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        if several:
            decays([Path(name) for name in argv[1:-1]], Path(argv[-1]))
        else:
            plots[argv[0]](Path(argv[1]), Path(argv[2]))
    except (ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
