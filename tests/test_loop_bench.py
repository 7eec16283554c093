"""Tests of the loop bench's measurements"""

import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from lyncet import loop_bench, model
from test_model import linear_table, parameters


def test_lock_point_inside_and_beyond_the_table():
    table = linear_table()
    assert loop_bench.lock_point(table, 0, 870e6) == pytest.approx(0.85, abs=1e-6)
    assert loop_bench.lock_point(table, 0, 870e6 + 400e6 * 0.5) == pytest.approx(1.35, abs=1e-6)
    assert loop_bench.lock_point(table, 0, 870e6 - 400e6 * 0.5) == pytest.approx(0.35, abs=1e-6)


def test_lock_point_on_the_rising_part_after_a_flat_start():
    vi = np.linspace(0.45, 1.25, 9)
    column = np.array([700, 700, 700, 740, 780, 820, 860, 900, 940]) * 1e6
    table = model.TuningTable(vi, np.array([0.0]), column.reshape(1, 9, 1))
    assert loop_bench.lock_point(table, 0, 760e6) == pytest.approx(0.80, abs=1e-6)
    assert loop_bench.lock_point(table, 0, 690e6) < 0.65
    flat = model.TuningTable(vi, np.array([0.0]), np.full((1, 9, 1), 700e6))
    assert math.isnan(loop_bench.lock_point(flat, 0, 700e6))


def test_phase_errors_pair_each_fb_edge_with_the_nearest_ref_edge():
    ref = np.arange(5) * 40e-9
    fb = np.array([1e-9, 40e-9 - 2e-9, 80e-9 + 3e-9])
    times, errors = loop_bench.phase_errors(ref, fb)
    assert np.allclose(times, [0, 40e-9, 80e-9])
    assert np.allclose(errors, [1e-9, -2e-9, 3e-9])
    with pytest.raises(ValueError):
        loop_bench.phase_errors([], fb)

    # an FB edge just before a REF edge that the run did not reach is left out, not paired a period away
    times, errors = loop_bench.phase_errors(ref, np.append(fb, 200e-9 - 0.01e-9))
    assert np.allclose(errors, [1e-9, -2e-9, 3e-9])
    times, errors = loop_bench.phase_errors(ref, np.append(fb, 160e-9 - 0.01e-9))
    assert errors[-1] == pytest.approx(-0.01e-9)


def decaying(settled=20e-12, step=1e-9, tau=0.3e-6, length=6e-6, sign=1.0):
    times = np.arange(0, length, model.PERIOD)
    return times, settled + sign * step * np.exp(-times / tau)


def test_relock_time_of_a_known_decay():
    times, errors = decaying()
    relock, settled = loop_bench.relock_time(times, errors, 0.0)
    expected = 0.3e-6 * math.log(10)
    assert expected <= relock < expected + model.PERIOD + 1e-12
    assert settled == pytest.approx(20e-12, abs=1e-13)
    early, _ = loop_bench.relock_time(*decaying(sign=-1.0), 0.0)
    assert early == pytest.approx(relock)


def test_relock_time_counts_from_the_start_and_takes_the_last_excursion():
    times, errors = decaying()
    errors = errors.copy()
    late = np.searchsorted(times, 2.0e-6)
    errors[late] += 200e-12
    relock, _ = loop_bench.relock_time(times, errors, 0.5e-6)
    assert relock == pytest.approx(times[late + 1] - 0.5e-6)


def test_relock_time_refuses_a_run_that_has_not_settled():
    times, errors = decaying(tau=3e-6)
    with pytest.raises(RuntimeError):
        loop_bench.relock_time(times, errors, 0.0)
    with pytest.raises(ValueError):
        loop_bench.relock_time(times[:2], errors[:2], 0.0)
    bad = errors.copy()
    bad[3] = math.nan
    with pytest.raises(ValueError):
        loop_bench.relock_time(times, bad, 0.0)


def test_trimmed_moves_fc_and_the_zero_as_asked():
    params = parameters()
    moved = loop_bench.trimmed(params, 1.06, 0.85)
    assert moved.pumps.ip(5) == pytest.approx(params.pumps.ip(5) * 1.06)
    ratio_before = params.pumps.ip(5) ** 2 / params.pumps.ii(5)
    ratio_after = moved.pumps.ip(5) ** 2 / moved.pumps.ii(5)
    assert ratio_after / ratio_before == pytest.approx(0.85)
    assert params.pumps.ip(5) == pytest.approx(100e-6 * model.CODE_STEP ** 5)


def test_loop_figures_of_a_known_lock_point():
    params = parameters()
    entry = SimpleNamespace(ratio=32, band=0, pcode=8, icode=8, kick=0, valid=True)
    vi, bandwidth, margin = loop_bench.loop_figures(params, entry)
    assert vi == pytest.approx(0.85 + (800e6 - 870e6) / 400e6, abs=1e-6)
    fc, pm = model.bandwidth_and_margin(params, 0, 8, 8, 32, vi)
    assert (bandwidth, margin) == pytest.approx((fc, pm))


def test_header_at_another_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include models.spice\n.temp 27\n.param vdd=1.8\n")
    cold = loop_bench.header_at(header, -40, tmp_path)
    assert ".temp -40\n" in cold.read_text() and ".temp 27" not in cold.read_text()
    assert ".param vdd=1.8" in cold.read_text()
    header.write_text("* tt\n.include models.spice\n")
    with pytest.raises(RuntimeError):
        loop_bench.header_at(header, 125, tmp_path)
    header.write_text(".temp 27\n.temp 125\n")
    with pytest.raises(RuntimeError):
        loop_bench.header_at(header, 125, tmp_path)


def test_least_margin_takes_the_lowest_row_in_either_order():
    rows = [(16, 0.8, 1.9e6, 59.4), (24, 0.9, 1.7e6, 57.7), (32, 1.0, 1.6e6, 58.1)]
    assert loop_bench.least_margin(rows) == (24, 57.7)
    assert loop_bench.least_margin(rows[::-1]) == (24, 57.7)
    assert loop_bench.least_margin(iter(rows)) == (24, 57.7)


def test_least_margin_refuses_no_rows_or_a_missing_margin():
    with pytest.raises(RuntimeError):
        loop_bench.least_margin([])
    with pytest.raises(RuntimeError):
        loop_bench.least_margin([(16, 0.8, 1.9e6, 59.4), (17, 0.8, 1.9e6, math.nan)])


def test_step_excess_of_a_known_peak_in_both_directions():
    assert loop_bench.step_excess_pct(29, 30, 825e6) == pytest.approx(10.0)
    assert loop_bench.step_excess_pct(30, 29, 825e6) == pytest.approx(10.0)
    assert loop_bench.step_excess_pct(16, 17, 467.5e6) == pytest.approx(10.0)
    assert loop_bench.step_excess_pct(17, 16, 467.5e6) == pytest.approx(10.0)


def test_step_excess_is_zero_without_overshoot():
    assert loop_bench.step_excess_pct(24, 25, 625e6) == 0.0
    assert loop_bench.step_excess_pct(25, 24, 612.5e6) == 0.0
    assert loop_bench.step_excess_pct(25, 24, 600e6) == 0.0


@pytest.mark.parametrize("start, stop, peak", [
    (24, 26, 700e6), (24, 24, 700e6), (32, 33, 900e6), (15, 16, 450e6),
    (24, 25, 590e6), (24, 25, math.nan), (24, 25, -650e6),
])
def test_step_excess_refuses_garbled_steps(start, stop, peak):
    with pytest.raises(ValueError):
        loop_bench.step_excess_pct(start, stop, peak)


def test_largest_excess_and_highest_step_in_either_order():
    steps = [(29, 30, 1.2e-6, 840e6), (30, 29, 1.3e-6, 860e6), (16, 17, 1.1e-6, 510e6), (17, 16, 1.0e-6, 420e6)]
    start, stop, excess = loop_bench.largest_excess(steps)
    assert (start, stop) == (16, 17) and excess == pytest.approx(20.0)
    assert loop_bench.largest_excess(steps[::-1])[:2] == (16, 17)
    assert loop_bench.highest_step(steps) == (30, 29, 860e6)
    assert loop_bench.highest_step(steps[::-1]) == (30, 29, 860e6)


def test_largest_excess_and_highest_step_refuse_no_or_garbled_steps():
    for pick in (loop_bench.largest_excess, loop_bench.highest_step):
        with pytest.raises(RuntimeError):
            pick([])
    with pytest.raises(RuntimeError):
        loop_bench.highest_step([(29, 30, 1e-6, math.nan)])
    with pytest.raises(ValueError):
        loop_bench.largest_excess([(29, 31, 1e-6, 800e6)])


def test_flag_margin_takes_the_nearer_flag_of_the_nearest_point():
    low, high = model.vi_flags(1.71)
    rows = [(16, 0.80, 1.9e6, 59.0), (24, 0.50, 1.8e6, 58.0), (32, 1.16, 1.7e6, 57.0)]
    ratio, distance, flag = loop_bench.flag_margin(rows, low, high)
    assert (ratio, flag) == (32, "VIHI")
    assert distance == pytest.approx(25 / 36 * 1.71 - 1.16)
    assert loop_bench.flag_margin(rows[::-1], low, high)[:1] == (32,)
    ratio, distance, flag = loop_bench.flag_margin(rows[:2], low, high)
    assert (ratio, flag) == (24, "VILO") and distance == pytest.approx(0.50 - 9 / 36 * 1.71)


def test_flag_margin_is_negative_beyond_a_flag():
    ratio, distance, flag = loop_bench.flag_margin([(32, 1.30, 1.7e6, 57.0)], 0.45, 1.25)
    assert (ratio, flag) == (32, "VIHI") and distance == pytest.approx(-0.05)


def test_flag_margin_refuses_no_rows_a_missing_point_or_swapped_flags():
    with pytest.raises(RuntimeError):
        loop_bench.flag_margin([], 0.45, 1.25)
    with pytest.raises(RuntimeError):
        loop_bench.flag_margin([(16, math.nan, 1.9e6, 59.0)], 0.45, 1.25)
    with pytest.raises(ValueError):
        loop_bench.flag_margin([(16, 0.8, 1.9e6, 59.0)], 1.25, 0.45)


def window(ratio, step, start_ns, end_ns):
    return SimpleNamespace(ratio=ratio, step=step, start_s=start_ns * 1e-9, end_s=end_ns * 1e-9)


TRACE = [(time * 1e-9, level) for time, level in
         ((0, 0.85), (20, 0.85), (40, 1.10), (60, 1.12), (80, 0.85), (100, 0.62), (120, 0.60), (140, 0.85))]


def test_window_flag_margin_takes_the_nearer_flag_in_either_order():
    windows = [window(31, "gain_a", 40, 60), window(24, "integral_b", 100, 120)]
    assert loop_bench.window_flag_margin(windows, TRACE, 0.45, 1.25) == \
        pytest.approx((31, "gain_a", 0.13, "VIHI"))
    assert loop_bench.window_flag_margin(windows[::-1], TRACE, 0.45, 1.25) == \
        pytest.approx((31, "gain_a", 0.13, "VIHI"))
    assert loop_bench.window_flag_margin(windows, TRACE, 0.50, 1.30) == \
        pytest.approx((24, "integral_b", 0.10, "VILO"))

    # the flag reads are left out, and a window past a flag gives a negative distance
    reads = windows + [window(31, "flags", 60, 80)]
    assert loop_bench.window_flag_margin(reads, TRACE, 0.45, 1.25)[1] == "gain_a"
    assert loop_bench.window_flag_margin(windows, TRACE, 0.45, 1.10)[2] == pytest.approx(-0.02)


def test_window_flag_margin_refuses_missing_samples_or_swapped_flags():
    with pytest.raises(RuntimeError):
        loop_bench.window_flag_margin([window(31, "gain_a", 200, 260)], TRACE, 0.45, 1.25)
    with pytest.raises(RuntimeError):
        loop_bench.window_flag_margin([window(31, "flags", 40, 60)], TRACE, 0.45, 1.25)
    with pytest.raises(ValueError):
        loop_bench.window_flag_margin([window(31, "gain_a", 40, 60)], TRACE, 1.25, 0.45)
    garbled = TRACE[:3] + [(60e-9, math.nan)] + TRACE[4:]
    with pytest.raises(RuntimeError):
        loop_bench.window_flag_margin([window(31, "gain_a", 40, 60)], garbled, 0.45, 1.25)


def test_traced_calibration_gives_the_plain_calibration_and_every_half():
    from lyncet import calibrate
    cases = Path(__file__).parent / "cases"
    parameters = model.Parameters(model.TuningTable.read_csv(cases / "ring_table_tt.csv"),
                                  model.Pumps.read_csv(cases / "pumps_tt.csv"))
    print("calibrating ratio 24 at tt, traced and plain")
    codes, windows, trace = loop_bench.traced_calibration(parameters, calibrate, ratios=[24])
    assert codes.rows() == calibrate.calibrate(parameters, [24]).rows()
    times = [time for time, _ in trace]
    assert np.allclose(np.diff(times), model.PERIOD / 2)
    assert {"band", "kick_measure", "gain_b", "integral_c", "kick", "flags"} <= {entry.step for entry in windows}
    ratio, step, distance, flag = loop_bench.window_flag_margin(windows, trace, 0.45, 1.25)
    print(f"nearest window: {step}, {distance * 1e3:.1f} mV inside {flag}")
    assert ratio == 24 and 0.05 < distance < 0.4
