"""Lock bench preset tests"""

import pytest

from lyncet.lock_bench import bits, lock_point, ratio_codes


def test_ratio_codes_of_the_ends_and_a_phase_step_ratio():
    assert ratio_codes(32) == {"DIVN2": 1, "DIVN1": 1, "DIVN0": 1, "DIVK1": 0, "DIVK0": 0}
    assert ratio_codes(31) == {"DIVN2": 1, "DIVN1": 1, "DIVN0": 0, "DIVK1": 1, "DIVK0": 1}
    assert ratio_codes(16) == {"DIVN2": 0, "DIVN1": 1, "DIVN0": 1, "DIVK1": 0, "DIVK0": 0}
    assert ratio_codes(21) == {"DIVN2": 1, "DIVN1": 0, "DIVN0": 0, "DIVK1": 0, "DIVK0": 1}


@pytest.mark.parametrize("ratio", [15, 33, 0])
def test_ratio_codes_reject_ratios_out_of_range(ratio):
    with pytest.raises(ValueError):
        ratio_codes(ratio)


def test_bits_are_little_endian_by_name():
    assert bits("BAND", 6, 4) == {"BAND0": 0, "BAND1": 1, "BAND2": 1, "BAND3": 0}


def test_lock_point_of_a_straight_tuning_line():
    # 700 MHz at 0.65 V and 440 MHz/V, so 800 MHz needs 0.65 + 100/440 V
    levels = [0.65, 0.85, 1.05]
    frequencies = [700e6 + 440e6 * (level - 0.65) for level in levels]
    vi, slope = lock_point(levels, frequencies, 800e6)
    assert vi == pytest.approx(0.65 + 100 / 440, abs=1e-6)
    assert slope == pytest.approx(440e6, rel=1e-6)


def test_lock_point_below_the_range_comes_out_low():
    vi, _ = lock_point([0.65, 0.85], [700e6, 800e6], 650e6)
    assert vi == pytest.approx(0.55, abs=1e-6)


def test_lock_point_rejects_a_falling_tuning_line():
    with pytest.raises(RuntimeError):
        lock_point([0.65, 0.85, 1.05], [800e6, 750e6, 700e6], 760e6)


@pytest.mark.parametrize("levels, frequencies", [([0.85], [800e6]), ([0.65, 0.85], [700e6, float("nan")]),
                                                 ([0.65, 0.85], [700e6])])
def test_lock_point_rejects_garbled_input(levels, frequencies):
    with pytest.raises(ValueError):
        lock_point(levels, frequencies, 800e6)
