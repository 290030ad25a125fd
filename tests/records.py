import numpy as np

PERIOD = 10e-9
VDD = 1.8


def phase_wave(time):
    """phi1 high in the first half of each period, with 0.2 ns edges."""
    phase = np.mod(time, PERIOD)
    return VDD * np.clip(np.minimum(phase / 0.2e-9, (PERIOD / 2 - phase) / 0.2e-9), 0, 1)


def write(path, time, columns):
    names = ["time"] + list(columns)
    data = np.column_stack([time] + [columns[name] for name in columns])
    np.savetxt(path, data, header=" ".join(names), comments="", fmt="%.9e")
