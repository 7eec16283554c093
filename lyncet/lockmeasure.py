"""Lock bench figures"""

import math
import re
from dataclasses import dataclass

import numpy as np

from lyncet.measure import crossings, phase_errors

WINDOW = 8
TOLERANCE = 100e-12
SPREAD = 50e-12
PHASE_LIMIT = 1e-9
RESIDUE = 5e-12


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


def judge(times, errors, first, window=WINDOW):
    """Lock figures judged on the window cycles from index first; settling counts from the first cycle."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if not 0 <= first or int(first) != first:
        raise ValueError(f"the judged window must start at a cycle index, not {first}")
    end = int(first) + window
    if times.size < end:
        raise ValueError(f"{times.size} reference cycles, fewer than the {end} that the judged window needs")
    return evaluate_errors(times[:end], errors[:end], times[0] if times.size else None)


def residue_cycle(errors, tolerance=RESIDUE, tail=WINDOW):
    """First cycle from which every error stays within tolerance of the settled value (the mean of the last tail).

    The errors must come from a run long enough to have settled, such as the model's.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 * tail:
        raise ValueError(f"a residue needs at least {2 * tail} cycles")
    if not np.all(np.isfinite(errors)):
        raise ValueError("the errors hold a missing or infinite value")
    settled = np.mean(errors[-tail:])
    outside = np.nonzero(np.abs(errors - settled) >= tolerance)[0]
    first = int(outside[-1]) + 1 if outside.size else 0
    if first > errors.size - tail:
        raise ValueError(f"the residue is not below {tolerance * 1e12:g} ps for the last {tail} cycles")
    return first


def agreement_pct(model_errors, circuit_errors, step):
    """Largest difference of two per-cycle error records, as a percentage of the step; nan if a cycle has no error."""
    model_errors = np.asarray(model_errors, dtype=float)
    circuit_errors = np.asarray(circuit_errors, dtype=float)
    if model_errors.ndim != 1 or model_errors.shape != circuit_errors.shape or model_errors.size == 0:
        raise ValueError("the model and the circuit need equal, non-empty records of cycles")
    if not (math.isfinite(step) and step != 0):
        raise ValueError(f"the step must be a non-zero time, not {step}")
    if np.any(np.isinf(model_errors)) or np.any(np.isinf(circuit_errors)) or np.any(np.isnan(model_errors)):
        raise ValueError("the model's errors must be finite")
    difference = np.abs(model_errors - circuit_errors)
    if np.any(np.isnan(difference)):
        return math.nan
    return float(100 * np.max(difference) / abs(step))


def ring_counts(times, errors, divck_edges):
    """Ring cycles between the FB edges of successive reference cycles, one count a cycle after the first.

    The FB edge of cycle k is times[k] + errors[k]. A cycle without a single FB edge (NaN error) at either end
    gets the count -1, so it can never pass as right.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    divck = np.asarray(divck_edges, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape or times.size < 2:
        raise ValueError("ring counts need two or more reference cycles")
    if divck.ndim != 1 or divck.size < 2 or not np.all(np.isfinite(divck)) or np.any(np.diff(divck) <= 0):
        raise ValueError("DIVCK needs two or more rising edges in rising order")
    fb = times + errors
    counts = []
    for start, stop in zip(fb[:-1], fb[1:]):
        if not (np.isfinite(start) and np.isfinite(stop)):
            counts.append(-1)
        elif start < divck[0] or stop > divck[-1]:
            raise ValueError(f"DIVCK edges end before the cycle from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
        else:
            counts.append(int(np.searchsorted(divck, stop) - np.searchsorted(divck, start)))
    return np.array(counts)


def count_errors(counts, ratio):
    """Reference cycles whose ring count differs from the ratio."""
    counts = np.asarray(counts)
    if counts.ndim != 1 or counts.size == 0:
        raise ValueError("no ring count to judge")
    if not 16 <= ratio <= 32:
        raise ValueError(f"ratio {ratio} is outside 16 to 32")
    return int(np.count_nonzero(counts != ratio))


def run_cost(log):
    """(time points, seconds) of the last analysis in an ngspice log with rusage output.

    ngspice's analysis time is wall-clock time, so it grows when more processes run than there are cores.
    """
    points = re.findall(r"(?m)^Transient timepoints = (\d+)\s*$", log)
    seconds = re.findall(r"(?m)^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", log)
    if not points or not seconds:
        raise ValueError("the log holds no time point count or analysis time (rusage all)")
    return int(points[-1]), float(seconds[-1])


def free_period(log):
    """The free-running FB period that the whole run's deck printed before the detector started."""
    found = re.findall(r"(?m)^fb_period = ([0-9.eE+-]+)\s*$", log)
    if len(found) != 1:
        raise ValueError(f"the log gives {len(found)} FB periods before the detector starts, not one")
    try:
        period = float(found[0])
    except ValueError:
        raise ValueError(f"the FB period {found[0]} is not a number") from None
    if not (math.isfinite(period) and period > 0):
        raise ValueError(f"the FB period {found[0]} is not a positive time")
    return period


def free_offset_pct(period, reference_period):
    """Offset of the free-running FB period from the reference period in percent, positive when FB is slow."""
    if not all(math.isfinite(value) and value > 0 for value in (period, reference_period)):
        raise ValueError("the free-running and reference periods must be positive times")
    return 100 * (period / reference_period - 1)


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
