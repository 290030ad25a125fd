"""Reading ngspice wrdata files (wr_singlescale and wr_vecnames set)."""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read(path, names):
    """Return the scale and the named columns of a wrdata file as float arrays.

    Raises WaveformError on a missing, empty, truncated or garbled file.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise WaveformError(f"{path}: empty or truncated waveform file")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)} in header {header}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite values")
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise WaveformError(f"{path}: scale is not increasing")
    return scale, {name: data[:, header.index(name)] for name in names}
