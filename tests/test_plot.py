import shutil
from pathlib import Path

import numpy as np
import pytest

from maltau import fit, plot, post, waveform
from records import PERIOD, VDD, phase_wave, write

CASES = Path(__file__).parent / "cases"
STEP = 0.5e-9


# RECORDS

def held(levels):
    """Time axis and a waveform that takes levels[n] at the start of phi2 of period n."""
    time = np.arange(0, len(levels) * PERIOD, STEP)
    index = np.clip(((time - PERIOD / 2) // PERIOD).astype(int), 0, len(levels) - 1)
    return time, np.where(time < PERIOD / 2, levels[0], np.asarray(levels)[index])


def pulses(time, starts):
    enable = np.zeros_like(time)
    for moment in starts:
        enable[(time >= moment) & (time < moment + 10e-9)] = 1
    return enable


def code_bits(time, codes):
    index = np.clip((time // PERIOD).astype(int), 0, len(codes) - 1)
    code = np.asarray(codes)[index]
    return {f"v(xh.code_{bit})": VDD * ((code >> bit) & 1) for bit in range(4)}


def tau_record(folder, scale, rest=0.403, schedule=None):
    """Decays at codes 15, 4 and 1, each with tau = scale[code] x C_int/(f C_s)."""
    schedule = schedule or [(15, 60, [5, 7], 0.225), (4, 140, [5], 0.22), (1, 220, [5, 7, 9], 0.15)]
    levels, codes, events = [], [], []
    level = rest
    for value, length, cycles, step in schedule:
        ratio = np.exp(-value / (160 * scale[value]))
        events += [(len(levels) + cycle) * PERIOD + 1e-9 for cycle in cycles]
        for cycle in range(length):
            level = rest + (level - rest) * ratio + (step if cycle in cycles else 0)
            levels.append(level)
            codes.append(value)
    time, vint = held(levels)
    columns = {"v(xh.vint)": vint, "v(xh.xref.vref_ideal)": np.full_like(time, 0.4),
               "v(xh.xdut.phi1)": phase_wave(time), "v(en)": pulses(time, events)}
    columns.update(code_bits(time, codes))
    folder.mkdir(parents=True, exist_ok=True)
    write(folder / "tau.txt", time, columns)


def sum_records(folder, compression=0.02):
    """Base, one event and five events five periods apart, the train losing compression x excursion**2 / 0.5."""
    cycles, first = 120, 40
    ratio = 160 / 161
    one = np.array([0.0] * first + [0.1 * ratio ** n for n in range(cycles - first)])
    starts = [first * PERIOD + 1e-9 + 5 * PERIOD * k for k in range(5)]
    linear = np.zeros(cycles)
    for k in range(5):
        linear[first + 5 * k:] += one[first:cycles - 5 * k]
    train = linear - compression * linear ** 2 / 0.5
    folder.mkdir(parents=True, exist_ok=True)
    for name, levels, events in (("base", np.zeros(cycles), []), ("single", one, starts[:1]),
                                 ("train", train, starts)):
        time, vint = held(0.4 + levels)
        columns = {"v(xh.vint)": vint, "v(xh.xdut.phi1)": phase_wave(time), "v(en)": pulses(time, events)}
        write(folder / f"sum_{name}.txt", time, columns)
    return linear


def offset_record(folder, rest_mv):
    """Codes 15 down to 1, each settling on 0.4 V + rest_mv(code) by the per-cycle law."""
    levels, codes = [], []
    level = 0.45
    for value in range(15, 0, -1):
        length = max(int(np.ceil(80 / value)), 8) + (60 if value == 15 else 0)
        rest = 0.4 + rest_mv(value) * 1e-3
        ratio = 160 / (160 + value)
        for _ in range(length):
            level = rest + (level - rest) * ratio
            levels.append(level)
            codes.append(value)
    time, vint = held(levels)
    columns = {"v(xh.vint)": vint, "v(xh.xref.vref_ideal)": np.full_like(time, 0.4),
               "v(xh.xdut.phi1)": phase_wave(time)}
    columns.update(code_bits(time, codes))
    folder.mkdir(parents=True, exist_ok=True)
    write(folder / "offset.txt", time, columns)


def is_png(path):
    return path.is_file() and path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# DECAYS

def test_decays_fit_each_code_against_both_laws(tmp_path, capsys):
    tau_record(tmp_path / "tt", {15: 1.10, 4: 0.95, 1: 1.02})
    records = plot.decay_records(tmp_path / "tt")
    for value, scale in ((15, 1.10), (4, 0.95), (1, 1.02)):
        record = records[value]
        assert record["tau"] / record["nominal_tau"] == pytest.approx(scale, rel=3e-3)
        assert record["rest_mv"] == pytest.approx(3, abs=0.1)
        # the first strobe that is 5 ns clear of the end of the last event
        assert record["time"][0] == pytest.approx(13e-9, abs=0.5e-9)
    assert records[15]["per_cycle_tau"] / records[15]["nominal_tau"] == pytest.approx(1.04617, rel=1e-4)
    assert records[1]["excursion"][0] > records[1]["excursion"][-1] > 0

    plot.decays([tmp_path / "tt"], tmp_path / "decays.png")
    assert is_png(tmp_path / "decays.png")
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3
    assert "code 15" in lines[0] and "+10.0" in lines[0]
    assert "code 4" in lines[1] and "-5.0" in lines[1]


def test_decays_overlay_several_corners(tmp_path, capsys):
    tau_record(tmp_path / "tt", {15: 1.0, 4: 1.0, 1: 1.0})
    tau_record(tmp_path / "fast_hot", {15: 1.0, 4: 1.0, 1: 1.0}, rest=0.41)
    assert plot.main(["decays", str(tmp_path / "tt"), str(tmp_path / "fast_hot"), str(tmp_path / "both.png")]) == 0
    assert is_png(tmp_path / "both.png")
    output = capsys.readouterr().out
    assert output.count("fast_hot code") == 3
    assert "+10.00 mV from vref" in output


def test_decays_refuse_a_run_without_code_4(tmp_path):
    tau_record(tmp_path, {15: 1.0, 1: 1.0}, schedule=[(15, 60, [5], 0.45), (1, 220, [5], 0.45)])
    with pytest.raises(fit.FitError, match="code 4"):
        plot.decay_records(tmp_path)


def test_decays_refuse_a_missing_or_garbled_record(tmp_path, capsys):
    with pytest.raises(waveform.WaveformError):
        plot.decay_records(tmp_path)
    assert plot.main(["decays", str(tmp_path), str(tmp_path / "out.png")]) == 1
    assert "error" in capsys.readouterr().err
    assert not (tmp_path / "out.png").exists()

    tau_record(tmp_path, {15: 1.0, 4: 1.0, 1: 1.0})
    lines = (tmp_path / "tau.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    (tmp_path / "tau.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(waveform.WaveformError):
        plot.decay_records(tmp_path)


# SUM

def test_sum_reads_a_known_compression(tmp_path, capsys):
    linear = sum_records(tmp_path)
    record = post.sum_record(tmp_path)
    assert len(record["starts"]) == 5
    assert record["peak"] == pytest.approx(np.max(linear), rel=1e-3)
    assert record["error_pct"] == pytest.approx(2 * np.max(linear) / 0.5, rel=0.02)
    # compression reads as the train falling short of the sum
    assert record["worst_error"] < 0
    assert record["error_pct"] == pytest.approx(plot.post.sum_figures(tmp_path)["sum_error_pct"], rel=1e-9)

    plot.sum_plot(tmp_path, tmp_path / "sum.png")
    assert is_png(tmp_path / "sum.png")
    output = capsys.readouterr().out
    assert output.count("\n") == 1 and "5 events" in output


def test_sum_refuses_a_missing_or_garbled_record(tmp_path):
    sum_records(tmp_path)
    (tmp_path / "sum_single.txt").unlink()
    with pytest.raises(waveform.WaveformError):
        post.sum_record(tmp_path)
    shutil.copy(CASES / "garbled.txt", tmp_path / "sum_single.txt")
    with pytest.raises(waveform.WaveformError):
        post.sum_record(tmp_path)


# OFFSETS

@pytest.mark.parametrize("bases, slope, worst_code", [
    ([1.0, 2.0, 6.0], 0.1, 15),
    ([1.0, 2.0, 6.0], -0.1, 1),
    ([-1.0, -2.0, -6.0], -0.1, 15),
])
def test_offsets_mean_sigma_and_bound(tmp_path, capsys, bases, slope, worst_code):
    for number, base in enumerate(bases, start=1):
        offset_record(tmp_path / f"tt_sample_{number}", lambda value, base=base: base + slope * value)
    statistics = plot.offset_statistics(tmp_path)
    codes = np.arange(1, 16)
    mean = np.mean(bases) + slope * codes
    sigma = np.std(bases, ddof=1)
    assert statistics["corner"] == "tt"
    assert statistics["rests"].shape == (3, 15)
    assert statistics["mean"] == pytest.approx(mean, abs=0.02)
    assert statistics["sigma"] == pytest.approx(np.full(15, sigma), abs=0.02)
    assert statistics["bound"] == pytest.approx(np.abs(mean) + 3 * sigma, abs=0.05)

    plot.offsets(tmp_path, tmp_path / "offsets.png")
    assert is_png(tmp_path / "offsets.png")
    output = capsys.readouterr().out
    assert output.count("\n") == 1
    assert f"(code {worst_code}), limit 15 mV" in output


def test_offsets_need_two_samples(tmp_path):
    offset_record(tmp_path / "tt_sample_1", lambda value: 1.0)
    with pytest.raises(fit.FitError, match="two"):
        plot.offset_statistics(tmp_path)


def test_offsets_refuse_a_missing_or_garbled_sample(tmp_path):
    for number in (1, 2):
        offset_record(tmp_path / f"tt_sample_{number}", lambda value: 1.0)
    (tmp_path / "tt_sample_3").mkdir()
    with pytest.raises(waveform.WaveformError):
        plot.offset_statistics(tmp_path)
    shutil.copy(CASES / "truncated.txt", tmp_path / "tt_sample_3" / "offset.txt")
    with pytest.raises(waveform.WaveformError):
        plot.offset_statistics(tmp_path)


# TAU AGAINST CLOCK

def test_tau_clock_plots_the_case(tmp_path, capsys):
    corners, model, transistor = plot.read_tau_clock(CASES / "tau_clock.csv")
    assert corners[0] == "tt" and sorted(corners) == ["fast_hot", "slow_cold", "tt"]
    assert len(model) == 3 * 4 * 15 and len(transistor) == 9
    difference, where = plot.model_difference(model, transistor)
    assert difference == pytest.approx(-2.0, abs=1e-3)
    assert where == ("fast_hot", 100.0, 15)

    plot.tau_clock(CASES / "tau_clock.csv", tmp_path / "tau_clock.png")
    assert is_png(tmp_path / "tau_clock.png")
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 5
    assert "-2.00 % at fast_hot 100 MHz code 15" in lines[-1]


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("sign", [1, -1])
def test_model_difference_keeps_the_largest_of_either_sign(order, sign):
    model = {("tt", 100.0, 1): 1.0, ("tt", 100.0, 15): 1.0}
    transistor = dict(list({("tt", 100.0, 1): 1 / (1 + sign * 0.01),
                            ("tt", 100.0, 15): 1 / (1 - sign * 0.03)}.items())[::order])
    difference, where = plot.model_difference(model, transistor)
    assert difference == pytest.approx(-sign * 3.0)
    assert where == ("tt", 100.0, 15)


def garble(tmp_path, edit):
    lines = (CASES / "tau_clock.csv").read_text().splitlines()
    path = tmp_path / "tau_clock.csv"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


@pytest.mark.parametrize("edit, message", [
    (lambda lines: ["source,corner,clock,code,tau_us,nominal_us"] + lines[1:], "header"),
    (lambda lines: lines[:5] + [lines[5].replace(",", ";")] + lines[6:], "fields"),
    (lambda lines: lines[:5] + [lines[5].rsplit(",", 2)[0] + ",fast,6.4"] + lines[6:], "could not convert"),
    # tau and nominal swapped on one row
    (lambda lines: lines[:5] + [",".join(lines[5].split(",")[:4] + lines[5].split(",")[:3:-1])] + lines[6:],
     "nominal"),
    (lambda lines: lines[:5] + [lines[5].rsplit(",", 1)[0] + ",nan"] + lines[6:], "nominal"),
    (lambda lines: lines[:5] + lines[6:], "no code"),
    (lambda lines: [line for line in lines if not line.startswith("transistor")], "no transistor"),
    (lambda lines: lines + [lines[-1]], "second row"),
    (lambda lines: lines + ["model,tt,200,1,0.8,0.8"], "specification"),
])
def test_tau_clock_refuses_a_garbled_table(tmp_path, edit, message):
    with pytest.raises(ValueError, match=message):
        plot.read_tau_clock(garble(tmp_path, edit))


def test_tau_clock_refuses_a_missing_table(tmp_path, capsys):
    with pytest.raises(FileNotFoundError):
        plot.read_tau_clock(tmp_path / "tau_clock.csv")
    assert plot.main(["tau_clock", str(tmp_path / "tau_clock.csv"), str(tmp_path / "out.png")]) == 1
    assert not (tmp_path / "out.png").exists()
