from pathlib import Path

import numpy as np
import pytest

from maltau import waveform

CASES = Path(__file__).parent / "cases"


def test_reads_named_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a) v(b)\n0 1 2\n1e-9 3 4\n2e-9 5 6\n")
    time, columns = waveform.read(path, ["v(b)"])
    assert np.allclose(time, [0, 1e-9, 2e-9])
    assert np.allclose(columns["v(b)"], [2, 4, 6])


@pytest.mark.parametrize("name", ["empty.txt", "header_only.txt", "truncated.txt",
                                  "garbled.txt", "backwards.txt", "absent.txt"])
def test_bad_files_raise(name):
    with pytest.raises(waveform.WaveformError):
        waveform.read(CASES / name, ["v(xh.vint)", "v(xh.vref)"])


def test_missing_column_raises(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a)\n0 1\n1e-9 3\n2e-9 5\n")
    with pytest.raises(waveform.WaveformError, match="no column"):
        waveform.read(path, ["v(b)"])
