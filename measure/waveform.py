"""Reading ngspice wrdata tables (wr_singlescale and wr_vecnames set)."""

from pathlib import Path

import numpy as np


class WaveformError(Exception):
    """A waveform file that cannot be measured."""


def read_table(path, required=()):
    """Return {column name: array} from a wrdata file with one time column."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two samples")

    names = [name.lower() for name in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line.strip()!r}") from None

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: NaN or infinite sample")
    table = {name: data[:, index] for index, name in enumerate(names)}

    for name in required:
        if name.lower() not in table:
            raise WaveformError(f"{path}: column {name} missing (has {', '.join(names)})")
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise WaveformError(f"{path}: time is not strictly increasing")
    return table


def crossings(time, signal, level, rising=True):
    """Times at which signal passes level, linearly interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, signal, when):
    return float(np.interp(when, time, signal))


def emit(name, value):
    """Print a figure the way the sign-off reads it."""
    print(f"{name} = {value:.6g}")
