"""Pump bench measurement tests"""

import math

import numpy as np
import pytest

from lyncet import pump_bench

FREF = pump_bench.REFERENCE_HZ
PERIOD = pump_bench.PERIOD


def ripple(amplitude, phase, drift=0.0, points=3000):
    """Two reference periods of a control voltage: mean, a 25 MHz tone, its third harmonic and a drift."""
    time = np.linspace(0, 2 * PERIOD, points)
    value = (0.85 + amplitude * np.cos(2 * np.pi * FREF * time + phase)
             + 0.5 * amplitude * np.cos(6 * np.pi * FREF * time) + drift * time / PERIOD)
    return time, value


# Spur from a ripple of known amplitude

def test_phasor_amplitude_of_known_ripple():
    time, value = ripple(2e-3, 0.4)
    found = pump_bench.phasor(time, value, FREF, 0.3 * PERIOD)
    assert abs(found) == pytest.approx(2e-3, rel=1e-3)


def test_phasor_ignores_drift_of_an_integrating_node():
    time, value = ripple(1e-4, -1.0, drift=3e-4)
    found = pump_bench.phasor(time, value, FREF, 0.5 * PERIOD)
    assert abs(found) == pytest.approx(1e-4, rel=2e-2)


def test_spur_of_known_ripple():
    time, value = ripple(1e-3, 0.0)
    vp = pump_bench.phasor(time, value, FREF, 0.0)
    spur = pump_bench.spur_dbc(1.1e9, vp, 350e6, 0.0)

    # 1.1 GHz/V times 1 mV is 1.1 MHz of deviation; beta/2 = 1.1 MHz / 50 MHz
    assert spur == pytest.approx(20 * math.log10(1.1e6 / 50e6), abs=0.01)
    assert spur == pytest.approx(-33.15, abs=0.01)


def test_spur_adds_both_inputs_with_phase():
    vp = 1e-3 + 0j
    alone = pump_bench.spur_dbc(1e9, vp, 5e8, 0.0)
    along = pump_bench.spur_dbc(1e9, vp, 5e8, 1e-3 + 0j)
    against = pump_bench.spur_dbc(1e9, vp, 5e8, -1e-3 + 0j)
    assert along - alone == pytest.approx(20 * math.log10(1.5), abs=1e-6)
    assert against - alone == pytest.approx(20 * math.log10(0.5), abs=1e-6)


@pytest.mark.parametrize("arguments", [
    (float("nan"), 1e-3, 1e8, 0.0),
    (1e9, complex(float("nan"), 0), 1e8, 0.0),
    (-1e9, 1e-3, 1e8, 0.0),
    (1e9, 0.0, 1e8, 0.0),
])
def test_spur_refuses_bad_input(arguments):
    with pytest.raises(ValueError):
        pump_bench.spur_dbc(*arguments)


def test_phasor_refuses_a_period_outside_the_waveform():
    time, value = ripple(1e-3, 0.0)
    with pytest.raises(ValueError):
        pump_bench.phasor(time, value, FREF, 1.5 * PERIOD)
    with pytest.raises(ValueError):
        pump_bench.phasor(time, np.where(time > PERIOD, np.nan, value), FREF, 0.0)


# Zero-charge search

@pytest.mark.parametrize("root", [13.7, -21.3])
def test_search_finds_known_root(root):
    calls = []

    def charge(offsets):
        calls.append(list(offsets))
        return [2.8e-6 * (offset - root) for offset in offsets]

    offset, slope, runs = pump_bench.zero_charge_offset(charge)
    assert offset == pytest.approx(root, abs=1e-6)
    assert slope == pytest.approx(2.8e-6)
    assert runs == 2
    assert calls[0] == list(pump_bench.OPENING_PS)


def test_search_steps_along_the_opening_slope():
    # slightly curved: the lone runs must walk in, not jump away
    def charge(offsets):
        return [3e-6 * (offset - 5.0) + 4e-9 * (offset - 5.0) ** 2 for offset in offsets]

    offset, _, runs = pump_bench.zero_charge_offset(charge, tolerance=0.01)
    assert offset == pytest.approx(5.0, abs=0.02)
    assert runs <= pump_bench.MOST_RUNS


def test_search_handles_a_steeper_slope_near_the_root():
    # twice the sweep's slope within a few ps of the root, as a detector can give
    root = -7.1

    def charge(offsets):
        return [3.5e-6 * (x - root) * (1 + math.exp(-((x - root) / 6) ** 2)) for x in offsets]

    offset, _, runs = pump_bench.zero_charge_offset(charge, tolerance=0.1)
    assert offset == pytest.approx(root, abs=0.1)
    assert runs <= pump_bench.MOST_RUNS


def test_search_refuses_wrong_sense():
    with pytest.raises(RuntimeError, match="sense"):
        pump_bench.zero_charge_offset(lambda offsets: [-1e-6 * offset for offset in offsets])


def test_search_raises_when_it_does_not_converge():
    # single runs that disagree with the sweep keep the root moving
    state = {"calls": 0}

    def charge(offsets):
        state["calls"] += 1
        if len(offsets) > 1:
            return [1e-6 * offset for offset in offsets]
        return [5e-5 * (-1) ** state["calls"]]

    with pytest.raises(RuntimeError, match="did not converge"):
        pump_bench.zero_charge_offset(charge)


@pytest.mark.parametrize("garbled", [[float("nan")] * 6, [1.0, 2.0], ["x"] * 6])
def test_search_refuses_garbled_charge(garbled):
    with pytest.raises(ValueError):
        pump_bench.zero_charge_offset(lambda offsets: garbled)


# Drift per cycle, band and lock point

def test_cycle_drifts_of_a_known_ramp():
    offsets = [-10.0, 0.0, 10.0]
    cycles = len(pump_bench.cycle_offsets(offsets))
    assert cycles == pump_bench.SETTLE_CYCLES + 3
    time = np.linspace(0, pump_bench.FIRST_EDGE + (cycles + 1) * PERIOD, 20001)
    vi = 0.9 + 7e-6 * time / PERIOD
    drifts = pump_bench.cycle_drifts(time, vi, cycles)
    assert drifts == pytest.approx([7e-6] * 3, rel=1e-6)


def test_cycle_drifts_refuse_a_short_waveform():
    time = np.linspace(0, 5 * PERIOD, 100)
    with pytest.raises(ValueError):
        pump_bench.cycle_drifts(time, np.zeros_like(time), pump_bench.SETTLE_CYCLES + 3)


def test_lone_offset_runs_check_cycles():
    cycles = pump_bench.cycle_offsets([-4.0])
    assert cycles == [-4.0] * (pump_bench.SETTLE_CYCLES + pump_bench.CHECK_CYCLES)
    with pytest.raises(ValueError):
        pump_bench.cycle_offsets([])


def test_pick_band_nearest_in_both_orders():
    assert pump_bench.pick_band([1000e6, 850e6, 760e6, 700e6]) == 2
    assert pump_bench.pick_band([1000e6, 830e6, 760e6, 700e6]) == 1
    with pytest.raises(ValueError):
        pump_bench.pick_band([])


def test_lock_point_known_answer():
    assert pump_bench.lock_point(0.8, 760e6, 0.9, 800e6 + 40e6) == pytest.approx(0.85)
    with pytest.raises(ValueError):
        pump_bench.lock_point(0.8, 500e6, 0.9, 520e6)
    with pytest.raises(ValueError):
        pump_bench.lock_point(0.8, 820e6, 0.9, 810e6)


# Detector input paths

def square(edges, stop, points=200001, width=PERIOD / 2, edge=50e-12):
    """A 0 to 1.8 V clock with straight edges rising at each of edges."""
    time = np.linspace(0, stop, points)
    value = np.zeros_like(time)
    for start in edges:
        value = np.maximum(value, np.clip((time - start) / edge, 0, 1) * np.clip((start + width + edge - time) / edge, 0, 1))
    return time, 1.8 * value


def test_pin_offsets_known_answer_and_sign():
    starts = [10e-9 + index * PERIOD for index in range(3)]
    offsets = [12e-12, -30e-12, 0.0]
    time, ref = square(starts, 4 * PERIOD)
    _, fb = square([start + offset for start, offset in zip(starts, offsets)], 4 * PERIOD)
    found = pump_bench.pin_offsets(time, ref, fb, 0.9, starts)
    assert found == pytest.approx(offsets, abs=0.5e-12)


def test_pin_offsets_refuse_a_missing_edge():
    starts = [10e-9 + index * PERIOD for index in range(3)]
    time, ref = square(starts, 4 * PERIOD)
    _, fb = square(starts[:2], 4 * PERIOD)
    with pytest.raises(ValueError, match="FB edges"):
        pump_bench.pin_offsets(time, ref, fb, 0.9, starts)


def pwl_edges(line):
    """Rising edge start times of a PWL source written by the bench."""
    values = [float(word) if word != "{vdd}" else 1.8 for word in line[line.index("pwl(") + 4:-1].split()]
    points = list(zip(values[::2], values[1::2]))
    return [t0 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 == 0 and v1 > 0]


def test_flip_flop_clock_leads_each_fb_edge_by_the_skew():
    fb_edges = [10e-9, 50e-9 + 7e-12]
    lines = pump_bench.input_paths([10e-9, 50e-9], fb_edges, 270e-12)
    clock = pwl_edges(next(line for line in lines if line.startswith("vmuxout")))
    data = pwl_edges(next(line for line in lines if line.startswith("vtc")))
    expected = sorted(edge - 270e-12 + shift for edge in fb_edges for shift in (0.0, pump_bench.MUXOUT_PERIOD))
    assert clock == pytest.approx(expected, abs=1e-15)

    # D is high across the edge that raises FB and low at the next one, which drops it
    assert data == pytest.approx([edge - 270e-12 - pump_bench.MUXOUT_PERIOD / 2 for edge in fb_edges], abs=1e-15)


def test_main_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(RuntimeError):
        pump_bench.main()
