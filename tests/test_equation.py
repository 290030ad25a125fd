import numpy as np
import pytest

from maltau import equation
from maltau.fit import FitError

PERIOD = 10e-9
TAU = 400e-9
EVENTS = np.array([103.7, 351.2, 497.9, 880.4]) * 1e-9
CHARGES = np.array([400, 120, 300, 250]) * 1e-15


def train(time, tau=TAU, gain=4e-6 / 3.2e-12, baseline=3e-9):
    current = np.full_like(time, baseline)
    for moment, charge in zip(EVENTS, CHARGES):
        later = time >= moment
        current[later] += gain * charge * np.exp(-(time[later] - moment) / tau)
    return current


def test_exact_train_has_no_error_and_its_tau():
    time = np.linspace(0, 3e-6, 60001)
    error, tau, gain = equation.check(time, train(time), EVENTS, CHARGES, PERIOD,
                                      0, 3e-6, tau_guess=1.3 * TAU)
    assert error < 0.2
    assert tau == pytest.approx(TAU, rel=5e-3)
    assert gain == pytest.approx(4e-6 / 3.2e-12, rel=5e-3)


def test_a_three_percent_bump_reads_three_percent():
    time = np.linspace(0, 3e-6, 60001)
    current = train(time)
    peak = np.max(current) - 3e-9
    bump = (time > 1.5e-6) & (time < 1.6e-6)
    current[bump] += 0.03 * peak
    error, _, _ = equation.check(time, current, EVENTS, CHARGES, PERIOD, 0, 3e-6, tau_guess=TAU)
    assert 2.3 < error < 3.7


def test_a_wrong_tau_is_found_not_absorbed():
    time = np.linspace(0, 3e-6, 60001)
    _, tau, _ = equation.check(time, train(time, tau=2 * TAU), EVENTS, CHARGES, PERIOD,
                               0, 3e-6, tau_guess=TAU * 1.5)
    assert tau == pytest.approx(2 * TAU, rel=5e-3)


def test_events_without_charges_raise():
    time = np.linspace(0, 3e-6, 3001)
    with pytest.raises(FitError):
        equation.check(time, train(time), EVENTS, CHARGES[:2], PERIOD, 0, 3e-6, TAU)
    with pytest.raises(FitError):
        equation.check(time, train(time), EVENTS, -CHARGES, PERIOD, 0, 3e-6, TAU)


def test_blanking_covers_pulse_and_thirty_ns():
    edges = np.arange(0, 200e-9, PERIOD)
    mask = equation.blanked(edges, PERIOD, [50e-9])
    assert list(np.flatnonzero(mask)) == [5, 6, 7, 8]


def test_small_charges_in_coulombs_keep_their_tau_and_gain():
    # 0.4 to 4 uA for 10 ns, so 4 to 40 fC
    charges = np.array([30, 4, 12, 40]) * 1e-15
    gain = 4e-6 / 3.2e-12
    time = np.linspace(0, 3e-6, 60001)
    current = np.full_like(time, 2e-9)
    for moment, charge in zip(EVENTS, charges):
        later = time >= moment
        current[later] += gain * charge * np.exp(-(time[later] - moment) / TAU)
    error, tau, fitted_gain = equation.check(time, current, EVENTS, charges, PERIOD,
                                             0, 3e-6, tau_guess=1.3 * TAU)
    assert error < 0.2
    assert tau == pytest.approx(TAU, rel=5e-3)
    assert fitted_gain == pytest.approx(gain, rel=5e-3)


def test_the_rest_record_is_taken_off_before_the_fit():
    time = np.linspace(0, 3e-6, 60001)
    drift = 8e-9 * np.exp(-time / 1e-6)
    rest_time = np.linspace(0, 3e-6, 45001)
    rest = 8e-9 * np.exp(-rest_time / 1e-6)
    current = train(time) + drift
    plain, _, _ = equation.check(time, current, EVENTS, CHARGES, PERIOD, 0, 3e-6, tau_guess=TAU)
    error, tau, _ = equation.check(time, current, EVENTS, CHARGES, PERIOD, 0, 3e-6, tau_guess=TAU,
                                   rest=(rest_time, rest))
    assert error < 0.2 < plain
    assert tau == pytest.approx(TAU, rel=5e-3)
    # the rest taken off with the wrong sign doubles the drift instead
    worse, _, _ = equation.check(time, current, EVENTS, CHARGES, PERIOD, 0, 3e-6, tau_guess=TAU,
                                 rest=(rest_time, -rest))
    assert worse > plain


def test_a_rest_record_shorter_than_the_train_raises():
    time = np.linspace(0, 3e-6, 60001)
    rest_time = np.linspace(0, 2e-6, 2001)
    with pytest.raises(FitError):
        equation.check(time, train(time), EVENTS, CHARGES, PERIOD, 0, 3e-6, TAU,
                       rest=(rest_time, np.zeros_like(rest_time)))
