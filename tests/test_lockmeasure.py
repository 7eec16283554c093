"""Lock bench figure tests"""

import math

import numpy as np
import pytest

from lyncet.lockmeasure import error_lines, evaluate, evaluate_errors, evaluate_waveforms, figures

REF_PERIOD = 40e-9
CYCLES = 50


def reference(cycles=CYCLES, start=20e-9):
    return start + REF_PERIOD * np.arange(cycles)


def decaying(static, step=4e-9, ratio=0.5, cycles=CYCLES):
    """Errors that halve every cycle from step toward static."""
    return static + step * ratio ** np.arange(cycles)


def parse(lines):
    pairs = [line.split(" = ") for line in lines]
    return {name: float(value) for name, value in pairs}


def clock(time, edges, high=18e-9, rise=50e-12, vdd=1.8):
    """A clock that rises at each edge (crossing vdd/2 there) and falls high seconds later."""
    value = np.zeros_like(time)
    for edge in edges:
        up = np.clip((time - edge) / rise + 0.5, 0.0, 1.0)
        down = np.clip((time - edge - high) / rise + 0.5, 0.0, 1.0)
        value += up - down
    return vdd * value


# Settling after a step

def test_a_decaying_lag_settles_and_locks():
    ref = reference()
    lock = evaluate(ref, ref + decaying(20e-12))
    assert lock.locked == 1
    assert lock.static_phase_error_ps == pytest.approx(20.0, abs=0.01)

    # 4 ns halved six times is the first error within 100 ps
    assert lock.settle_time == pytest.approx(6 * REF_PERIOD, abs=1e-15)
    assert lock.settle_us == pytest.approx(0.24, abs=1e-9)


def test_a_decaying_lead_gives_a_negative_static_error():
    ref = reference()
    lock = evaluate(ref, ref + decaying(-30e-12, step=-4e-9))
    assert lock.locked == 1
    assert lock.static_phase_error_ps == pytest.approx(-30.0, abs=0.01)
    assert lock.settle_time == pytest.approx(6 * REF_PERIOD, abs=1e-15)


def test_settle_time_counts_from_the_step():
    ref = reference()
    errors = decaying(0.0, step=4e-9, ratio=0.8)
    assert evaluate_errors(ref, errors).settle_time == pytest.approx(ref[17] - ref[0], abs=1e-15)
    assert evaluate_errors(ref, errors, step_time=0.0).settle_time == pytest.approx(ref[17], abs=1e-15)
    assert evaluate_errors(ref, errors, step_time=10e-9).settle_time == pytest.approx(ref[17] - 10e-9, abs=1e-15)

    # drop an excursion that comes before the step
    errors[2:5] = 2e-9
    later = evaluate_errors(ref, errors, step_time=ref[5])
    assert later.times[0] == ref[5]
    assert later.settle_time == pytest.approx(ref[17] - ref[5], abs=1e-15)


def test_settle_time_waits_for_the_last_excursion():
    ref = reference()
    errors = np.full(CYCLES, 10e-12)
    errors[[3, 30]] = [-2e-9, 150e-12]
    lock = evaluate_errors(ref, errors)
    assert lock.locked == 1
    assert lock.settle_time == pytest.approx(31 * REF_PERIOD, abs=1e-15)

    # swap the excursions
    errors[[3, 30]] = [150e-12, -2e-9]
    assert evaluate_errors(ref, errors).settle_time == pytest.approx(31 * REF_PERIOD, abs=1e-15)


def test_a_ringing_error_settles_after_its_last_swing_out_of_band():
    ref = reference()
    errors = 4e-9 * 0.85 ** np.arange(CYCLES) * np.cos(0.9 * np.arange(CYCLES))
    lock = evaluate_errors(ref, errors)
    outside = np.nonzero(np.abs(errors - np.mean(errors[-8:])) > 100e-12)[0]
    assert lock.locked == 1
    assert lock.settle_time == pytest.approx((outside[-1] + 1) * REF_PERIOD, abs=1e-15)


def test_a_missing_edge_during_settling_still_locks():
    ref = reference()
    fb = np.delete(ref + decaying(20e-12), 10)
    lock = evaluate(ref, fb)
    assert math.isnan(lock.errors[10])
    assert lock.locked == 1
    assert lock.settle_time == pytest.approx(11 * REF_PERIOD, abs=1e-15)


def test_waveforms_with_a_constant_lag_of_300_ps():
    regular = np.linspace(0.0, 2.1e-6, 60001)
    time = np.unique(np.concatenate((regular, np.random.default_rng(5).uniform(0.0, 2.1e-6, 20000))))
    ref = reference()
    lock = evaluate_waveforms(time, clock(time, ref), clock(time, ref + 300e-12), 0.9)
    assert lock.times == pytest.approx(ref, abs=2e-12)
    assert lock.locked == 1
    assert lock.static_phase_error_ps == pytest.approx(300.0, abs=0.5)

    # swap REF and FB
    swapped = evaluate_waveforms(time, clock(time, ref + 300e-12), clock(time, ref), 0.9)
    assert swapped.static_phase_error_ps == pytest.approx(-300.0, abs=0.5)


# Failures to lock

def test_a_cycle_slip_does_not_lock():
    ref = reference()

    # run FB 2 % fast, so it slips one reference cycle over the run
    fb = 20e-9 + np.arange(CYCLES + 2) * REF_PERIOD * 0.98
    lock = evaluate(ref, fb)
    assert np.any(np.isnan(lock.errors))
    assert lock.locked == 0
    assert math.isnan(lock.static_phase_error_ps) and math.isnan(lock.settle_us)


def test_a_slip_in_the_last_cycles_does_not_lock():
    ref = reference()
    errors = np.full(CYCLES, 10e-12)
    errors[-3:] = [19e-9, -19e-9, -18e-9]
    assert evaluate_errors(ref, errors).locked == 0


def test_a_frequency_offset_does_not_lock():
    ref = reference()

    # run FB 10 ps a cycle slow, 70 ps of drift over the last eight cycles
    fb = 20e-9 + np.arange(CYCLES) * (REF_PERIOD + 10e-12)
    lock = evaluate(ref, fb)
    assert np.all(np.isfinite(lock.errors))
    assert lock.locked == 0
    fast = 20e-9 + np.arange(CYCLES) * (REF_PERIOD - 10e-12)
    assert evaluate(ref, fast).locked == 0


@pytest.mark.parametrize("phase", [1.5e-9, -1.5e-9])
def test_a_settled_phase_beyond_1_ns_does_not_lock(phase):
    ref = reference()
    lock = evaluate(ref, ref + decaying(phase))
    assert lock.locked == 0
    assert lock.settled_phase == pytest.approx(phase, abs=1e-15)
    assert evaluate(ref, ref + decaying(math.copysign(0.9e-9, phase))).locked == 1


@pytest.mark.parametrize("index", [-8, -1])
def test_one_outlier_in_the_last_cycles_does_not_lock(index):
    ref = reference()
    errors = np.full(CYCLES, 10e-12)
    errors[index] = 70e-12
    assert evaluate_errors(ref, errors).locked == 0
    errors[index] = 50e-12
    assert evaluate_errors(ref, errors).locked == 1


def test_a_missing_edge_in_the_last_cycles_does_not_lock():
    ref = reference()
    assert evaluate(ref, np.delete(ref + 20e-12, CYCLES - 4)).locked == 0


# Garbled input

@pytest.mark.parametrize("case", ["empty", "too few", "falling", "unequal", "infinite", "nan time"])
def test_lock_rejects_garbled_errors(case):
    times, errors = reference(), np.full(CYCLES, 10e-12)
    if case == "empty":
        times, errors = [], []
    elif case == "too few":
        times, errors = times[:7], errors[:7]
    elif case == "falling":
        times = times[::-1]
    elif case == "unequal":
        errors = errors[:-1]
    elif case == "infinite":
        errors[5] = math.inf
    else:
        times[5] = math.nan
    with pytest.raises(ValueError):
        evaluate_errors(times, errors)


def test_lock_needs_eight_cycles_after_the_step():
    ref = reference()
    with pytest.raises(ValueError):
        evaluate_errors(ref, np.zeros(CYCLES), step_time=ref[-7])


def test_lock_rejects_missing_edges():
    ref = reference()
    with pytest.raises(ValueError):
        evaluate(ref, [])
    with pytest.raises(ValueError):
        evaluate([], ref)
    time = np.linspace(0.0, 2e-6, 1001)
    with pytest.raises(ValueError):
        evaluate_waveforms(time, clock(time, ref), np.zeros_like(time), 0.9)


# Figure lines

def test_figure_lines_of_a_locked_loop():
    ref = reference()
    lock = evaluate(ref, ref + decaying(-25e-12))
    values = parse(figures(lock))
    assert values == pytest.approx({"locked": 1, "static_phase_error_ps": -25.0, "settle_us": 0.24}, abs=1e-3)


def test_figure_lines_of_an_unlocked_loop():
    ref = reference()
    lock = evaluate(ref, 20e-9 + np.arange(CYCLES) * (REF_PERIOD + 10e-12))
    values = parse(figures(lock))
    assert values["locked"] == 0
    assert math.isnan(values["static_phase_error_ps"]) and math.isnan(values["settle_us"])


def test_error_lines_hold_no_figures():
    ref = reference(10)
    lines = error_lines(evaluate(ref, ref + 300e-12))
    assert len(lines) == 11
    assert all(" = " not in line for line in lines)
    assert lines[1].split() == ["0", "20.0000", "300.00"]
