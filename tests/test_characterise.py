"""Tests of the block characterisation for the model"""

import math

import numpy as np
import pytest

from lyncet import characterise


def lagged_ramp(vi_start, vi_stop, start, stop, tau, tuning, count=40):
    """Ring frequency samples along a ramp that the ring follows with a first-order lag tau."""
    middles = np.linspace(start + 0.2e-9, stop, count)
    rate = (vi_stop - vi_start) / (stop - start)
    elapsed = middles - start
    effective = vi_start + rate * (elapsed - tau * (1 - np.exp(-elapsed / tau)))
    return middles, tuning(effective)


def test_ramp_points_remove_the_lag():
    tuning = lambda vi: 500e6 + 400e6 * vi
    middles, values = lagged_ramp(0.45, 1.25, 0.0, 8e-9, 0.8e-9, tuning)
    points = characterise.ramp_points(0.0, 8e-9, 0.45, 1.25, middles, values, tuning(1.25))
    levels = np.array([level for level, _ in points])
    found = np.array([value for _, value in points])
    assert np.allclose(found, tuning(levels), rtol=2e-3)

    # without the correction the lag would show as a 0.08 V shift, far outside the tolerance
    assert np.max(np.abs(tuning(levels) - tuning(0.45 + 0.1e9 * middles))) > 20e6


def test_ramp_points_reject_a_ring_that_slows_on_a_rising_ramp():
    middles = np.linspace(0.5e-9, 8e-9, 10)
    with pytest.raises(RuntimeError):
        characterise.ramp_points(0.0, 8e-9, 0.45, 1.25, middles, 900e6 - 10e15 * middles, 800e6)


def test_band_table_interpolates_each_vp_column():
    grid_vi = np.array([0.45, 0.85, 1.25])
    ramps = {vp: [(vi, 600e6 + 400e6 * vi + 1.5e9 * vp) for vi in np.linspace(0.47, 1.2, 12)]
             for vp in (-0.2, 0.0, 0.2)}
    dwells = {(vi, vp): 600e6 + 400e6 * vi + 1.5e9 * vp for vi in (0.45, 1.25) for vp in (-0.2, 0.0, 0.2)}
    grid = characterise.band_table(dwells, ramps, grid_vi, (-0.2, 0.0, 0.2))
    assert grid[1, 1] == pytest.approx(940e6, rel=1e-6)
    assert grid[1, 0] == pytest.approx(640e6, rel=1e-6)
    assert grid[2, 2] == pytest.approx(1400e6, rel=1e-6)


def test_band_table_accepts_a_flat_start_but_not_a_fall():
    grid_vi = np.array([0.45, 0.85, 1.25])
    flat = {0.0: [(0.5, 700e6), (0.6, 700e6), (0.9, 800e6), (1.2, 900e6)]}
    dwells = {(0.45, 0.0): 700e6, (1.25, 0.0): 910e6}
    grid = characterise.band_table(dwells, flat, grid_vi, (0.0,))
    assert grid[0, 0] == pytest.approx(700e6)
    falling = {0.0: [(0.5, 700e6), (0.6, 650e6), (0.9, 800e6), (1.2, 900e6)]}
    with pytest.raises(RuntimeError):
        characterise.band_table(dwells, falling, grid_vi, (0.0,))


def test_band_table_needs_the_whole_vi_range():
    ramps = {0.0: [(0.6, 700e6), (0.9, 800e6)]}
    with pytest.raises(RuntimeError):
        characterise.band_table({}, ramps, np.array([0.45, 1.25]), (0.0,))


def test_cycle_frequencies_of_a_known_oscillation():
    time = np.linspace(0, 20e-9, 20001)
    difference = np.sin(2 * np.pi * 800e6 * time + 0.3)
    middles, values = characterise.cycle_frequencies(time, difference)
    assert values.size > 25
    assert np.allclose(values, 800e6, rtol=1e-4)
    assert np.all(np.diff(middles) > 0)


def test_schedule_ramps_start_and_end_in_dwells_at_their_own_vp():
    segments = characterise.ring_schedule(3)
    for index, segment in enumerate(segments):
        if segment[0] == "ramp":
            assert segments[index - 1][0] == "dwell" and segments[index + 1][0] == "dwell"
            assert segments[index - 1][5] == segment[5] == segments[index + 1][5]
            assert segment[4] > segment[3]
    assert {segment[5] for segment in segments} == set(characterise.VP_GRID)
    vi, vp = characterise.schedule_waveforms(segments)
    assert all(later[0] > earlier[0] for earlier, later in zip(vi, vi[1:]))
    assert all(later[0] > earlier[0] for earlier, later in zip(vp, vp[1:]))


def test_band_points_finds_dwells_and_ramps():
    segments = characterise.ring_schedule(0)
    tuning = lambda vi, vp: 500e6 + 400e6 * vi + 1.5e9 * vp
    middles, values = [], []
    for kind, start, stop, vi_start, vi_stop, vp, _ in segments:
        period = 1 / tuning(max(vi_start, vi_stop), vp)
        times = np.arange(start + period / 2, stop - period / 2, period / 2)
        middles += list(times)
        share = (times - start) / (stop - start)
        values += list(tuning(vi_start + share * (vi_stop - vi_start), vp))
    dwells, ramps = characterise.band_points(segments, np.array(middles), np.array(values))
    assert dwells[(1.25, 0.0)] == pytest.approx(tuning(1.25, 0.0), rel=1e-6)
    assert dwells[(0.45, -0.2)] == pytest.approx(tuning(0.45, -0.2), rel=1e-6)
    assert sorted(ramps) == sorted(characterise.VP_GRID)


LOG = """leak_p = 1e-12
leak_i = 2e-10
{codes}
y_p_low = -9.0e-4 -1e-9
y_p_high = -9.0e-4 -2.0e-4
y_i_high = 0 -1.256637e-3
"""


def pump_log(up=1.0, down=1.0, ratio=1.074):
    lines = []
    for code in range(16):
        lines += [f"fup_{code}_p = {-up * 100e-6 * ratio ** code:.6e}", f"fup_{code}_i = {-up * 40e-6 * ratio ** code:.6e}",
                  f"fdn_{code}_p = {down * 100e-6 * ratio ** code:.6e}", f"fdn_{code}_i = {down * 40e-6 * ratio ** code:.6e}"]
    return LOG.format(codes="\n".join(lines))


def test_pump_figures_known_answers():
    currents, rp, cp, ci, leakage = characterise.pump_figures(pump_log())
    assert currents["p"][0][0] == pytest.approx(100e-6)
    assert currents["i"][1][15] == pytest.approx(40e-6 * 1.074 ** 15)
    assert rp == pytest.approx(1 / 9.0e-4)
    assert cp == pytest.approx(2.0e-4 / (2 * math.pi * 10e6))
    assert ci == pytest.approx(20e-12, rel=1e-4)
    assert leakage == pytest.approx(2e-10)


def test_pump_figures_reject_wrong_sense_and_missing_lines():
    with pytest.raises(RuntimeError):
        characterise.pump_figures(pump_log(up=-1.0))
    with pytest.raises(RuntimeError):
        characterise.pump_figures(pump_log(ratio=0.9))
    with pytest.raises(RuntimeError):
        characterise.pump_figures(pump_log().replace("y_i_high", "y_x_high"))
    with pytest.raises(RuntimeError):
        characterise.pump_figures(pump_log().replace("leak_i = 2e-10", "leak_i = nan"))
    with pytest.raises(RuntimeError):
        characterise.pump_figures(pump_log().replace("leak_i = 2e-10", "leak_i = two"))


def test_instance_connects_ports_by_name():
    text = ".subckt ring VDD VSS VI VP\n.ends\n"
    line = characterise.instance(text, "ring", "xring", {"VSS": "0", "vdd": "supply", "VI": "a", "VP": "b"})
    assert line == "xring supply 0 a b ring"
    with pytest.raises(RuntimeError):
        characterise.instance(text, "ring", "xring", {"VSS": "0", "VDD": "supply", "VI": "a"})
    with pytest.raises(RuntimeError):
        characterise.instance(text, "bias", "xbias", {})
