import numpy as np
import pytest

from maltau import fit, overload, waveform
from records import PERIOD, VDD, phase_wave, write

STEP = 0.1e-9
REST = 0.405
CODE = 4
NOMINAL_TAU = 160 * PERIOD / CODE
CURRENT = 37e-6
KICK = 15e-3
REFERENCE_START = 300.3e-9
TRAIN_START = 1800.3e-9


def overload_record(c_int=3.5e-12, tau_reference=1.03, tau_after=0.96, loss=0.0,
                    depths=None, reference_depth=60e-3, hold=(20e-3, 100e-9),
                    rest_shift=2e-3, events=8, stop=4.6e-6):
    """A record of the overload bench from a leaky integrator with a known answer.

    The leak takes 1 - ratio of the voltage across C_int at every rise of phi1,
    the train loses a share loss of its charge, syn falls by each event's depth
    while its pulse lasts and is held down by hold after the train, and the clock
    edges kick syn by 15 mV each way. Returns the columns and the record's truth.
    """
    depths = [70e-3] * events if depths is None else depths
    time = np.arange(0, stop, STEP)
    starts = [REFERENCE_START] + [TRAIN_START + 11e-9 * k for k in range(events)]
    train_end = starts[-1] + 10e-9

    enable = np.zeros_like(time)
    dip = np.zeros_like(time)
    gain = np.ones_like(time)
    for index, start in enumerate(starts):
        on = (time >= start) & (time < start + 10e-9)
        enable[on] = 1
        dip[on] = -(reference_depth if index == 0 else depths[index - 1])
        if index > 0:
            gain[on] = 1 - loss
    dip[(time >= train_end) & (time < train_end + hold[1])] = -hold[0]
    sink = CURRENT * enable

    # INTEGRATOR
    ratio_reference = np.exp(-PERIOD / (tau_reference * NOMINAL_TAU))
    ratio_after = np.exp(-PERIOD / (tau_after * NOMINAL_TAU))
    held = np.zeros_like(time)
    ideal = np.zeros_like(time)
    rise = np.arange(len(time)) % round(PERIOD / STEP) == 1  # phi1 crosses half its swing 0.1 ns into a period
    switch = train_end + 40e-9
    for k in range(1, len(time)):
        charge = (sink[k - 1] + sink[k]) / 2 * STEP
        held[k] = held[k - 1] + charge * (gain[k - 1] + gain[k]) / 2 / c_int
        ideal[k] = ideal[k - 1] + charge / c_int
        if rise[k]:
            ratio = ratio_after if time[k] > switch else ratio_reference
            held[k] *= ratio
            ideal[k] *= ratio
    shift = np.where(time > switch, rest_shift, 0.0)

    # SUMMING NODE
    phase = np.mod(time, PERIOD)
    kicks = KICK * ((phase >= 0.1e-9) & (phase < 0.6e-9)) - KICK * ((phase >= 4.9e-9) & (phase < 5.4e-9))
    vref = np.full_like(time, 0.4)
    syn = vref + dip + kicks
    vint = REST + shift + held + dip

    columns = {
        "v(xh.vint)": vint, "v(xh.syn)": syn, "v(xh.vref)": vref,
        "v(xh.xdut.phi1)": phase_wave(time), "v(en)": enable, "@v.xh.xsynapse.vsink[i]": sink,
    }
    for bit in range(4):
        columns[f"v(xh.code_{bit})"] = np.full_like(time, VDD * ((CODE >> bit) & 1))
    strobes = np.arange(3.9e-9, stop, PERIOD)
    train = time > TRAIN_START - 1e-9
    train_charge = np.sum(np.diff(time[train]) * (sink[train][1:] + sink[train][:-1]) / 2)
    truth = {"time": time, "vint": vint, "ideal": ideal, "strobes": strobes, "train_end": train_end,
             "train_charge": train_charge}
    return columns, truth


def run(tmp_path, **options):
    columns, truth = overload_record(**options)
    write(tmp_path / "overload.txt", truth["time"], columns)
    return overload.figures(tmp_path), truth


@pytest.fixture(scope="module")
def lossy(tmp_path_factory):
    return run(tmp_path_factory.mktemp("lossy"), loss=0.1)


def test_charge_kept_and_c_int(lossy):
    figures, truth = lossy
    assert figures["c_int_pf"] == pytest.approx(3.5, rel=3e-3)
    assert figures["kept_pct"] == pytest.approx(90, abs=0.3)
    assert figures["train_charge_pc"] == pytest.approx(truth["train_charge"] * 1e12, rel=1e-4)
    assert figures["train_charge_pc"] == pytest.approx(8 * CURRENT * 10e-9 * 1e12, rel=0.02)


def test_peaks_follow_the_strobes(lossy):
    figures, truth = lossy
    after = truth["strobes"] > TRAIN_START
    strobed = np.interp(truth["strobes"][after], truth["time"], truth["vint"])
    linear = np.interp(truth["strobes"][after], truth["time"], truth["ideal"])
    assert figures["peak_mv"] == pytest.approx((np.max(strobed) - REST) * 1e3, abs=0.5)
    assert figures["linear_peak_mv"] == pytest.approx(np.max(linear) * 1e3, abs=0.5)
    assert figures["linear_peak_mv"] > figures["peak_mv"] + 50


def test_tau_before_and_after(lossy):
    figures, _ = lossy
    assert figures["tau_reference_pct"] == pytest.approx(3, abs=0.2)
    assert figures["tau_after_pct"] == pytest.approx(-4, abs=0.2)
    assert figures["tau_shift_pct"] == pytest.approx((0.96 / 1.03 - 1) * 100, abs=0.3)
    assert figures["rest_shift_mv"] == pytest.approx(2, abs=0.1)


def test_recovery_times(lossy):
    figures, truth = lossy
    end = truth["train_end"]
    # a 20 mV hold of 100 ns leaves the one-period mean within 5 mV 7.5 ns after it ends
    assert figures["syn_settle_ns"] == pytest.approx(107.5, abs=0.2)
    # a 60 mV dip for the 10 ns of the pulse: 5/60 of a period may still overlap it
    assert figures["syn_settle_single_ns"] == pytest.approx(10 - 10 / 12, abs=0.2)
    late = truth["strobes"][truth["strobes"] > end]
    outside = np.abs(np.interp(late, truth["time"], truth["vint"]) - REST) > 15e-3
    expected = late[np.flatnonzero(outside)[-1] + 1] - end
    assert figures["vint_settle_us"] == pytest.approx(expected * 1e6, abs=2e-3)
    assert 1.0 < figures["vint_settle_us"] < 1.6


@pytest.mark.parametrize("order", [1, -1])
def test_syn_dip_is_the_deepest_in_either_order(tmp_path, order):
    depths = [90e-3] + [40e-3] * 6 + [65e-3]
    figures, _ = run(tmp_path, depths=depths[::order])
    assert figures["syn_dip_mv"] == pytest.approx(90 + 15, abs=0.1)
    assert figures["syn_dip_single_mv"] == pytest.approx(60 + 15, abs=0.1)


def test_no_train_raises(tmp_path):
    columns, truth = overload_record(events=0)
    write(tmp_path / "overload.txt", truth["time"], columns)
    with pytest.raises(fit.FitError, match="reference event and a train"):
        overload.figures(tmp_path)


def test_record_ending_before_vint_returns_raises(tmp_path):
    columns, truth = overload_record(stop=2.6e-6)
    write(tmp_path / "overload.txt", truth["time"], columns)
    with pytest.raises(fit.FitError):
        overload.figures(tmp_path)


def test_missing_and_garbled_records_raise(tmp_path):
    with pytest.raises(waveform.WaveformError, match="no such waveform file"):
        overload.figures(tmp_path)
    columns, truth = overload_record(stop=2.6e-6)
    write(tmp_path / "overload.txt", truth["time"], columns)
    lines = (tmp_path / "overload.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    (tmp_path / "overload.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(waveform.WaveformError):
        overload.figures(tmp_path)


def test_main_prints_no_figure_for_a_missing_record(tmp_path, capsys):
    assert overload.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "error" in captured.err
