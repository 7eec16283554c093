"""Waveform measurements"""

import numpy as np


def crossings(time, value, level, direction=1):
    """Times at which value crosses level, rising for direction 1 and falling for -1, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("crossings needs two equal one-dimensional arrays of at least two points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise strictly")
    if direction not in (1, -1):
        raise ValueError("direction is 1 (rising) or -1 (falling)")

    # find sign changes about the level
    above = (value - level) * direction > 0
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
