"""Waveform measurement tests"""

import math

import numpy as np
import pytest

from lyncet.measure import (average_power, crossings, fourier_component, frequency, periods, phase_errors,
                            spur_dbc)

REF_PERIOD = 40e-9


def uneven_grid(stop, step, seed=1):
    """Time points from 0 to stop with steps spread between 0.2 and 1.8 times step."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.2, 1.8, int(1.2 * stop / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def sine(time, frequency_hz, amplitude=1.0, phase=0.0):
    return amplitude * np.sin(2 * np.pi * frequency_hz * time + phase)


GARBLED = {
    "empty": ([], []),
    "one point": ([0.0], [1.0]),
    "nan value": ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0]),
    "nan time": ([0.0, math.nan, 2.0], [0.0, 1.0, 0.0]),
    "falling time": ([0.0, 2.0, 1.0, 3.0], [0.0, 1.0, 0.0, 1.0]),
    "one time only": ([1.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    "unequal lengths": ([0.0, 1.0, 2.0], [0.0, 1.0]),
}

BAD_EDGES = {
    "empty": [],
    "nan": [0.0, math.nan, 2.0],
    "falling": [0.0, 2.0, 1.0],
    "two dimensions": [[0.0, 1.0], [2.0, 3.0]],
}


# Crossings

def test_crossings_of_a_ramp_are_exact():
    time = np.array([0.0, 1e-9, 3e-9, 4e-9, 6e-9])
    value = np.array([0.0, 1.0, 1.0, 0.0, 1.8])
    assert crossings(time, value, 0.9, 1) == pytest.approx([0.9e-9, 5e-9], abs=1e-15)
    assert crossings(time, value, 0.9, -1) == pytest.approx([3.1e-9], abs=1e-15)


def test_crossings_of_a_sine_separate_rising_from_falling():
    time = uneven_grid(50e-9, 20e-12)
    value = 0.9 - 0.9 * np.cos(2 * np.pi * 100e6 * time)
    rising = crossings(time, value, 0.9, 1)
    falling = crossings(time, value, 0.9, -1)
    assert rising == pytest.approx([2.5e-9, 12.5e-9, 22.5e-9, 32.5e-9, 42.5e-9], abs=0.5e-12)
    assert falling == pytest.approx([7.5e-9, 17.5e-9, 27.5e-9, 37.5e-9, 47.5e-9], abs=0.5e-12)


@pytest.mark.parametrize("case", GARBLED)
def test_crossings_reject_garbled_waveforms(case):
    time, value = GARBLED[case]
    with pytest.raises(ValueError):
        crossings(time, value, 0.5, 1)


def test_crossings_take_the_later_value_at_a_repeated_time():
    # ngspice repeats a time point at each breakpoint
    time = np.array([0.0, 1e-9, 1e-9, 2e-9])
    value = np.array([0.0, 0.2, 1.0, 1.8])
    assert crossings(time, value, 0.9, 1) == pytest.approx([0.9e-9], abs=1e-15)
    assert crossings(time, value, 0.9, -1).size == 0


def test_crossings_reject_a_bad_direction():
    with pytest.raises(ValueError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, 0)


# Periods and frequency

def test_periods_keep_their_order():
    assert periods([1e-9, 11e-9, 31e-9]) == pytest.approx([10e-9, 20e-9])
    assert periods([1e-9, 21e-9, 31e-9]) == pytest.approx([20e-9, 10e-9])


@pytest.mark.parametrize("case", list(BAD_EDGES) + ["one edge"])
def test_periods_reject_bad_edges(case):
    edges = BAD_EDGES.get(case, [1e-9])
    with pytest.raises(ValueError):
        periods(edges)


def test_frequency_of_a_sine_on_an_uneven_grid():
    time = uneven_grid(200e-9, 25e-12)
    value = 0.9 + sine(time, 100e6, 0.9, 0.3)
    assert frequency(time, value, 0.9) == pytest.approx(100e6, rel=1e-5)


def test_frequency_skips_the_start():
    time = uneven_grid(400e-9, 25e-12)

    # sweep the phase at 50 MHz for 100 ns, then at 200 MHz
    early = 2 * np.pi * 50e6 * time
    late = 2 * np.pi * (50e6 * 100e-9 + 200e6 * (time - 100e-9))
    value = np.sin(np.where(time < 100e-9, early, late) + 0.1)
    assert frequency(time, value, 0.0, skip=110e-9) == pytest.approx(200e6, rel=1e-4)
    assert frequency(time, value, 0.0) < 190e6

    # count the skip from the first sample, not from zero
    assert frequency(time + 1e-6, value, 0.0, skip=110e-9) == pytest.approx(200e6, rel=1e-4)


def test_frequency_needs_three_edges():
    time = uneven_grid(35e-9, 25e-12)
    value = sine(time, 100e6, 1.0, 0.1)
    assert frequency(time, value, 0.0) == pytest.approx(100e6, rel=1e-4)
    with pytest.raises(ValueError):
        frequency(time, value, 0.0, skip=10e-9)
    with pytest.raises(ValueError):
        frequency(time, np.zeros_like(time), 0.5)
    with pytest.raises(ValueError):
        frequency(time, value, 0.0, skip=-1e-9)


@pytest.mark.parametrize("case", GARBLED)
def test_frequency_rejects_garbled_waveforms(case):
    time, value = GARBLED[case]
    with pytest.raises(ValueError):
        frequency(time, value, 0.5)


# Phase errors

def reference(cycles=10, start=20e-9):
    return start + REF_PERIOD * np.arange(cycles)


def test_late_feedback_gives_a_positive_error():
    ref = reference()
    times, errors = phase_errors(ref, ref + 300e-12)
    assert times == pytest.approx(ref)
    assert errors == pytest.approx(np.full(ref.size, 300e-12), abs=1e-15)


def test_early_feedback_gives_a_negative_error():
    ref = reference()
    _, errors = phase_errors(ref, ref - 300e-12)
    assert errors == pytest.approx(np.full(ref.size, -300e-12), abs=1e-15)

    # swap the inputs
    _, swapped = phase_errors(ref - 300e-12, ref)
    assert swapped == pytest.approx(np.full(ref.size, 300e-12), abs=1e-15)


def test_errors_follow_each_cycle():
    ref = reference(4)
    lags = np.array([4e-9, 1e-9, -0.5e-9, 20e-12])
    _, errors = phase_errors(ref, ref + lags)
    assert errors == pytest.approx(lags, abs=1e-15)
    _, errors = phase_errors(ref, ref + lags[::-1])
    assert errors == pytest.approx(lags[::-1], abs=1e-15)


def test_a_missing_feedback_edge_gives_nan_in_its_cycle_only():
    ref = reference()
    fb = np.delete(ref + 300e-12, 4)
    _, errors = phase_errors(ref, fb)
    assert math.isnan(errors[4])
    assert np.delete(errors, 4) == pytest.approx(np.full(ref.size - 1, 300e-12), abs=1e-15)


def test_an_extra_feedback_edge_gives_nan_in_its_cycle_only():
    ref = reference()
    fb = np.sort(np.append(ref + 300e-12, ref[6] + 9e-9))
    _, errors = phase_errors(ref, fb)
    assert math.isnan(errors[6])
    assert np.delete(errors, 6) == pytest.approx(np.full(ref.size - 1, 300e-12), abs=1e-15)


def test_a_feedback_edge_pairs_with_the_nearer_reference_edge():
    ref = reference(3)

    # put one edge 21 ns after the first REF edge, so 19 ns before the second
    _, errors = phase_errors(ref, [ref[0] + 21e-9])
    assert math.isnan(errors[0]) and math.isnan(errors[2])
    assert errors[1] == pytest.approx(-19e-9, abs=1e-15)


def test_outer_edges_pair_within_half_a_period_only():
    ref = reference(3)
    _, errors = phase_errors(ref, [ref[0] - 19e-9, ref[2] + 19e-9])
    assert errors == pytest.approx([-19e-9, math.nan, 19e-9], abs=1e-15, nan_ok=True)
    _, errors = phase_errors(ref, [ref[0] - 21e-9, ref[2] + 21e-9])
    assert np.all(np.isnan(errors))


@pytest.mark.parametrize("case", BAD_EDGES)
def test_phase_errors_reject_bad_edges(case):
    ref = reference()
    with pytest.raises(ValueError):
        phase_errors(BAD_EDGES[case], ref)
    with pytest.raises(ValueError):
        phase_errors(ref, BAD_EDGES[case])


def test_phase_errors_need_two_reference_edges():
    with pytest.raises(ValueError):
        phase_errors([20e-9], [20e-9])


# Fourier component and spur

def test_fourier_component_picks_each_tone():
    time = uneven_grid(260e-9, 40e-12, seed=2)
    value = 0.4 + sine(time, 100e6, 0.3, 0.7) + sine(time, 300e6, 0.1, -1.2)

    # open a window that is no whole number of periods
    start, stop = 13.3e-9, 247.1e-9
    assert fourier_component(time, value, 100e6, start, stop) == pytest.approx(0.3, rel=2e-3)
    assert fourier_component(time, value, 300e6, start, stop) == pytest.approx(0.1, rel=5e-3)
    assert fourier_component(time, value, 200e6, start, stop) < 1e-3


def test_fourier_component_of_a_ripple_at_the_reference():
    time = uneven_grid(1e-6, 100e-12, seed=3)

    # ripple on a control voltage: 2 mV at 25 MHz, 5 mV at 50 MHz, on 0.85 V
    value = 0.85 + sine(time, 25e6, 2e-3, 0.4) + sine(time, 50e6, 5e-3)
    ripple = fourier_component(time, value, 25e6, 200e-9, 1e-6)
    assert ripple == pytest.approx(2e-3, rel=2e-3)
    assert spur_dbc(1.1e9, ripple, 25e6) == pytest.approx(20 * math.log10(1.1e9 * 2e-3 / 50e6), abs=0.02)


def test_fourier_component_rejects_bad_windows():
    time = uneven_grid(100e-9, 50e-12)
    value = sine(time, 100e6)
    for start, stop in [(50e-9, 55e-9), (-1e-9, 50e-9), (50e-9, 120e-9), (60e-9, 40e-9), (math.nan, 50e-9)]:
        with pytest.raises(ValueError):
            fourier_component(time, value, 100e6, start, stop)
    for bad in [0.0, -100e6, math.nan]:
        with pytest.raises(ValueError):
            fourier_component(time, value, bad, 0.0, 90e-9)


@pytest.mark.parametrize("case", GARBLED)
def test_fourier_component_rejects_garbled_waveforms(case):
    time, value = GARBLED[case]
    with pytest.raises(ValueError):
        fourier_component(time, value, 1.0, 0.0, 1.0)


def test_spur_of_a_known_ripple():
    assert spur_dbc(1e9, 1e-3, 25e6) == pytest.approx(-33.979, abs=1e-3)
    assert spur_dbc(2e9, 1e-3, 25e6) == pytest.approx(-27.959, abs=1e-3)
    assert spur_dbc(1e9, 1e-3, 50e6) == pytest.approx(-39.999, abs=1e-3)


@pytest.mark.parametrize("arguments", [(0.0, 1e-3, 25e6), (1e9, 0.0, 25e6), (1e9, -1e-3, 25e6), (1e9, 1e-3, 0.0),
                                       (math.nan, 1e-3, 25e6)])
def test_spur_rejects_bad_arguments(arguments):
    with pytest.raises(ValueError):
        spur_dbc(*arguments)


# Average power

def test_average_power_of_a_ramp_on_an_uneven_grid():
    period = 100e-9
    time = uneven_grid(period, 200e-12, seed=4)
    current = 1e-3 + 2e-3 * time / period
    assert average_power(time, current, 1.8, 0.0, period) == pytest.approx(3.6e-3, rel=1e-9)

    # take a window between samples
    assert average_power(time, current, 1.8, 0.1 * period, 0.4 * period) == pytest.approx(2.7e-3, rel=1e-9)
    assert average_power(time, current, 1.8, 0.6 * period, 0.9 * period) == pytest.approx(4.5e-3, rel=1e-9)


def test_average_power_of_current_pulses():
    time = np.array([0.0, 1e-9, 1.1e-9, 9.9e-9, 10e-9, 40e-9])
    current = np.array([0.0, 0.0, 10e-3, 10e-3, 0.0, 0.0])
    assert average_power(time, current, 1.8, 0.0, 40e-9) == pytest.approx(1.8 * 10e-3 * 8.9e-9 / 40e-9)

    # start the window inside the pulse
    assert average_power(time, current, 1.8, 5e-9, 20e-9) == pytest.approx(1.8 * 10e-3 * 4.95e-9 / 15e-9)


def test_average_power_follows_a_varying_supply():
    time = np.linspace(0.0, 10e-9, 11)
    supply = np.where(time < 5e-9, 1.71, 1.89)
    current = np.full(time.size, 1e-3)
    expected = 1e-3 * (1.71 * 4 + 1.8 + 1.89 * 5) / 10
    assert average_power(time, current, supply, 0.0, 10e-9) == pytest.approx(expected)


def test_average_power_rejects_the_source_sign():
    time = np.linspace(0.0, 10e-9, 11)
    with pytest.raises(ValueError):
        average_power(time, np.full(time.size, -1e-3), 1.8, 0.0, 10e-9)


@pytest.mark.parametrize("case", GARBLED)
def test_average_power_rejects_garbled_waveforms(case):
    time, current = GARBLED[case]
    with pytest.raises(ValueError):
        average_power(time, current, 1.8, 0.0, 1.0)


def test_average_power_rejects_bad_windows():
    time = np.linspace(0.0, 10e-9, 11)
    current = np.full(time.size, 1e-3)
    for start, stop in [(-1e-9, 5e-9), (5e-9, 11e-9), (5e-9, 5e-9), (6e-9, 5e-9)]:
        with pytest.raises(ValueError):
            average_power(time, current, 1.8, start, stop)
    with pytest.raises(ValueError):
        average_power(time, current, math.nan, 0.0, 10e-9)
