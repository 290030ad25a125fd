"""Rest shift of vint against DC current into syn, from the records of benches/blocks/syn_leak.sp.

Usage: python3 -m maltau.leak FOLDER
Prints "name = value" lines for each record, and exits non-zero on a missing or garbled record.
"""

import re
import sys
from pathlib import Path

import numpy as np

from maltau import equation, fit, post, waveform

UNIT = 20e-15  # nominal bank unit
NAMES = ["v(vint)", "v(xref.vref_ideal)", "v(xdut.phi1)", "i(vcolumn)", "i(vstep)"]
RECORD = re.compile(r"leak_code(\d+)_(\w+)mhz\.txt")


def rest_levels(time, columns, code):
    """Rest of vint against vref before and after the current step, and the currents.

    Each rest is the asymptote of the per-period means of vint over the segment,
    with the per-cycle ratio of the ideal leak. The first period after the step
    is left out.
    """
    edges, _ = fit.strobe(time, columns["v(xdut.phi1)"], {})
    step = columns["i(vstep)"]
    if step.max() <= 0:
        raise fit.FitError("the current step never came")
    change = time[np.flatnonzero(step > 0.5 * step.max())[0]]
    means = equation.means_between(time, columns["v(vint)"] - columns["v(xref.vref_ideal)"], edges)
    period = float(np.median(np.diff(edges)))
    ratio = post.UNIT_RATIO / (post.UNIT_RATIO + code)
    before = np.flatnonzero((edges[:-1] > 1.5e-6) & (edges[1:] < change))
    after = np.flatnonzero(edges[:-1] > change + period)
    if len(before) < 8 or len(after) < 8:
        raise fit.FitError("fewer than eight periods before or after the current step")
    column = equation.means_between(time, columns["i(vcolumn)"], edges[[before[0], before[-1] + 1]])[0]
    return {
        "rest_before": fit.asymptote(means[before], ratio),
        "rest_after": fit.asymptote(means[after], ratio),
        "step": float(np.median(step[time > change + period])),
        "column": float(column),
        "clock": 1 / period,
    }


def figures(folder):
    folder = Path(folder)
    records = sorted(path for path in folder.glob("leak_code*mhz.txt") if RECORD.fullmatch(path.name))
    if not records:
        raise fit.FitError(f"{folder}: no leak records")
    result = {}
    for path in records:
        code = int(RECORD.fullmatch(path.name).group(1))
        label = path.stem.removeprefix("leak_")
        time, columns = waveform.read(path, NAMES)
        levels = rest_levels(time, columns, code)
        slope = (levels["rest_after"] - levels["rest_before"]) / levels["step"]
        rule = 1 / (levels["clock"] * code * UNIT)
        result[f"{label}_shift_mv_per_na"] = slope * 1e-6
        result[f"{label}_rule_mv_per_na"] = rule * 1e-6
        result[f"{label}_column_na"] = levels["column"] * 1e9
        result[f"{label}_column_shift_mv"] = slope * levels["column"] * 1e3
        result[f"{label}_rest_mv"] = levels["rest_before"] * 1e3
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m maltau.leak FOLDER", file=sys.stderr)
        return 2
    return post.report(figures, argv[0])


if __name__ == "__main__":
    sys.exit(main())
