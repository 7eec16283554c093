"""Lock bench figure tests"""

import math

import numpy as np
import pytest

from lyncet.lockmeasure import (agreement_pct, count_errors, error_lines, evaluate, evaluate_errors, evaluate_waveforms,
                                 figures, free_offset_pct, free_period, judge, residue_cycle, ring_counts, run_cost)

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


# Judged window after the model's residue

def test_judge_takes_the_window_after_the_residue():
    ref = reference()
    errors = decaying(-40e-12)
    errors[30:] = 5e-9
    lock = judge(ref, errors, 20)
    assert lock.locked == 1
    assert lock.static_phase_error_ps == pytest.approx(-40.0, abs=0.01)
    assert judge(ref, errors, 24).locked == 0


@pytest.mark.parametrize("first", [-1, 2.5, CYCLES - 7])
def test_judge_rejects_a_window_outside_the_run(first):
    with pytest.raises(ValueError):
        judge(reference(), np.zeros(CYCLES), first)


def test_residue_of_a_halving_error():
    # 4 ns halved k times is below 5 ps from k = 10 (3.9 ps) on
    errors = decaying(-60e-12, ratio=0.5, cycles=60)
    assert residue_cycle(errors) == 10
    assert residue_cycle(decaying(-60e-12, step=-4e-9, ratio=0.5, cycles=60)) == 10
    assert residue_cycle(decaying(0.0, step=1e-9, ratio=0.5, cycles=60)) == 8


def test_residue_waits_for_a_late_overshoot():
    errors = np.zeros(60)
    errors[[3, 40]] = [2e-9, -6e-12]
    assert residue_cycle(errors) == 41
    errors[[3, 40]] = [-6e-12, 2e-9]
    assert residue_cycle(errors) == 41


@pytest.mark.parametrize("case", ["short", "nan", "unsettled"])
def test_residue_rejects_garbled_or_unsettled_errors(case):
    errors = decaying(0.0, cycles=60)
    if case == "short":
        errors = errors[:10]
    elif case == "nan":
        errors[20] = math.nan
    else:
        errors = 1e-9 * np.cos(np.arange(60))
    with pytest.raises(ValueError):
        residue_cycle(errors)


# Model agreement

def test_agreement_is_the_largest_difference_over_the_step():
    model = np.array([1e-9, 400e-12, 100e-12, -20e-12])
    circuit = np.array([1e-9, 450e-12, 20e-12, -30e-12])
    assert agreement_pct(model, circuit, 1e-9) == pytest.approx(8.0)
    assert agreement_pct(circuit, model, 1e-9) == pytest.approx(8.0)
    assert agreement_pct(model, circuit, -2e-9) == pytest.approx(4.0)


def test_agreement_of_a_missing_circuit_edge_is_nan():
    assert math.isnan(agreement_pct(np.zeros(4), np.array([0, math.nan, 0, 0]), 1e-9))


@pytest.mark.parametrize("model, circuit, step", [(np.zeros(4), np.zeros(3), 1e-9), (np.zeros(0), np.zeros(0), 1e-9),
                                                  (np.zeros(4), np.zeros(4), 0.0),
                                                  (np.array([0, math.nan, 0, 0]), np.zeros(4), 1e-9),
                                                  (np.zeros(4), np.array([0, math.inf, 0, 0]), 1e-9)])
def test_agreement_rejects_garbled_records(model, circuit, step):
    with pytest.raises(ValueError):
        agreement_pct(model, circuit, step)


# Ring counts

def ring_edges(start, stop, period):
    return np.arange(start, stop, period)


def test_ring_counts_of_a_right_divider():
    ref = reference(11)
    errors = np.full(11, 150e-12)
    divck = ring_edges(0.0, 500e-9, 1.25e-9) + 0.3e-9
    counts = ring_counts(ref, errors, divck)
    assert counts.tolist() == [32] * 10
    assert count_errors(counts, 32) == 0
    assert count_errors(counts, 31) == 10


def test_ring_counts_catch_a_divider_one_cycle_long():
    # a divider that counts 33 locks the ring at 33 times the reference
    ref = reference(11)
    divck = ring_edges(0.0, 500e-9, REF_PERIOD / 33) + 0.2e-9
    counts = ring_counts(ref, np.full(11, 50e-12), divck)
    assert counts.tolist() == [33] * 10
    assert count_errors(counts, 32) == 10


def test_ring_counts_mark_a_cycle_without_an_fb_edge():
    ref = reference(11)
    errors = np.full(11, 150e-12)
    errors[4] = math.nan
    counts = ring_counts(ref, errors, ring_edges(0.0, 500e-9, 1.25e-9) + 0.3e-9)
    assert counts.tolist() == [32] * 3 + [-1, -1] + [32] * 5
    assert count_errors(counts, 32) == 2


@pytest.mark.parametrize("case", ["one edge", "falling", "too short", "one cycle"])
def test_ring_counts_reject_garbled_input(case):
    ref, errors = reference(11), np.zeros(11)
    divck = ring_edges(0.0, 500e-9, 1.25e-9)
    if case == "one edge":
        divck = divck[:1]
    elif case == "falling":
        divck = divck[::-1]
    elif case == "too short":
        divck = divck[divck < 300e-9]
    else:
        ref, errors = ref[:1], errors[:1]
    with pytest.raises(ValueError):
        ring_counts(ref, errors, divck)


@pytest.mark.parametrize("counts, ratio", [([], 32), ([32], 33), ([32], 15)])
def test_count_errors_reject_garbled_input(counts, ratio):
    with pytest.raises(ValueError):
        count_errors(counts, ratio)


# Run cost

LOG = """Total elapsed time (seconds) = 12.5
Transient timepoints = 20236
Accepted timepoints = 20236
Total analysis time (seconds) = 11.75
Transient analysis time = 11.7
"""


def test_run_cost_reads_points_and_cpu_seconds():
    assert run_cost(LOG) == (20236, 11.75)
    assert run_cost(LOG + LOG.replace("20236", "300").replace("11.75", "2e3")) == (300, 2000.0)


@pytest.mark.parametrize("log", ["", LOG.replace("Transient timepoints", "Transient steps"),
                                 LOG.replace("Total analysis time (seconds) = 11.75", "Total analysis time (seconds) = x")])
def test_run_cost_rejects_a_log_without_rusage(log):
    with pytest.raises(ValueError):
        run_cost(log)


# Free-running offset

PAUSE_LOG = """fb_first            =  4.956232e-08
fb_second           =  8.992696e-08
fb_period = 4.0364640000e-08
ref_start = 1.30e-07
finish = 1.773e-06
"""


def test_free_period_is_read_once_from_the_log():
    assert free_period(PAUSE_LOG) == pytest.approx(40.36464e-9, abs=1e-18)


@pytest.mark.parametrize("log", ["", PAUSE_LOG + PAUSE_LOG, PAUSE_LOG.replace("4.0364640000e-08", "nan"),
                                 PAUSE_LOG.replace("4.0364640000e-08", "-4.0364640000e-08"),
                                 PAUSE_LOG.replace("4.0364640000e-08", "4.03.6e-08"),
                                 PAUSE_LOG.replace("fb_period = ", "fb_period =")])
def test_free_period_rejects_a_missing_doubled_or_garbled_line(log):
    with pytest.raises(ValueError):
        free_period(log)


def test_a_slow_fb_gives_a_positive_offset():
    # 40.36464 ns against 40 ns is FB 0.9116 % slow; the loop must speed the ring up
    assert free_offset_pct(40.36464e-9, REF_PERIOD) == pytest.approx(0.9116, abs=1e-9)
    assert free_offset_pct(40.08e-9, REF_PERIOD) == pytest.approx(0.2, abs=1e-9)


def test_a_fast_fb_gives_a_negative_offset():
    assert free_offset_pct(39.92e-9, REF_PERIOD) == pytest.approx(-0.2, abs=1e-9)
    assert free_offset_pct(REF_PERIOD, REF_PERIOD) == 0.0

    # swapped periods give another magnitude and the other sign
    assert free_offset_pct(REF_PERIOD, 40.36464e-9) == pytest.approx(-0.90336, abs=1e-5)


@pytest.mark.parametrize("period, reference", [(0.0, REF_PERIOD), (-40e-9, REF_PERIOD), (math.nan, REF_PERIOD),
                                               (math.inf, REF_PERIOD), (40e-9, 0.0)])
def test_free_offset_rejects_periods_that_are_not_positive_times(period, reference):
    with pytest.raises(ValueError):
        free_offset_pct(period, reference)
