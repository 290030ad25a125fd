"""Checking isyn against g(t) = baseline + gain * sum of q_f exp(-(t - t_f)/tau)."""

import numpy as np

from maltau.fit import FitError, minimize

PULSE = 10e-9
BLANK = 30e-9


def running_integral(time, value):
    """Trapezoidal integral of value from the first sample to each sample."""
    return np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])


def means_between(time, value, edges):
    """Mean of value between each pair of successive edges."""
    integral = np.interp(edges, time, running_integral(time, value))
    return np.diff(integral) / np.diff(edges)


def cycle_means(time, value, period, start, stop):
    """Mean of value over each whole clock period from start to stop."""
    edges = np.arange(start, stop - period, period)
    if len(edges) < 4:
        raise FitError("fewer than four clock periods to compare")
    return edges, means_between(time, value, np.append(edges, edges[-1] + period))


def response(edges, period, events, charges, tau):
    """Mean over each period of sum of q exp(-(t - t_f)/tau) for t after t_f."""
    total = np.zeros_like(edges)
    for moment, charge in zip(events, charges):
        start = np.maximum(edges, moment)
        end = edges + period
        active = end > moment
        piece = tau * (np.exp(-(start[active] - moment) / tau) - np.exp(-(end[active] - moment) / tau))
        total[active] += charge * piece / period
    return total


def blanked(edges, period, events):
    """Periods that overlap a pulse or the 30 ns after it."""
    mask = np.zeros(len(edges), dtype=bool)
    for moment in events:
        mask |= (edges < moment + PULSE + BLANK) & (edges + period > moment)
    return mask


def check(time, current, events, charges, period, start, stop, tau_guess, rest=None):
    """Fit gain, tau and baseline; return worst error over peak in %, tau and gain."""
    result = fit_train(time, current, events, charges, period, start, stop, tau_guess, rest)
    return result["error_pct"], result["tau"], result["gain"]


def fit_train(time, current, events, charges, period, start, stop, tau_guess, rest=None):
    """The fit behind check, with the per-period record and model for plots.

    rest, a (time, current) pair of the same run without events, is taken off
    period by period before the fit.
    """
    events = np.asarray(events, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if len(events) == 0 or len(events) != len(charges):
        raise FitError("events and charges do not match")
    if np.any(charges <= 0):
        raise FitError("an event delivered no charge")
    edges, measured = cycle_means(time, current, period, start, stop)
    if rest is not None:
        rest_time, rest_current = rest
        if rest_time[0] > edges[0] or rest_time[-1] < edges[-1] + period:
            raise FitError("the rest record does not cover the train")
        measured = measured - means_between(rest_time, rest_current, np.append(edges, edges[-1] + period))
    keep = ~blanked(edges, period, events)
    if np.count_nonzero(keep) < 10:
        raise FitError("too few periods left after blanking")

    def solve(tau):
        shape = response(edges, period, events, charges, tau)
        scale = np.max(np.abs(shape[keep]))
        basis = np.column_stack([np.ones(np.count_nonzero(keep)), shape[keep] / scale])
        (baseline, scaled_gain), *_ = np.linalg.lstsq(basis, measured[keep], rcond=None)
        gain = scaled_gain / scale
        model = baseline + gain * shape
        return np.sum((model[keep] - measured[keep]) ** 2), model, baseline, gain

    grid = tau_guess * np.logspace(-0.5, 0.5, 201)
    tau = minimize(lambda point: solve(point)[0], grid, "tau")
    _, model, baseline, gain = solve(tau)
    if gain <= 0:
        raise FitError("fitted gain is not positive")
    peak = np.max(model[keep] - baseline)
    error = np.max(np.abs(model[keep] - measured[keep])) / peak * 100
    return {"error_pct": error, "tau": tau, "gain": gain, "baseline": baseline,
            "edges": edges, "measured": measured, "model": model, "kept": keep}
