"""Lock bench figures"""

import math
from dataclasses import dataclass

import numpy as np

from lyncet.measure import crossings, phase_errors

WINDOW = 8
TOLERANCE = 100e-12
SPREAD = 50e-12
PHASE_LIMIT = 1e-9


@dataclass
class Lock:
    """Per-cycle FB-to-REF errors after a phase step and the lock figures taken from them (seconds)."""

    times: np.ndarray
    errors: np.ndarray
    settled_phase: float
    locked: int
    settle_time: float

    @property
    def static_phase_error_ps(self):
        return self.settled_phase * 1e12 if self.locked else math.nan

    @property
    def settle_us(self):
        return self.settle_time * 1e6 if self.locked else math.nan


def evaluate_errors(times, errors, step_time=None):
    """Lock figures from the error t_fb - t_ref at each REF edge; NaN marks a cycle with no single FB edge.

    Settling counts from step_time, by default the first REF edge.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape:
        raise ValueError("times and errors must be equal one-dimensional arrays")
    if not np.all(np.isfinite(times)) or np.any(np.isinf(errors)):
        raise ValueError("times or errors hold an infinite or missing time")
    if np.any(np.diff(times) <= 0):
        raise ValueError("REF edge times must rise strictly")

    # keep the cycles after the step
    if times.size == 0:
        raise ValueError("no reference cycle")
    if step_time is None:
        step_time = times[0]
    after = times >= step_time
    times, errors = times[after], errors[after]
    if times.size < WINDOW:
        raise ValueError(f"{times.size} reference cycles after the step, fewer than {WINDOW}")

    # judge the last cycles
    last = errors[-WINDOW:]
    settled = float(np.mean(last))
    locked = bool(np.all(np.isfinite(last))
                  and np.max(np.abs(last - settled)) <= TOLERANCE
                  and np.max(last) - np.min(last) < SPREAD
                  and abs(settled) <= PHASE_LIMIT)

    # find the edge after the last error outside the band, where NaN counts as outside
    settle_time = math.nan
    if locked:
        outside = np.nonzero(~(np.abs(errors - settled) <= TOLERANCE))[0]
        first = outside[-1] + 1 if outside.size else 0
        settle_time = float(times[first] - step_time)
    return Lock(times, errors, settled, int(locked), settle_time)


def evaluate(ref_edges, fb_edges, step_time=None):
    """Lock figures from the rising edge times of REF and FB."""
    times, errors = phase_errors(ref_edges, fb_edges)
    return evaluate_errors(times, errors, step_time)


def evaluate_waveforms(time, ref, fb, level, step_time=None):
    """Lock figures from REF and FB waveforms on one time grid, edges taken as rising crossings of level."""
    return evaluate(crossings(time, ref, level, 1), crossings(time, fb, level, 1), step_time)


def figures(lock):
    """The signoff figures as name = value lines; an unlocked loop gives nan for its phase and settling."""
    return [f"locked = {lock.locked}",
            f"static_phase_error_ps = {lock.static_phase_error_ps:.6g}",
            f"settle_us = {lock.settle_us:.6g}"]


def error_lines(lock):
    """The error at every REF edge as table lines, in a form that signoff does not read as figures."""
    lines = ["cycle time_ns error_ps"]
    for cycle, (time, error) in enumerate(zip(lock.times, lock.errors)):
        lines.append(f"{cycle} {time * 1e9:.4f} {error * 1e12:.2f}")
    return lines


def main(argv):
    """Print the lock figures of the behavioural deck's wrdata file (REF, FB, VI, VP)."""
    import sys

    from lyncet.spice import read_wrdata

    if len(argv) != 2:
        sys.exit("usage: python3 -m lyncet.lockmeasure WRDATA_FILE")
    traces = read_wrdata(argv[1], ["ref", "fb", "vi", "vp"])
    time, ref = traces["ref"]
    level = 0.5 * float(np.max(ref))
    lock = evaluate_waveforms(time, ref, traces["fb"][1], level)
    print("\n".join(error_lines(lock)))
    print("\n".join(figures(lock)))
    return 0 if lock.locked else 1


if __name__ == "__main__":
    import sys

    sys.exit(main(sys.argv))
