"""Pump bench measurement tests"""

import math
import re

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

def pin_path(shift, wander=0.0):
    """Pin offsets for the asked offsets of one run: a fixed path offset plus a cycle-to-cycle wander."""
    calls = []

    def pins(asked):
        calls.append(list(asked))
        pattern = np.sin(2.1 * np.arange(len(asked)) + len(calls))
        return np.asarray(asked, dtype=float) + shift + wander * pattern

    return pins, calls


@pytest.mark.parametrize("root", [13.7, -21.3])
def test_search_finds_known_root(root):
    pins, calls = pin_path(0.0)

    def charge(asked):
        shown = pins(asked)
        return shown, 2.8e-6 * (shown - root)

    offset, slope, runs = pump_bench.zero_charge_offset(charge)
    assert offset == pytest.approx(root, abs=1e-6)
    assert slope == pytest.approx(2.8e-6)
    assert runs == 2
    assert calls[0] == list(pump_bench.OPENING_PS)
    assert calls[1] == pytest.approx([root + step for step in pump_bench.SPREAD_PS])


def test_search_works_at_the_pins_through_a_path_offset():
    # the pins show FB 38 ps earlier than asked and wander by a picosecond; the root lies past the sweep
    root = 30.6
    pins, calls = pin_path(-38.0, wander=1.0)

    def charge(asked):
        shown = pins(asked)
        return shown, 3.0e-6 * (shown - root)

    offset, _, runs = pump_bench.zero_charge_offset(charge)
    assert offset == pytest.approx(root, abs=1e-6)
    assert runs == 2
    assert np.mean(calls[1]) == pytest.approx(root + 38.0, abs=1.5)


@pytest.mark.parametrize("bend, runs", [(-8e-6, 2), (8e-6, 2), (-4e-5, 3), (4e-5, 3)])
def test_search_stops_once_the_root_lies_among_the_cycles(bend, runs):
    # a bend far out tilts the opening line, so its root misses by about 1.6 ps (inside the spread) or 7 to 9 ps
    root = 8.0
    calls = []

    def charge(asked):
        calls.append(list(asked))
        shown = np.asarray(asked, dtype=float)
        return shown, 3e-6 * (shown - root) + bend * (shown > 30)

    offset, _, found = pump_bench.zero_charge_offset(charge, opening=(-40.0, 40.0))
    assert offset == pytest.approx(root, abs=1e-6)
    assert found == runs
    assert min(calls[-1]) - pump_bench.TOLERANCE_PS <= root <= max(calls[-1]) + pump_bench.TOLERANCE_PS
    if runs > 2:
        assert not min(calls[1]) - pump_bench.TOLERANCE_PS <= root <= max(calls[1]) + pump_bench.TOLERANCE_PS


def test_search_handles_a_steeper_slope_near_the_root():
    # twice the sweep's slope within a few ps of the root, as a detector can give
    root = -7.1

    def charge(asked):
        shown = np.asarray(asked, dtype=float)
        return shown, 3.5e-6 * (shown - root) * (1 + np.exp(-((shown - root) / 6) ** 2))

    offset, _, runs = pump_bench.zero_charge_offset(charge, tolerance=0.1)
    assert offset == pytest.approx(root, abs=0.1)
    assert runs <= pump_bench.MOST_RUNS


def test_search_keeps_the_sweep_slope_when_close_points_disagree():
    # noise on the spread's cycles tilts their own line backwards; the sweep's slope must stand in
    root = 2.0

    def charge(asked):
        shown = np.asarray(asked, dtype=float)
        noise = np.array([4e-6, 0.0, -4e-6]) if len(asked) == 3 else 0.0
        return shown, 3e-6 * (shown - root) + noise

    offset, slope, _ = pump_bench.zero_charge_offset(charge)
    assert slope == pytest.approx(3e-6)
    assert offset == pytest.approx(root, abs=0.5)


def test_search_shrugs_off_one_stray_cycle():
    # the middle cycle of each spread reads 9 uV high, as a cycle caught in a new step pattern can
    root = 10.0

    def charge(asked):
        shown = np.asarray(asked, dtype=float)
        stray = np.array([0.0, 9e-6, 0.0]) if len(asked) == len(pump_bench.SPREAD_PS) else 0.0
        return shown, 3e-6 * (shown - root) + stray

    offset, _, _ = pump_bench.zero_charge_offset(charge)
    assert offset == pytest.approx(root, abs=1e-6)


def test_search_refuses_wrong_sense():
    with pytest.raises(RuntimeError, match="sense"):
        pump_bench.zero_charge_offset(lambda asked: (asked, [-1e-6 * offset for offset in asked]))


def test_search_raises_when_it_does_not_converge():
    # runs that disagree with the sweep keep the root moving
    state = {"calls": 0}

    def charge(asked):
        state["calls"] += 1
        if len(asked) == len(pump_bench.OPENING_PS):
            return asked, [1e-6 * offset for offset in asked]
        return asked, [5e-5 * (-1) ** state["calls"]] * len(asked)

    with pytest.raises(RuntimeError, match="did not converge"):
        pump_bench.zero_charge_offset(charge)


OPENING = len(pump_bench.OPENING_PS)


@pytest.mark.parametrize("garbled", [
    ([0.0] * OPENING, [float("nan")] * OPENING),
    ([0.0, 1.0], [1.0, 2.0]),
    ([float("nan")] * OPENING, [1e-6] * OPENING),
    (["x"] * OPENING, [1e-6] * OPENING),
    ([1e-6] * OPENING,),
])
def test_search_refuses_garbled_charge(garbled):
    with pytest.raises(ValueError):
        pump_bench.zero_charge_offset(lambda asked: garbled)


# Figures taken to the root

def test_value_at_follows_a_line_in_both_orders():
    pins = [8.0, 10.0, 12.0]
    values = [1.0, 2.0, 3.0]
    assert pump_bench.value_at(pins, values, 9.0) == pytest.approx(1.5)
    assert pump_bench.value_at(pins[::-1], values[::-1], 9.0) == pytest.approx(1.5)
    assert pump_bench.value_at(pins, values[::-1], 9.0) == pytest.approx(2.5)


def test_median_line_ignores_one_stray_cycle():
    pins = [8.0, 10.0, 12.0]
    values = [-6.0, 9.0, 6.0]
    slope, intercept = pump_bench.median_line(pins, values)
    assert slope == pytest.approx(3.0)
    assert intercept == pytest.approx(-30.0)
    assert pump_bench.median_line(pins, values, 2.0) == pytest.approx((2.0, -18.0))


def test_value_at_takes_complex_phasors():
    found = pump_bench.value_at([0.0, 2.0], [1e-3 + 1e-3j, 3e-3 - 1e-3j], 0.5)
    assert found == pytest.approx(1.5e-3 + 0.5e-3j)


def test_value_at_averages_where_the_pins_coincide():
    assert pump_bench.value_at([5.0, 5.0], [1.0, 3.0], 9.0) == pytest.approx(2.0)


@pytest.mark.parametrize("pins, values, offset", [
    ([1.0, 2.0], [1.0], 1.5),
    ([], [], 1.0),
    ([1.0, float("nan")], [1.0, 2.0], 1.5),
    ([1.0, 2.0], [1.0, 2.0], float("nan")),
])
def test_value_at_refuses_garbled_input(pins, values, offset):
    with pytest.raises(ValueError):
        pump_bench.value_at(pins, values, offset)


# Band search

TT_BANDS = [830e6, 775.9e6, 735e6, 700e6, 584e6, 539e6, 501e6, 468e6, 439e6, 413e6, 390e6, 370e6, 351e6, 334e6,
            319e6, 305e6]


def band_runs(table):
    calls = []

    def frequencies(bands):
        calls.append(list(bands))
        return [table[band] for band in bands]

    return frequencies, calls


@pytest.mark.parametrize("target, start", [(800e6, 1), (810e6, 1), (700e6, 1), (500e6, 1), (320e6, 14), (900e6, 5),
                                           (300e6, 12), (760e6, 2)])
def test_band_search_agrees_with_the_full_sweep(target, start):
    frequencies, calls = band_runs(TT_BANDS)
    band, known = pump_bench.find_band(frequencies, target, start)
    assert band == pump_bench.pick_band(TT_BANDS, target)
    assert all(known[run] == TT_BANDS[run] for run in known)
    assert sum(len(call) for call in calls) < len(TT_BANDS)


def test_band_search_runs_three_bands_at_tt():
    frequencies, calls = band_runs(TT_BANDS)
    assert pump_bench.find_band(frequencies)[0] == 1
    assert calls == [[0, 1, 2]]


def test_band_search_steps_up_and_down():
    # fast corner: 800 MHz lies between bands 3 and 4
    fast = [f * 1.16 for f in TT_BANDS]
    frequencies, calls = band_runs(fast)
    assert pump_bench.find_band(frequencies)[0] == pump_bench.pick_band(fast)
    assert calls == [[0, 1, 2], [3], [4]]

    # slow corner: band 0 is the fastest there is
    slow = [f * 0.85 for f in TT_BANDS]
    frequencies, calls = band_runs(slow)
    assert pump_bench.find_band(frequencies)[0] == 0
    assert calls == [[0, 1, 2]]


def test_band_search_refuses_a_ring_that_does_not_slow_down():
    table = list(TT_BANDS)
    table[0], table[2] = table[2], table[0]
    frequencies, _ = band_runs(table)
    with pytest.raises(RuntimeError, match="slow down"):
        pump_bench.find_band(frequencies)


@pytest.mark.parametrize("garbled", [[float("nan")] * 3, [800e6, 700e6], [800e6, -1.0, 600e6]])
def test_band_search_refuses_garbled_frequencies(garbled):
    with pytest.raises(ValueError):
        pump_bench.find_band(lambda bands: garbled)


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


def test_runs_settle_at_the_middle_offset():
    cycles = pump_bench.cycle_offsets([4.0, -4.0, 0.0])
    assert cycles == [0.0] * pump_bench.SETTLE_CYCLES + [4.0, -4.0, 0.0]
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


# Pump codes from the row's at

def test_codes_default_to_eight_and_eight(monkeypatch):
    print("checking the codes with no SIGNOFF_PCODE or SIGNOFF_ICODE")
    monkeypatch.delenv("SIGNOFF_PCODE", raising=False)
    monkeypatch.delenv("SIGNOFF_ICODE", raising=False)
    assert pump_bench.code_setting("pcode", pump_bench.PCODE) == 8
    assert pump_bench.code_setting("icode", pump_bench.ICODE) == 8


@pytest.mark.parametrize("pcode, icode", [("6", "3"), ("11.0", "0"), ("15", "8")])
def test_codes_from_the_environment(monkeypatch, pcode, icode):
    print(f"checking PCODE {pcode} and ICODE {icode} passed by signoff")
    monkeypatch.setenv("SIGNOFF_PCODE", pcode)
    monkeypatch.setenv("SIGNOFF_ICODE", icode)
    assert pump_bench.code_setting("pcode", 8) == int(float(pcode))
    assert pump_bench.code_setting("icode", 8) == int(float(icode))


@pytest.mark.parametrize("bad", ["16", "-1", "3.5", "six", "", "nan", "inf"])
def test_bad_code_raises(monkeypatch, bad):
    print(f"checking a code of {bad!r}")
    monkeypatch.setenv("SIGNOFF_ICODE", bad)
    with pytest.raises(ValueError, match="icode"):
        pump_bench.code_setting("icode", 8)


def code_levels(deck, prefix):
    """The code that a pump deck's static bit sources set, from their DC levels."""
    code = 0
    for bit in range(4):
        line = next(line for line in deck.split("\n") if line.startswith(f"v{prefix}{bit} "))
        code |= (line.split()[-1] == "{vdd}") << bit
    return code


@pytest.mark.parametrize("pcode, icode", [(6, 3), (3, 6), (8, 11)])
def test_pump_deck_sets_each_pump_code(monkeypatch, pcode, icode):
    print(f"checking the pump deck at PCODE {pcode} and ICODE {icode}")
    monkeypatch.setattr(pump_bench, "kit_cells_missing", lambda netlist: "")
    deck = pump_bench.pump_deck("header.spice", "cells.spice", 0.85, [0.0, 1.0], 0.0, pcode, icode)
    assert code_levels(deck, "pcode") == pcode
    assert code_levels(deck, "icode") == icode
    assert re.search(r"(?m)^xpump_p .* pcode3 pcode2 pcode1 pcode0 ", deck)
    assert re.search(r"(?m)^xpump_i vdd_pump_i vss up upb dn dnb tie_lo tie_lo tie_lo tie_lo icode3 icode2 icode1 icode0 "
                     r"iiu vmid vi vilo vihi pump_i$", deck)
