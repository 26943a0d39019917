"""Edge and trace measurements shared by the oscillator, buffer and divider benches."""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def sigma_pct(values):
    """Sample standard deviation over the mean, in %, of two or more positive values."""
    values = [float(value) for value in values]
    if len(values) < 2 or not all(math.isfinite(value) and value > 0 for value in values):
        raise MeasureError("a spread needs two or more finite positive values")
    mean = sum(values) / len(values)
    variance = sum((value - mean) ** 2 for value in values) / (len(values) - 1)
    return 100 * math.sqrt(variance) / mean


def check_trace(t, v):
    """Time and signal as float arrays, or MeasureError if they cannot be a trace."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and signal must be 1-D arrays of equal length")
    if len(t) < 3:
        raise MeasureError("trace has fewer than three points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("trace holds NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    return t, v


def crossings(t, v, level, rising=True):
    """Times where v crosses level, rising or falling, by linear interpolation."""
    t, v = check_trace(t, v)
    if rising:
        index = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        index = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])
