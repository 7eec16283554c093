"""Waveform measurements"""

import numpy as np


def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("a waveform needs two equal one-dimensional arrays of at least two points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not fall")

    # drop repeated time points, which ngspice writes at breakpoints, keeping the later value
    keep = np.append(np.diff(time) > 0, True)
    if np.count_nonzero(keep) < 2:
        raise ValueError("a waveform needs at least two distinct time points")
    return time[keep], value[keep]


def _edges(edges, least, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{name} edges must be a one-dimensional array")
    if edges.size < least:
        raise ValueError(f"{name} has {edges.size} edges, fewer than {least}")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} edges hold a value that is not finite")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} edges must rise strictly")
    return edges


def _window(time, value, start, stop):
    """Samples in [start, stop], with both ends interpolated."""
    if not (np.isfinite(start) and np.isfinite(stop)) or stop <= start:
        raise ValueError(f"window [{start}, {stop}] is empty")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window [{start}, {stop}] lies outside the waveform [{time[0]}, {time[-1]}]")
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    return times, np.interp(times, time, value)


def crossings(time, value, level, direction=1):
    """Times at which value crosses level, rising for direction 1 and falling for -1, by linear interpolation."""
    time, value = _waveform(time, value)
    if direction not in (1, -1):
        raise ValueError("direction is 1 (rising) or -1 (falling)")

    # find sign changes about the level
    above = (value - level) * direction > 0
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(edges):
    """Intervals between successive edges."""
    return np.diff(_edges(edges, 2, "waveform"))


def frequency(time, value, level, skip=0.0):
    """Mean frequency of the rising crossings of level that come more than skip seconds after the waveform starts."""
    time, value = _waveform(time, value)
    if not skip >= 0:
        raise ValueError("skip must not be negative")
    edges = crossings(time, value, level, 1)
    edges = edges[edges >= time[0] + skip]
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising edges after {skip} s, fewer than 3 for a frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_errors(ref_edges, fb_edges):
    """FB-to-REF error at every REF edge, as (REF edge times, t_fb - t_ref); positive means FB is late.

    Each REF edge owns the FB edges that lie nearer to it than to the REF edges beside it (the outer REF edges own
    up to half the adjacent reference period outward). A REF edge that owns one FB edge gets that edge's error.
    It gets NaN when it owns none (a missing FB edge, or an error beyond half a period) or more than one (an extra
    FB edge, as in a cycle slip or a divider glitch), because no single error belongs to that cycle.
    """
    ref = _edges(ref_edges, 2, "REF")
    fb = _edges(fb_edges, 1, "FB")

    # bound each REF edge's share of time halfway to its neighbours
    middle = (ref[:-1] + ref[1:]) / 2
    lower = np.concatenate(([ref[0] - (ref[1] - ref[0]) / 2], middle))
    upper = np.concatenate((middle, [ref[-1] + (ref[-1] - ref[-2]) / 2]))

    # count and pick the FB edges in each share
    first = np.searchsorted(fb, lower, side="right")
    last = np.searchsorted(fb, upper, side="left")
    count = last - first
    errors = np.full(ref.size, np.nan)
    single = count == 1
    errors[single] = fb[first[single]] - ref[single]
    return ref.copy(), errors


def fourier_component(time, value, frequency, start, stop):
    """Amplitude of the sinusoid at frequency in value, over the whole periods that fit in [start, stop].

    The waveform is resampled on a uniform grid first, because ngspice's time steps are not uniform.
    """
    time, value = _waveform(time, value)
    if not (np.isfinite(frequency) and frequency > 0):
        raise ValueError("frequency must be positive")
    cycles = int(np.floor((stop - start) * frequency * (1 + 1e-12)))
    if cycles < 1:
        raise ValueError(f"[{start}, {stop}] holds no whole period at {frequency} Hz")
    stop = start + cycles / frequency
    times, values = _window(time, value, start, stop)

    # resample finer than the simulator's own steps
    points = max(64 * cycles, 4 * times.size)
    grid = start + np.arange(points) * (stop - start) / points
    uniform = np.interp(grid, times, values)

    # correlate with the complex exponential over whole periods
    phasor = np.mean(uniform * np.exp(-2j * np.pi * frequency * (grid - start)))
    return 2 * abs(phasor)


def spur_dbc(kv_hz_per_v, ripple_amplitude_v, fref_hz):
    """Sideband of narrowband FM by a ripple at fref on a control input of gain kv, relative to the carrier."""
    if not (kv_hz_per_v > 0 and ripple_amplitude_v > 0 and fref_hz > 0):
        raise ValueError("gain, ripple amplitude and reference frequency must be positive")
    return 20 * np.log10(kv_hz_per_v * ripple_amplitude_v / (2 * fref_hz))


def average_power(time, current, vdd, start, stop):
    """Mean of vdd times current over [start, stop], with current drawn from the supply positive.

    ngspice gives i(Vsupply) negative for a supply that delivers current, so negate it first. A negative mean
    raises, because it means the sign was missed.
    """
    time, current = _waveform(time, current)
    supply = np.broadcast_to(np.asarray(vdd, dtype=float), time.shape)
    if not np.all(np.isfinite(supply)):
        raise ValueError("supply holds a value that is not finite")
    times, power = _window(time, supply * current, start, stop)
    mean = np.sum((power[1:] + power[:-1]) * np.diff(times)) / 2 / (stop - start)
    if mean < 0:
        raise ValueError(f"average power {mean} W is negative: take the current drawn from the supply as positive")
    return mean
