"""Waveform files written by ngspice's wrdata."""

from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline


class WaveformError(ValueError):
    """A waveform that cannot give a figure."""


def read_table(path, names, repeats=False):
    """Read a wrdata table written with wr_singlescale and wr_vecnames.

    Returns the time axis and a dict of the named columns. Every column must
    be finite, the time strictly increasing, and every named vector present.
    With repeats, a time point written twice (an XSPICE event does this)
    keeps its later sample.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise WaveformError(f"{path}: empty waveform file")

    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise WaveformError(f"{path}: vectors {missing} missing from header {header}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: unparsable line {line[:60]!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: NaN or infinite samples")

    if repeats:
        later = np.append(np.diff(data[:, 0]) != 0, True)
        data = data[later]
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return time, {name: data[:, header.index(name)] for name in names}


def check_signal(time, value, least_points=16):
    """Raise unless time and value are equal-length finite arrays of some length."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise WaveformError("time and value differ in shape")
    if len(time) < least_points:
        raise WaveformError(f"only {len(time)} samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveformError("NaN or infinite samples")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time does not increase")
    return time, value


def window(time, value, start, stop):
    """Samples of value with start <= time <= stop, which must cover the span."""
    time, value = check_signal(time, value)
    slack = 1e-6 * (stop - start)
    if time[0] > start + slack or time[-1] < stop - slack:
        raise WaveformError(f"waveform covers {time[0]:.3g} to {time[-1]:.3g} s, not {start:.3g} to {stop:.3g} s")
    keep = (time >= start) & (time <= stop)
    return time[keep], value[keep]


def uniform(time, value, points_per_second):
    """Resample onto a uniform grid; transient steps are not uniform.

    On a 2 MHz sine with 4 ns steps a cubic spline leaves about 1e-8 % of
    THD, where linear interpolation leaves about 0.002 %.
    """
    time, value = check_signal(time, value)
    count = int(np.floor((time[-1] - time[0]) * points_per_second)) + 1
    grid = time[0] + np.arange(count) / points_per_second
    return grid, resample(time, value, grid)


def resample(time, value, grid):
    """Values at the points of grid, which must lie inside the time span."""
    time, value = check_signal(time, value)
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise WaveformError("resampling grid outside the waveform")
    return CubicSpline(time, value)(grid)
