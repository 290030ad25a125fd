import numpy as np
import pytest

from maltau import fit

PERIOD = 10e-9


def square(time, period=PERIOD, high=1.8):
    """phi1 high in the first half of each period, with 0.2 ns edges."""
    phase = np.mod(time, period)
    rise = np.clip(phase / 0.2e-9, 0, 1)
    fall = np.clip((period / 2 - phase) / 0.2e-9, 0, 1)
    return high * np.minimum(rise, fall)


def test_strobe_takes_the_end_of_phi1():
    time = np.linspace(0, 100e-9, 20001)
    phase = square(time)
    edges, values = fit.strobe(time, phase, {"ramp": time, "phase": phase})
    # phi1 crosses mid-swing at 4.9 ns on its way down; the strobe is 1 ns earlier
    assert np.allclose(np.diff(edges), PERIOD, rtol=1e-3)
    assert edges[0] == pytest.approx(3.9e-9, abs=0.02e-9)
    assert np.allclose(values["ramp"], edges)
    assert np.allclose(values["phase"], 1.8)


def test_strobe_without_switching_raises():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(fit.FitError):
        fit.strobe(time, np.zeros_like(time), {"ramp": time})


@pytest.mark.parametrize("code", [1, 4, 15])
def test_decay_recovers_tau_and_rest(code):
    ratio = 160 / (160 + code)
    n = np.arange(300)
    values = 0.4032 + 0.41 * ratio ** n
    tau, rest, amplitude = fit.decay(n * PERIOD, values, PERIOD)
    assert tau == pytest.approx(-PERIOD / np.log(ratio), rel=1e-3)
    assert rest == pytest.approx(0.4032, abs=1e-5)
    assert amplitude == pytest.approx(0.41, rel=1e-3)


def test_decay_of_a_rise_is_no_decay():
    n = np.arange(50)
    values = 0.4 + 0.1 * 1.02 ** n
    with pytest.raises(fit.FitError):
        fit.decay(n * PERIOD, values, PERIOD)


def test_decay_needs_strobes_one_period_apart():
    times = np.array([0, 1, 2, 3.5, 4, 5]) * PERIOD
    with pytest.raises(fit.FitError):
        fit.decay(times, 0.4 + 0.2 * 0.9 ** np.arange(6), PERIOD)


def test_asymptote_with_known_ratio():
    ratio = 160 / 175
    values = 0.3975 + 0.006 * ratio ** np.arange(8)
    assert fit.asymptote(values, ratio) == pytest.approx(0.3975, abs=1e-7)


def test_local_tau_tells_high_from_low_excursion():
    # per-cycle ratio 0.95 above 200 mV of excursion, 0.90 below
    excursion = [0.5]
    while excursion[-1] > 0.02:
        step = 0.95 if excursion[-1] > 0.2 else 0.90
        excursion.append(excursion[-1] * step)
    values = 0.4 + np.array(excursion)
    high = fit.local_tau(values, 0.4, PERIOD, 0.4)
    low = fit.local_tau(values, 0.4, PERIOD, 0.04)
    assert high == pytest.approx(-PERIOD / np.log(0.95), rel=1e-6)
    assert low == pytest.approx(-PERIOD / np.log(0.90), rel=1e-6)
    assert high / low - 1 > 0


def test_local_tau_without_that_excursion_raises():
    values = 0.4 + 0.1 * 0.9 ** np.arange(40)
    with pytest.raises(fit.FitError):
        fit.local_tau(values, 0.4, PERIOD, 0.4)
