"""Strobing vint once per cycle and fitting its exponential decays."""

import numpy as np


class FitError(ValueError):
    pass


def falling_edges(time, signal, level):
    """Times at which signal falls through level, by linear interpolation."""
    above = signal > level
    index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (signal[index] - level) / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def strobe(time, phase, signals, lead=1e-9):
    """Sample each signal lead before every falling edge of phase (the end of phi1).

    The edge is taken at half the phase's swing. signals maps names to arrays;
    returns the strobe times and a map of the sampled values.
    """
    edges = falling_edges(time, phase, np.max(phase) / 2) - lead
    edges = edges[(edges > time[0]) & (edges < time[-1])]
    if len(edges) < 3:
        raise FitError("fewer than three strobes: the clock generator never switched")
    return edges, {name: np.interp(edges, time, value) for name, value in signals.items()}


def minimize(cost, grid, what, iterations=80):
    """Argument of the least cost: the best point of a sorted grid, refined by golden section.

    Raises FitError when the best grid point is an end of the grid.
    """
    costs = [cost(point) for point in grid]
    best = int(np.argmin(costs))
    if best in (0, len(grid) - 1):
        raise FitError(f"the best {what} lies at the edge of its search range")
    low, high = grid[best - 1], grid[best + 1]
    golden = (np.sqrt(5) - 1) / 2
    for _ in range(iterations):
        left = high - golden * (high - low)
        right = low + golden * (high - low)
        if cost(left) < cost(right):
            high = right
        else:
            low = left
    return (low + high) / 2


def decay(times, values, period):
    """Fit values = rest + amplitude * ratio**n on strobes one period apart.

    Returns tau, rest and amplitude; tau = -period / ln(ratio).
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(values) < 5:
        raise FitError(f"{len(values)} strobes are too few for a decay fit")
    n = np.round((times - times[0]) / period)
    if np.any(np.abs((times - times[0]) / period - n) > 0.2):
        raise FitError("strobes are not one clock period apart")

    def residual(ratio):
        basis = np.column_stack([np.ones_like(n), ratio ** n])
        coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
        return np.sum((basis @ coefficients - values) ** 2), coefficients

    grid = 1 - np.logspace(-5, 0, 400)[::-1] * 0.999
    ratio = minimize(lambda point: residual(point)[0], grid, "per-cycle ratio (no decay)")
    _, (rest, amplitude) = residual(ratio)
    return -period / np.log(ratio), rest, amplitude


def asymptote(values, ratio):
    """Rest level of values = rest + amplitude * ratio**n with the ratio known."""
    values = np.asarray(values, dtype=float)
    if len(values) < 3:
        raise FitError("too few strobes for an asymptote")
    n = np.arange(len(values))
    basis = np.column_stack([np.ones_like(n, dtype=float), ratio ** n])
    (rest, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return rest


def local_tau(values, rest, period, excursion, width=0.25):
    """Tau from the per-cycle ratio of strobes whose excursion lies near a level.

    Takes every pair of successive strobes with both excursions within
    excursion * (1 +- width) and returns -period / mean(ln ratio).
    """
    above = np.asarray(values, dtype=float) - rest
    first, second = above[:-1], above[1:]
    low, high = excursion * (1 - width), excursion * (1 + width)
    keep = (first > low) & (first < high) & (second > low) & (second < high)
    if np.count_nonzero(keep) < 2:
        raise FitError(f"fewer than two cycles near {excursion * 1e3:.0f} mV excursion")
    ratios = second[keep] / first[keep]
    if np.any(ratios <= 0) or np.any(ratios >= 1):
        raise FitError(f"no decay near {excursion * 1e3:.0f} mV excursion")
    return -period / np.mean(np.log(ratios))
