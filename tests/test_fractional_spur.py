"""Fractional spurs from the quadrature phases"""

import math

import pytest

from lyncet import fractional_spur

PERIOD = 1.25e-9
TOP = fractional_spur.top_ratio(range(16, 33))


def test_closed_loop_gain_at_its_ends_and_peak():
    print("|H| is 1 far inside the loop, 0 far outside, 0.509 at 6.25 MHz with fc 2.2 MHz and wc/wz 3.2")
    assert fractional_spur.closed_loop_gain(1e4, 2.2e6, 3.2) == pytest.approx(1, abs=1e-3)
    assert fractional_spur.closed_loop_gain(1e9, 2.2e6, 3.2) < 1e-3
    assert fractional_spur.closed_loop_gain(6.25e6, 2.2e6, 3.2) == pytest.approx(0.5086, abs=5e-4)
    assert fractional_spur.largest_gain(6.25e6) == pytest.approx(0.5086, abs=5e-4)
    assert fractional_spur.closed_loop_gain(6.25e6, 1.855e6, 4.85) < 0.45


def test_top_ratio_for_each_k():
    print("ratios 16 to 32: K = 1, 2, 3 are highest at 29, 30, 31")
    assert [TOP(k) for k in (1, 2, 3)] == [29, 30, 31]
    with pytest.raises(ValueError):
        fractional_spur.top_ratio(range(16, 17))(1)


def test_pointer_visits_phases_in_lagging_order():
    print("K = 1 steps X, Y, XB, YB; K = 3 steps backwards; K = 2 takes one of two pairs")
    assert fractional_spur.pointer_sequences(1) == [[0, 1, 2, 3]]
    assert fractional_spur.pointer_sequences(3) == [[0, 3, 2, 1]]
    assert fractional_spur.pointer_sequences(2) == [[0, 2, 0, 2], [1, 3, 1, 3]]
    with pytest.raises(ValueError):
        fractional_spur.pointer_sequences(0)


def test_quarter_rate_cosine_gives_its_amplitude():
    print("errors +10, 0, -10, 0 ps: a 10 ps tone at fref/4, -38.7 dBc on 725 MHz")
    found = fractional_spur.spurs([10e-12, 0, -10e-12, 0], TOP)
    level, frequency = found[1]
    assert frequency == pytest.approx(6.25e6)
    expected = 20 * math.log10(math.pi * 725e6 * 0.5086 * 10e-12)
    assert level == pytest.approx(expected, abs=0.05)
    assert found[3][0] == pytest.approx(expected + 20 * math.log10(31 / 29), abs=0.05)


def test_half_rate_tone_is_not_doubled():
    print("errors +10, 0, -10, 0 ps with K = 2: the pair X, XB alternates by 10 ps at fref/2")
    level, frequency = fractional_spur.spurs([10e-12, 0, -10e-12, 0], TOP)[2]
    assert frequency == pytest.approx(12.5e6)
    gain = fractional_spur.largest_gain(12.5e6)
    assert level == pytest.approx(20 * math.log10(math.pi * 750e6 * gain * 10e-12), abs=0.05)


def test_worst_pair_picked_in_either_order():
    print("K = 2 with the larger alternation on the X/XB pair, then on the Y/YB pair")
    first = fractional_spur.spurs([8e-12, 2e-12, -8e-12, -2e-12], TOP)[2][0]
    second = fractional_spur.spurs([2e-12, 8e-12, -2e-12, -8e-12], TOP)[2][0]
    assert first == pytest.approx(second, abs=1e-9)
    assert first == pytest.approx(20 * math.log10(math.pi * 750e6 * fractional_spur.largest_gain(12.5e6) * 8e-12),
                                  abs=0.05)


def test_phase_errors_wrap_round_the_period():
    print("delays 1240, 5, 1245 and 0 ps of a 1250 ps period lie 0, 15, 5, 10 ps after X")
    delays = dict(x=1240e-12, y=5e-12, xb=1245e-12, yb=0.0)
    errors = fractional_spur.phase_errors(delays, PERIOD)
    assert errors == pytest.approx([-7.5e-12, 7.5e-12, -2.5e-12, 2.5e-12], abs=1e-15)


def test_missing_or_garbled_delays_fail():
    print("three phases, or a delay that is not a number, raise")
    with pytest.raises(ValueError):
        fractional_spur.phase_errors(dict(x=0.0, y=0.0, xb=0.0), PERIOD)
    with pytest.raises(ValueError):
        fractional_spur.phase_errors(dict(x=0.0, y=math.nan, xb=0.0, yb=0.0), PERIOD)
