"""Figures of the overload sweep: a train of maximum-weight events past the swing, and the recovery.

Usage: python3 -m maltau.overload [FOLDER]; FOLDER defaults to $SIGNOFF_DIR.
Prints "name = value" lines: the peak of vint above rest against that of an integrator
that never clips, the share of the train's charge kept on C_int, the dip of syn and
its return to within 5 mV of vref, the return of vint to within 15 mV of rest, and
tau after the overload against the nominal tau and against tau before it.
Any missing or garbled input is an error and prints no figure.
"""

import os
import sys
from pathlib import Path

import numpy as np

from maltau import equation, fit, post, waveform

VINT = "v(xh.vint)"
SYN = "v(xh.syn)"
VREF = "v(xh.vref)"
SINK = "@v.xh.xsynapse.vsink[i]"
COLUMNS = [VINT, SYN, VREF, post.PHASE, "v(en)", SINK] + post.CODE_BITS

LINEAR_SWING = 0.5  # V above rest
SYN_BAND = 5e-3
VINT_BAND = 15e-3
SETTLE = 20e-9  # allowance after an event before its step is read
TRAIN_GAP = 20  # clock periods between the reference event and the train


class Record:
    """One overload record, strobed once per clock period."""

    def __init__(self, path):
        self.time, self.columns = waveform.read(path, COLUMNS)
        phase = self.columns[post.PHASE]
        self.vdd = np.max(phase)
        self.edges, self.sampled = post.strobes(self.time, self.columns, [VINT, SYN] + post.CODE_BITS)
        self.rises = fit.falling_edges(self.time, -phase, -self.vdd / 2)
        self.period = float(np.median(np.diff(self.edges)))
        self.code = post.codes(self.sampled, self.vdd)
        self.starts, self.ends = post.event_windows(self.time, self.columns["v(en)"])
        self.charge = equation.running_integral(self.time, self.columns[SINK])

    def index_before(self, moment):
        index = np.searchsorted(self.edges, moment) - 1
        if index < 0:
            raise fit.FitError(f"no strobe before {moment * 1e9:.1f} ns")
        return int(index)

    def index_after(self, moment):
        index = int(np.searchsorted(self.edges, moment))
        if index >= len(self.edges):
            raise fit.FitError(f"no strobe after {moment * 1e9:.1f} ns")
        return index

    def delivered(self, start, end):
        """Charge the sink drew over one event window, with 1 ns either side."""
        return float(np.interp(end + 1e-9, self.time, self.charge) - np.interp(start - 1e-9, self.time, self.charge))

    def leaked_charge(self, first, last, ratio):
        """Charge from strobe first to strobe last, each period's share before phi1 rises scaled by ratio.

        Charge that arrives after a strobe and before the next rise of phi1 goes
        through phi2 on C_int in parallel with the active bank units, so the leak
        takes 1 - ratio of it in that same period.
        """
        total = 0.0
        for index in range(first, last):
            begin, end = self.edges[index], self.edges[index + 1]
            rise = self.rises[(self.rises > begin) & (self.rises < end)]
            if len(rise) != 1:
                raise fit.FitError(f"no single rise of phi1 after the strobe at {begin * 1e9:.1f} ns")
            at = np.interp([begin, rise[0], end], self.time, self.charge)
            total += ratio * (at[1] - at[0]) + (at[2] - at[1])
        return total


def step(excursion, first, last, ratio):
    """Rise of the excursion from strobe first to strobe last with each period's leak added back."""
    return excursion[last] - excursion[first] + (1 - ratio) * np.sum(excursion[first:last])


def settle_time(times, inside, reference):
    """Time from reference to the first sample after which every sample is inside."""
    outside = np.flatnonzero(~inside)
    if len(outside) == 0:
        return times[0] - reference
    if outside[-1] + 1 >= len(times) - 10:
        raise fit.FitError("the signal does not stay inside its band before the end of the record")
    return times[outside[-1] + 1] - reference


def syn_settle(record, end, following):
    """Time from end until the mean of syn - vref over the clock period before stays within 5 mV.

    The phase edges kick syn and vref by 10 to 20 mV each way, which averages out
    over a whole period, so the band is judged on a one-period running mean.
    """
    columns = record.columns
    difference = equation.running_integral(record.time, columns[SYN] - columns[VREF])
    grid = np.arange(end, following, record.period / 100)
    mean = (np.interp(grid, record.time, difference)
            - np.interp(grid - record.period, record.time, difference)) / record.period
    return settle_time(grid, np.abs(mean) <= SYN_BAND, end)


def syn_dip(record, start, end):
    """Deepest fall of syn below vref between start and end, clock kicks included."""
    inside = (record.time >= start) & (record.time <= end)
    if not np.any(inside):
        raise fit.FitError("no samples under the event")
    return float(np.max(record.columns[VREF][inside] - record.columns[SYN][inside]))


def figures(folder):
    record = Record(Path(folder) / "overload.txt")
    starts, ends, edges, period = record.starts, record.ends, record.edges, record.period

    # EVENTS
    if len(starts) < 3:
        raise fit.FitError(f"expected a reference event and a train, found {len(starts)} events")
    if starts[1] - ends[0] < TRAIN_GAP * period:
        raise fit.FitError("the reference event is too close to the train")
    train_starts, train_ends = starts[1:], ends[1:]
    if np.any(train_starts[1:] - train_ends[:-1] > 2 * period):
        raise fit.FitError("the train is not one burst of events")
    reference_charge = record.delivered(starts[0], ends[0])
    # one window over the whole burst: the events are 1 ns apart, so windows per event would overlap
    train_charge = record.delivered(train_starts[0], train_ends[-1])
    if reference_charge <= 0 or train_charge <= 0:
        raise fit.FitError("an event delivered no charge")

    # CODE
    first = record.index_before(starts[0])
    code = record.code[first:]
    if code[0] == 0 or np.any(code != code[0]):
        raise fit.FitError(f"the code is not one leak code from the reference event on: {sorted(set(code))}")
    nominal = post.nominal_tau(int(code[0]), period)

    # REFERENCE DECAY
    vint, syn = record.sampled[VINT], record.sampled[SYN]
    keep = np.flatnonzero((edges > ends[0] + SETTLE) & (edges < train_starts[0]))
    tau_reference, rest, _ = fit.decay(edges[keep], vint[keep], period)
    ratio = np.exp(-period / tau_reference)
    excursion = vint - rest

    # CHARGE KEPT
    # C_int is the reference event's charge over its step, with the leak added back
    # to both. The train is judged against that gain, so the MIM corner drops out and
    # the figure is the share of the train's charge that reached C_int. The leak acts
    # on the voltage across C_int, which runs ahead of vint while an event pulls syn
    # down, so the bookkeeping uses vint - syn.
    held = vint - syn - (rest - np.mean(syn[keep]))
    first, last = record.index_before(starts[0]), record.index_after(ends[0] + SETTLE)
    reference_gain = step(held, first, last, ratio) / record.leaked_charge(first, last, ratio)
    first, last = record.index_before(train_starts[0]), record.index_after(train_ends[-1] + SETTLE)
    train_gain = step(held, first, last, ratio) / record.leaked_charge(first, last, ratio)

    # the same leak on the reference gain gives the vint of an integrator that never clips
    linear = [held[first]]
    for index in range(first, last):
        linear.append(ratio * linear[-1] + reference_gain * record.leaked_charge(index, index + 1, ratio))
    train = edges >= train_starts[0]

    # RECOVERY
    end = train_ends[-1]
    syn_after = syn_settle(record, end, record.time[-1])
    syn_single = syn_settle(record, ends[0], train_starts[0])
    late = edges > end
    vint_after = settle_time(edges[late], np.abs(excursion[late]) <= VINT_BAND, end)

    # DECAY AFTER THE OVERLOAD
    linear_range = np.flatnonzero(late & (edges > end + syn_after) & (excursion <= LINEAR_SWING))
    if len(linear_range) == 0:
        raise fit.FitError("vint never comes back into the linear range")
    keep = np.arange(linear_range[0], len(edges))
    tau_after, rest_after, _ = fit.decay(edges[keep], vint[keep], period)

    return {
        "peak_mv": np.max(excursion[train]) * 1e3,
        "linear_peak_mv": np.max(linear) * 1e3,
        "train_charge_pc": train_charge * 1e12,
        "c_int_pf": 1e12 / reference_gain,
        "kept_pct": train_gain / reference_gain * 100,
        "syn_dip_mv": syn_dip(record, train_starts[0], end) * 1e3,
        "syn_dip_single_mv": syn_dip(record, starts[0], ends[0]) * 1e3,
        "syn_settle_ns": syn_after * 1e9,
        "syn_settle_single_ns": syn_single * 1e9,
        "vint_settle_us": vint_after * 1e6,
        "tau_reference_pct": (tau_reference / nominal - 1) * 100,
        "tau_after_pct": (tau_after / nominal - 1) * 100,
        "tau_shift_pct": (tau_after / tau_reference - 1) * 100,
        "rest_shift_mv": (rest_after - rest) * 1e3,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    return post.report(figures, argv[0] if argv else os.environ.get("SIGNOFF_DIR", ""))


if __name__ == "__main__":
    sys.exit(main())
