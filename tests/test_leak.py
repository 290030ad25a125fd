import numpy as np
import pytest

from maltau import fit, leak, waveform
from records import PERIOD, phase_wave, write

CHANGE = 2.5e-6


def leak_record(path, code, rest_before, rest_after, step, column):
    """vint settling geometrically towards one rest before the step and another after it."""
    time = np.arange(0, 3.5e-6, 0.1e-9)
    ratio = 160 / (160 + code)
    period_index = np.floor(time / PERIOD)
    change_index = np.floor(CHANGE / PERIOD)
    before = rest_before + 0.01 * ratio ** period_index
    after = rest_after + (rest_before - rest_after) * ratio ** (period_index - change_index)
    vint = 0.4 + np.where(time < CHANGE, before, after)
    columns = {
        "v(vint)": vint,
        "v(xref.vref_ideal)": np.full_like(time, 0.4),
        "v(xdut.phi1)": phase_wave(time),
        "i(vcolumn)": np.full_like(time, column),
        "i(vstep)": np.where(time > CHANGE, step, 0.0),
    }
    write(path, time, columns)


def test_shift_per_current_and_column_share(tmp_path):
    leak_record(tmp_path / "leak_code1_100mhz.txt", 1, 2e-3, 22e-3, 40e-9, 3e-9)
    figures = leak.figures(tmp_path)
    assert figures["code1_100mhz_shift_mv_per_na"] == pytest.approx(0.5, rel=0.02)
    assert figures["code1_100mhz_rule_mv_per_na"] == pytest.approx(0.5, rel=1e-6)
    assert figures["code1_100mhz_column_na"] == pytest.approx(3, rel=1e-3)
    assert figures["code1_100mhz_column_shift_mv"] == pytest.approx(1.5, rel=0.02)
    assert figures["code1_100mhz_rest_mv"] == pytest.approx(2, abs=0.05)


def test_a_falling_rest_gives_a_negative_shift(tmp_path):
    leak_record(tmp_path / "leak_code15_100mhz.txt", 15, 5e-3, -3e-3, 400e-9, 1e-9)
    figures = leak.figures(tmp_path)
    assert figures["code15_100mhz_shift_mv_per_na"] == pytest.approx(-0.02, rel=0.02)
    assert figures["code15_100mhz_rule_mv_per_na"] == pytest.approx(1 / 30, rel=1e-6)


def test_no_record_fails(tmp_path):
    with pytest.raises(fit.FitError):
        leak.figures(tmp_path)


def test_garbled_record_fails(tmp_path):
    (tmp_path / "leak_code1_100mhz.txt").write_text("time v(vint)\n0 0.4\n1e-9 x\n2e-9 0.4\n")
    with pytest.raises(waveform.WaveformError):
        leak.figures(tmp_path)
    assert leak.main([str(tmp_path)]) == 1
