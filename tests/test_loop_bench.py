"""Tests of the loop bench's measurements"""

import math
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
