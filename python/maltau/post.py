"""Figures of the transient benches, from the waveforms a deck wrote in its run folder.

Usage: python3 -m maltau.post BENCH [FOLDER]; FOLDER defaults to $SIGNOFF_DIR.
Prints "name = value" lines. Any missing or garbled input is an error and prints no figure.
"""

import os
import sys
from pathlib import Path

import numpy as np

from maltau import equation, fit, waveform, worst

UNIT_RATIO = 160  # C_int over one bank unit
PHASE = "v(xh.xdut.phi1)"
CODE_BITS = [f"v(xh.code_{bit})" for bit in range(4)]


def strobes(time, columns, names):
    return fit.strobe(time, columns[PHASE], {name: columns[name] for name in names})


def codes(sampled, vdd):
    bits = [(sampled[name] > vdd / 2).astype(int) for name in CODE_BITS]
    return sum(bit << index for index, bit in enumerate(bits))


def event_windows(time, enable):
    """Start and end of each event from the gate enable."""
    on = enable > 0.5
    starts = time[1:][on[1:] & ~on[:-1]]
    ends = time[1:][~on[1:] & on[:-1]]
    if len(starts) != len(ends):
        raise fit.FitError("an event is cut off by the end of the record")
    return starts, ends


def segments(edges, code):
    """Runs of strobes with one code: (code, first index, last index + 1)."""
    change = np.flatnonzero(np.diff(code)) + 1
    bounds = np.concatenate([[0], change, [len(code)]])
    return [(int(code[a]), a, b) for a, b in zip(bounds[:-1], bounds[1:])]


def nominal_tau(code, period):
    return UNIT_RATIO * period / code


def decays(path):
    """The decay after the last event of each code segment in a tau record.

    Yields the code, the strobe times, vint and vref values of the decay, the period
    and the end of the last event before it.
    """
    names = ["v(xh.vint)", "v(xh.xref.vref_ideal)", PHASE, "v(en)"] + CODE_BITS
    time, columns = waveform.read(path, names)
    vdd = np.max(columns[PHASE])
    edges, sampled = strobes(time, columns, ["v(xh.vint)", "v(xh.xref.vref_ideal)"] + CODE_BITS)
    period = float(np.median(np.diff(edges)))
    code = codes(sampled, vdd)
    _, event_ends = event_windows(time, columns["v(en)"])
    for value, first, last in segments(edges, code):
        later = event_ends[(event_ends > edges[first]) & (event_ends < edges[last - 1])]
        if value == 0 or len(later) == 0:
            continue
        keep = np.arange(first, last)
        # one strobe after the last event, so the fit starts near the top of the swing
        keep = keep[edges[keep] > later.max() + 5e-9]
        yield (value, edges[keep], sampled["v(xh.vint)"][keep], sampled["v(xh.xref.vref_ideal)"][keep],
               period, later.max())


def tau_figures(folder, wanted=(1, 4, 15)):
    figures = {}
    for value, times, values, reference, period, _ in decays(folder / "tau.txt"):
        if value not in wanted:
            continue
        tau, rest, amplitude = fit.decay(times, values, period)
        figures[f"tau_error_code{value}_pct"] = (tau / nominal_tau(value, period) - 1) * 100
        figures[f"rest_code{value}_mv"] = (rest - np.mean(reference)) * 1e3
        if value in (1, 15):
            # the rest for the local figures comes from the tail alone, so a decay
            # that is not one exponential cannot shift it
            tail = values - rest < 0.15
            _, tail_rest, _ = fit.decay(times[tail], values[tail], period)
            high = fit.local_tau(values, tail_rest, period, 0.4)
            low = fit.local_tau(values, tail_rest, period, 0.04)
            figures[f"swing_code{value}_pct"] = (high / low - 1) * 100
    expected = [f"tau_error_code{value}_pct" for value in wanted]
    expected += [f"swing_code{value}_pct" for value in (1, 15) if value in wanted]
    missing = [name for name in expected if name not in figures]
    if missing:
        raise fit.FitError(f"no decay found for {', '.join(missing)}")
    return figures


def sum_record(folder):
    """The strobed train minus base against the linear sum of shifted single events."""
    names = ["v(xh.vint)", PHASE, "v(en)"]
    parts = {}
    for part in ("base", "single", "train"):
        time, columns = waveform.read(folder / f"sum_{part}.txt", names)
        edges, sampled = strobes(time, columns, ["v(xh.vint)"])
        starts, _ = event_windows(time, columns["v(en)"])
        parts[part] = (edges, sampled["v(xh.vint)"], starts)
    length = min(len(part[1]) for part in parts.values())
    base, single, train = (parts[part][1][:length] for part in ("base", "single", "train"))
    edges = parts["train"][0][:length]
    period = float(np.median(np.diff(edges)))
    single_starts, train_starts = parts["single"][2], parts["train"][2]
    if len(single_starts) != 1 or len(train_starts) < 2:
        raise fit.FitError(f"{folder}: expected one event and a train, "
                           f"found {len(single_starts)} and {len(train_starts)}")
    one = single - base
    linear = np.zeros(length)
    for start in train_starts:
        shift = int(round((start - single_starts[0]) / period))
        if abs((start - single_starts[0]) / period - shift) > 0.05:
            raise fit.FitError(f"{folder}: train events are not on whole clock periods")
        linear[shift:] += one[:length - shift]
    after = edges > train_starts[0]
    measured = train - base
    peak = np.max(linear[after])
    error = measured - linear
    worst_index = np.flatnonzero(after)[np.argmax(np.abs(error[after]))]
    return {
        "time": edges - train_starts[0],
        "measured": measured,
        "linear": linear,
        "after": after,
        "starts": train_starts - train_starts[0],
        "peak": peak,
        "error_pct": abs(error[worst_index]) / peak * 100,
        "worst_error": error[worst_index],
        "worst_time": edges[worst_index] - train_starts[0],
        "period": period,
    }


def sum_figures(folder):
    record = sum_record(folder)
    return {
        "sum_error_pct": record["error_pct"],
        "sum_peak_mv": record["peak"] * 1e3,
        "sum_events": len(record["starts"]),
    }


def offset_figures(folder):
    """Rest of vint at each code: the asymptote of its per-period means, with the strobed rest beside it."""
    names = ["v(xh.vint)", "v(xh.xref.vref_ideal)", PHASE] + CODE_BITS
    time, columns = waveform.read(folder / "offset.txt", names)
    vdd = np.max(columns[PHASE])
    edges, sampled = strobes(time, columns, ["v(xh.vint)", "v(xh.xref.vref_ideal)"] + CODE_BITS)
    code = codes(sampled, vdd)
    # period i runs from strobe i to strobe i + 1, and its phi2 leaks at code[i]
    means = equation.means_between(time, columns["v(xh.vint)"], edges)
    reference = equation.means_between(time, columns["v(xh.xref.vref_ideal)"], edges)
    mean_rest, strobe_rest = {}, {}
    for value, first, last in segments(edges, code):
        if value == 0:
            continue
        # half a tau of periods at the end of the segment; the first period of a
        # segment may still carry the old code
        length = max(int(np.ceil(UNIT_RATIO / 2 / value)), 8)
        start = max(first + 1, last - length)
        stop = min(last, len(means))
        ratio = UNIT_RATIO / (UNIT_RATIO + value)
        level = np.mean(reference[start:stop])
        mean_rest[value] = (fit.asymptote(means[start:stop], ratio) - level) * 1e3
        strobe_rest[value] = (fit.asymptote(sampled["v(xh.vint)"][start:last], ratio) - level) * 1e3
    missing = [value for value in range(1, 16) if value not in mean_rest]
    if missing:
        raise fit.FitError(f"no rest found for codes {missing}")
    figures = {f"offset_code{value}_mv": mean_rest[value] for value in range(1, 16)}
    figures.update({f"offset_strobe_code{value}_mv": strobe_rest[value] for value in range(1, 16)})
    return figures


def startup_figures(folder):
    names = ["v(xh.vint)", "v(xh.xref.vref_ideal)", PHASE]
    time, columns = waveform.read(folder / "startup.txt", names)
    edges, sampled = strobes(time, columns, ["v(xh.vint)"])
    values = sampled["v(xh.vint)"]
    if len(values) < 60:
        raise fit.FitError("too few cycles to find the rest")
    rest = np.mean(values[-10:])
    if np.ptp(values[-30:]) > 3e-3:
        raise fit.FitError("vint has not settled by the end of the record")
    outside = np.flatnonzero(np.abs(values - rest) > 15e-3)
    settle = edges[outside[-1] + 1] if len(outside) else edges[0]
    return {"settle_us": settle * 1e6, "rest_mv": (rest - columns["v(xh.xref.vref_ideal)"][-1]) * 1e3}


TRAIN_COLUMNS = ["v(xh.vint)", PHASE, "v(en)", "@v.xh.xsynapse.vsink[i]",
                 "@v.xh.xmembrane.vmeter[i]"] + CODE_BITS


def train_fit(path, rest_path=None):
    """Fit of one train record against the equation, with its nominal tau.

    rest_path is a record of the same run without events, whose isyn is taken off.
    """
    rest = None
    if rest_path is not None:
        rest_time, rest_columns = waveform.read(rest_path, TRAIN_COLUMNS)
        if np.any(rest_columns["v(en)"] > 0.5):
            raise fit.FitError(f"{rest_path}: events in the rest record")
        if np.ptp(rest_columns["@v.xh.xmembrane.vmeter[i]"]) == 0:
            raise fit.FitError(f"{rest_path}: isyn is constant, so it was not recorded")
        rest = (rest_time, rest_columns["@v.xh.xmembrane.vmeter[i]"])
    time, columns = waveform.read(path, TRAIN_COLUMNS)
    vdd = np.max(columns[PHASE])
    edges, sampled = strobes(time, columns, CODE_BITS)
    starts, ends = event_windows(time, columns["v(en)"])
    if len(starts) == 0:
        raise fit.FitError(f"{path}: no events")
    first = np.searchsorted(edges, starts[0])
    period = float(np.median(np.diff(edges[first:])))
    code = int(codes(sampled, vdd)[first])
    if code == 0:
        raise fit.FitError(f"{path}: code 0 during the train")
    integral = equation.running_integral(time, columns["@v.xh.xsynapse.vsink[i]"])
    charges = np.interp(ends + 1e-9, time, integral) - np.interp(starts - 1e-9, time, integral)
    result = equation.fit_train(
        time, columns["@v.xh.xmembrane.vmeter[i]"], starts, charges, period,
        start=starts[0] - 10 * period, stop=time[-1], tau_guess=nominal_tau(code, period), rest=rest)
    result.update(code=code, period=period, nominal_tau=nominal_tau(code, period))
    return result


def train_error(path, rest_path=None):
    """Worst error over peak in % of one train record, and its tau over the nominal."""
    result = train_fit(path, rest_path)
    return result["error_pct"], result["tau"] / result["nominal_tau"]


def train_tt_figures(folder):
    slow, slow_ratio = train_error(folder / "train_slow.txt")
    fast, fast_ratio = train_error(folder / "train_fast.txt")
    return {
        "error_pct": worst.largest([slow, fast]),
        "error_slow_pct": slow,
        "error_fast_pct": fast,
        "tau_ratio_slow": slow_ratio,
        "tau_ratio_fast": fast_ratio,
    }


def train_figures(folder):
    error, ratio = train_error(folder / "train.txt")
    return {"error_pct": error, "tau_ratio": ratio}


def train_small_figures(folder):
    error, ratio = train_error(folder / "train_small.txt", folder / "train_small_rest.txt")
    return {"error_pct": error, "tau_ratio": ratio}


def swing_figures(folder):
    """The decays at codes 1 and 15 alone, as the drawn core's configuration runs them."""
    return tau_figures(folder, (1, 15))


BENCHES = {
    "tau": tau_figures,
    "swing": swing_figures,
    "sum": sum_figures,
    "offset": offset_figures,
    "startup": startup_figures,
    "train_tt": train_tt_figures,
    "train": train_figures,
    "train_small": train_small_figures,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES:
        print(f"usage: python3 -m maltau.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    return report(BENCHES[argv[0]], argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def report(figures_of, name):
    """Print the figures of one run folder; 1 and no figure on a missing folder or a bad record."""
    if not name or not Path(name).is_dir():
        print(f"error: no run folder {name!r}", file=sys.stderr)
        return 1
    try:
        figures = figures_of(Path(name))
    except (waveform.WaveformError, fit.FitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
