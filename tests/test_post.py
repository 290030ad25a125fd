import numpy as np
import pytest

from maltau import post
from records import PERIOD, VDD, phase_wave, write

REST = 0.403


def decay_record(schedule, tau_scale, slow_above=None):
    """vint with a leak step at every phi2 start and events as instant steps.

    schedule: (code, start, stop, event times, event step in V)
    tau_scale: code -> tau over C_int/(f C_s)
    slow_above: (excursion, tau scale) for a tau that differs above an excursion
    """
    stop = schedule[-1][2]
    time = np.arange(0, stop, 0.1e-9)
    vint = np.full_like(time, REST)
    bits = np.zeros((4, len(time)))
    enable = np.zeros_like(time)
    excursion = 0.0
    index = 0
    for cycle in range(int(stop / PERIOD)):
        start = cycle * PERIOD
        code = next(item for item in schedule if item[1] <= start < item[2])
        value, _, _, events, step = code
        scale = tau_scale[value]
        if slow_above and excursion > slow_above[0]:
            scale = slow_above[1]
        ratio = np.exp(-PERIOD / (160 * PERIOD / value * scale))
        end = np.searchsorted(time, start + PERIOD)
        for moment in events:
            if start <= moment < start + PERIOD:
                on = (time >= moment) & (time < moment + 10e-9)
                enable[on] = 1
        middle = np.searchsorted(time, start + PERIOD / 2)
        vint[index:middle] = REST + excursion
        excursion *= ratio
        for moment in events:
            if start <= moment < start + PERIOD:
                excursion += step
        vint[middle:end] = REST + excursion
        for bit in range(4):
            bits[bit, index:end] = VDD * ((value >> bit) & 1)
        index = end
    columns = {"v(xh.vint)": vint, "v(xh.xref.vref_ideal)": np.full_like(time, 0.4),
               "v(xh.xdut.phi1)": phase_wave(time), "v(en)": enable}
    for bit in range(4):
        columns[f"v(xh.code_{bit})"] = bits[bit]
    return time, columns


def test_tau_figures_from_a_known_record(tmp_path):
    schedule = [
        (15, 0, 0.8e-6, [0.2e-6], 0.45),
        (4, 0.8e-6, 2.6e-6, [1.0e-6], 0.22),
        (1, 2.6e-6, 7.0e-6, [2.7e-6], 0.45),
    ]
    time, columns = decay_record(schedule, {15: 1.10, 4: 0.95, 1: 1.02}, slow_above=None)
    write(tmp_path / "tau.txt", time, columns)
    figures = post.tau_figures(tmp_path)
    assert figures["tau_error_code15_pct"] == pytest.approx(10, abs=0.3)
    assert figures["tau_error_code4_pct"] == pytest.approx(-5, abs=0.3)
    assert figures["tau_error_code1_pct"] == pytest.approx(2, abs=0.3)
    assert abs(figures["swing_code1_pct"]) < 0.3
    assert figures["rest_code1_mv"] == pytest.approx(3, abs=0.2)


def test_swing_sign_follows_a_slow_top(tmp_path):
    schedule = [
        (15, 0, 0.8e-6, [0.2e-6], 0.45),
        (4, 0.8e-6, 2.6e-6, [1.0e-6], 0.22),
        (1, 2.6e-6, 7.0e-6, [2.7e-6], 0.45),
    ]
    # tau 6 % longer above 250 mV than below
    time, columns = decay_record(schedule, {15: 1.0, 4: 1.0, 1: 1.0}, slow_above=(0.25, 1.06))
    write(tmp_path / "tau.txt", time, columns)
    figures = post.tau_figures(tmp_path)
    assert figures["swing_code1_pct"] == pytest.approx(6, abs=0.5)
    assert figures["swing_code15_pct"] == pytest.approx(6, abs=0.5)


def test_tau_figures_refuse_a_record_without_code_4(tmp_path):
    schedule = [
        (15, 0, 0.8e-6, [0.2e-6], 0.45),
        (1, 0.8e-6, 5.0e-6, [0.9e-6], 0.45),
    ]
    time, columns = decay_record(schedule, {15: 1.0, 1: 1.0})
    write(tmp_path / "tau.txt", time, columns)
    with pytest.raises(post.fit.FitError, match="code4"):
        post.tau_figures(tmp_path)


def test_swing_figures_take_codes_1_and_15_alone(tmp_path):
    schedule = [
        (15, 0, 0.8e-6, [0.2e-6], 0.45),
        (1, 0.8e-6, 5.0e-6, [0.9e-6], 0.45),
    ]
    time, columns = decay_record(schedule, {15: 1.0, 1: 1.0}, slow_above=(0.25, 0.95))
    write(tmp_path / "tau.txt", time, columns)
    figures = post.swing_figures(tmp_path)
    assert figures["swing_code1_pct"] == pytest.approx(-5, abs=0.5)
    assert figures["swing_code15_pct"] == pytest.approx(-5, abs=0.5)
    assert "tau_error_code4_pct" not in figures


def test_swing_figures_refuse_a_record_without_code_15(tmp_path):
    schedule = [
        (4, 0, 0.8e-6, [0.2e-6], 0.22),
        (1, 0.8e-6, 5.0e-6, [0.9e-6], 0.45),
    ]
    time, columns = decay_record(schedule, {4: 1.0, 1: 1.0})
    write(tmp_path / "tau.txt", time, columns)
    with pytest.raises(post.fit.FitError, match="code15"):
        post.swing_figures(tmp_path)


def test_main_prints_no_figure_for_a_missing_record(tmp_path, capsys):
    assert post.main(["tau", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "error" in captured.err


def stepped(time, levels, start_cycle=0):
    """A waveform that holds levels[n] over clock period n from start_cycle on."""
    index = np.clip((time // PERIOD).astype(int) - start_cycle, 0, len(levels) - 1)
    return np.asarray(levels)[index]


def pulses(time, starts):
    enable = np.zeros_like(time)
    for moment in starts:
        enable[(time >= moment) & (time < moment + 10e-9)] = 1
    return enable


def test_sum_error_reads_a_known_compression(tmp_path):
    time = np.arange(0, 1.2e-6, 0.1e-9)
    cycles = int(1.2e-6 / PERIOD)
    first = 40
    ratio = 160 / 161
    one = np.array([0.0] * first + [0.1 * ratio ** n for n in range(cycles - first)])
    starts = [first * PERIOD + 1e-9 + 5 * PERIOD * k for k in range(5)]
    linear = np.zeros(cycles)
    for k in range(5):
        linear[first + 5 * k:] += one[first:cycles - 5 * k]
    # 2 % of the 0.5 V peak lost at the peak, growing with the square of the excursion
    train = linear - 0.02 * linear ** 2 / 0.5
    phase = phase_wave(time)
    for name, levels, events in (("base", np.zeros(cycles), []), ("single", one, starts[:1]),
                                 ("train", train, starts)):
        # the strobe at the end of phi1 of period n sees the level of period n
        vint = 0.4 + stepped(time, levels)
        columns = {"v(xh.vint)": vint, "v(xh.xdut.phi1)": phase, "v(en)": pulses(time, events)}
        write(tmp_path / f"sum_{name}.txt", time, columns)
    figures = post.sum_figures(tmp_path)
    assert figures["sum_events"] == 5
    assert figures["sum_error_pct"] == pytest.approx(2 * np.max(linear) / 0.5, rel=0.02)
    assert figures["sum_peak_mv"] == pytest.approx(np.max(linear) * 1e3, rel=1e-3)


def test_sum_refuses_events_off_the_clock(tmp_path):
    time = np.arange(0, 1.0e-6, 0.1e-9)
    phase = phase_wave(time)
    for name, events in (("base", []), ("single", [401e-9]), ("train", [401e-9, 453.5e-9])):
        columns = {"v(xh.vint)": np.full_like(time, 0.4), "v(xh.xdut.phi1)": phase,
                   "v(en)": pulses(time, events)}
        write(tmp_path / f"sum_{name}.txt", time, columns)
    with pytest.raises(post.fit.FitError, match="whole clock periods"):
        post.sum_figures(tmp_path)


def test_startup_settle_time(tmp_path):
    time = np.arange(0, 3e-6, 0.1e-9)
    tau = 0.2e-6
    vint = 0.4 + 0.3 * np.exp(-time / tau)
    columns = {"v(xh.vint)": vint, "v(xh.xref.vref_ideal)": np.full_like(time, 0.4),
               "v(xh.xdut.phi1)": phase_wave(time)}
    write(tmp_path / "startup.txt", time, columns)
    figures = post.startup_figures(tmp_path)
    assert figures["settle_us"] == pytest.approx(tau * np.log(20) * 1e6, abs=0.011)


def test_startup_refuses_a_drifting_end(tmp_path):
    time = np.arange(0, 3e-6, 0.1e-9)
    columns = {"v(xh.vint)": 0.4 + 0.02 * time / 1e-6,
               "v(xh.xref.vref_ideal)": np.full_like(time, 0.4),
               "v(xh.xdut.phi1)": phase_wave(time)}
    write(tmp_path / "startup.txt", time, columns)
    with pytest.raises(post.fit.FitError, match="not settled"):
        post.startup_figures(tmp_path)


def offset_record(path, ripple=0.0):
    """Codes 15 down to 1, each decaying to 0.4 V +- code x 0.1 mV in steps at the start of phi2.

    ripple is added to vint from 3 ns to 5 ns of every period, which covers the
    strobe at 3.9 ns and a fifth of the period.
    """
    schedule = []
    cycle = 60
    for value in range(15, 0, -1):
        length = max(int(np.ceil(80 / value)), 8) + (60 if value == 15 else 0)
        schedule.append((value, cycle - (60 if value == 15 else 0), cycle + length - (60 if value == 15 else 0)))
        cycle += length - (60 if value == 15 else 0)
    levels, bits = [], []
    level = 0.45
    for value, first, last in schedule:
        rest = 0.4 + value * 1e-4 * (1 if value % 2 else -1)
        ratio = 160 / (160 + value)
        for _ in range(first, last):
            level = rest + (level - rest) * ratio
            levels.append(level)
            bits.append(value)
    time = np.arange(0, len(levels) * PERIOD, 0.1e-9)
    step = np.arange(len(time)) % 100
    columns = {"v(xh.vint)": stepped(time - PERIOD / 2, levels) + ripple * ((step >= 30) & (step < 50)),
               "v(xh.xref.vref_ideal)": np.full_like(time, 0.4),
               "v(xh.xdut.phi1)": phase_wave(time)}
    code = stepped(time, bits).astype(int)
    for bit in range(4):
        columns[f"v(xh.code_{bit})"] = VDD * ((code >> bit) & 1)
    write(path / "offset.txt", time, columns)


def test_offset_finds_each_code_rest(tmp_path):
    offset_record(tmp_path)
    figures = post.offset_figures(tmp_path)
    for value in range(1, 16):
        expected = value * 0.1 * (1 if value % 2 else -1)
        assert figures[f"offset_code{value}_mv"] == pytest.approx(expected, abs=0.02)
        assert figures[f"offset_strobe_code{value}_mv"] == pytest.approx(expected, abs=0.02)


def test_offset_takes_the_period_mean_not_the_strobe(tmp_path):
    # 5 mV of ripple over a fifth of the period: the mean rises 1 mV, the strobe 5 mV
    offset_record(tmp_path, ripple=5e-3)
    figures = post.offset_figures(tmp_path)
    for value in range(1, 16):
        expected = value * 0.1 * (1 if value % 2 else -1)
        assert figures[f"offset_code{value}_mv"] == pytest.approx(expected + 1, abs=0.02)
        assert figures[f"offset_strobe_code{value}_mv"] == pytest.approx(expected + 5, abs=0.02)


SMALL_EVENTS = [(913.7e-9, 3e-6), (1188.2e-9, 0.4e-6), (1456.1e-9, 4e-6), (2034.9e-9, 1.2e-6)]


def small_train_record(path, drift, events=SMALL_EVENTS, tau=400e-9, gain=4e-6 / 3.2e-12, settle=1e-6):
    """A code-4 record of isyn at 100 MHz with small events on a settling rest."""
    time = np.arange(0, 3.2e-6, 0.5e-9)
    enable = np.zeros_like(time)
    sink = np.zeros_like(time)
    isyn = drift * np.exp(-time / settle)
    for moment, weight in events:
        on = (time >= moment) & (time < moment + 10e-9)
        enable[on] = 1
        sink[on] = weight
        later = time >= moment + 5e-9
        isyn[later] += gain * weight * 10e-9 * np.exp(-(time[later] - moment - 5e-9) / tau)
    columns = {"v(xh.vint)": np.full_like(time, 0.4), "v(xh.xdut.phi1)": phase_wave(time),
               "v(en)": enable, "v(xh.code_0)": np.zeros_like(time), "v(xh.code_1)": np.zeros_like(time),
               "v(xh.code_2)": np.full_like(time, VDD), "v(xh.code_3)": np.zeros_like(time),
               "@v.xh.xsynapse.vsink[i]": sink, "@v.xh.xmembrane.vmeter[i]": isyn}
    write(path, time, columns)


def test_small_train_takes_off_the_settling_rest(tmp_path):
    small_train_record(tmp_path / "train_small.txt", drift=8e-9)
    small_train_record(tmp_path / "train_small_rest.txt", drift=8e-9, events=[])
    figures = post.train_small_figures(tmp_path)
    assert figures["error_pct"] < 1
    assert figures["tau_ratio"] == pytest.approx(1, abs=0.01)


def test_small_train_with_a_wrong_rest_reads_the_drift(tmp_path):
    small_train_record(tmp_path / "train_small.txt", drift=8e-9)
    small_train_record(tmp_path / "train_small_rest.txt", drift=-8e-9, events=[])
    assert post.train_small_figures(tmp_path)["error_pct"] > 5


def test_small_train_refuses_events_in_its_rest_record(tmp_path):
    small_train_record(tmp_path / "train_small.txt", drift=8e-9)
    small_train_record(tmp_path / "train_small_rest.txt", drift=8e-9)
    with pytest.raises(post.fit.FitError):
        post.train_small_figures(tmp_path)


def test_small_train_refuses_a_rest_record_without_isyn(tmp_path):
    # a device current that was not saved again after reset reads as one constant
    small_train_record(tmp_path / "train_small.txt", drift=8e-9)
    small_train_record(tmp_path / "train_small_rest.txt", drift=42e-9, events=[], settle=np.inf)
    with pytest.raises(post.fit.FitError):
        post.train_small_figures(tmp_path)


def test_small_train_needs_its_rest_record(tmp_path, capsys):
    small_train_record(tmp_path / "train_small.txt", drift=8e-9)
    assert post.main(["train_small", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out
