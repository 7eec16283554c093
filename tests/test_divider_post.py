"""Divider post scripts"""

import numpy as np
import pytest

from lyncet import divider_post, divider_startup_post
from lyncet.spice import read_wrdata

PERIOD = 1.25e-9


def test_cycle_lengths_find_a_swallowed_period():
    print("cycle lengths of 17, 18, 19 with one 18 where 19 was loaded")
    lengths = [17, 18, 18, 20]
    rises = 3e-10 + PERIOD * np.concatenate([[0], np.cumsum(lengths)])
    found = divider_post.cycle_lengths(rises + 7e-12 * np.sin(np.arange(len(rises))), PERIOD)
    assert found.tolist() == lengths
    assert divider_post.count_misses(found, [17, 18, 19, 20]) == 1
    assert divider_post.count_misses(found, [17, 18, 18, 20]) == 0


def test_cycle_length_between_periods_is_a_miss():
    print("an FB edge half a period off gives no whole length")
    rises = np.array([0, 16, 32.5, 48.5]) * PERIOD
    found = divider_post.cycle_lengths(rises, PERIOD)
    assert found.tolist() == [16, -1, 16]
    assert divider_post.count_misses(found, [16, 16, 16]) == 1


def test_ratio_from_codes():
    print("DIVN = 5, DIVK = 3 is ratio 27; DIVN = 3, DIVK = 0 is 16")
    time = np.array([0.0, 1e-6])
    high, low = (time, np.array([1.8, 1.8])), (time, np.array([0.0, 0.0]))
    codes = dict(divn2=high, divn1=low, divn0=high, divk1=high, divk0=high)
    assert divider_post.ratio_at(codes, np.array([5e-7]), 0.9).tolist() == [27]
    codes = dict(divn2=low, divn1=high, divn0=high, divk1=low, divk0=low)
    assert divider_post.ratio_at(codes, np.array([5e-7]), 0.9).tolist() == [16]


def sides_of(switches, end=200e-9):
    """Window sides from switches (outgoing, incoming, t0, early, late, select delay), t0 being the incoming clock rise."""
    clocks = {phase: ([], []) for phase in divider_post.PHASES}
    selects = {phase: ([], []) for phase in divider_post.PHASES}
    for outgoing, incoming, t0, early, late, delay in switches:
        clocks[incoming][0].append(t0)
        clocks[outgoing][1].append(t0 + late)
        clocks[outgoing][0].append(t0 + late + 2 * PERIOD)
        selects[incoming][0].append(t0 + delay)
        selects[outgoing][1].append(t0 + early)
    arrays = lambda table: {phase: tuple(np.array(sorted(times)) for times in pair) for phase, pair in table.items()}
    return divider_post.window_sides(arrays(clocks), arrays(selects), 0.0, PERIOD, end)


def test_window_sides_pick_each_smallest_in_either_order():
    print("two switches, early 150/400 ps and late 900/300 ps, in both orders")
    for (early1, late1), (early2, late2) in ([(150e-12, 900e-12), (400e-12, 300e-12)], [(400e-12, 300e-12), (150e-12, 900e-12)]):
        sides = sides_of([("x", "y", 40e-9, early1, late1, -50e-12), ("y", "xb", 80e-9, early2, late2, -50e-12)])
        assert len(sides) == 2
        assert min(side[1] for side in sides) == pytest.approx(150e-12)
        assert min(side[2] for side in sides) == pytest.approx(300e-12)


def test_late_select_moves_the_handover():
    print("a select that rises 200 ps into the window shortens both sides by 200 ps")
    (_, early, late), = sides_of([("x", "y", 40e-9, 500e-12, 1000e-12, 200e-12)])
    assert early == pytest.approx(300e-12)
    assert late == pytest.approx(800e-12)


def test_select_before_window_is_negative():
    print("an outgoing select that falls before the incoming clock rises gives a negative early side")
    (_, early, _), = sides_of([("yb", "x", 40e-9, -120e-12, 900e-12, -50e-12)])
    assert early == pytest.approx(-120e-12)


def test_quadrature_error_from_muxout_delays():
    print("MUXOUT 300, 305, 298, 310 ps after DIVCK from X, Y, XB, YB gives 12 ps")
    clock = PERIOD * np.arange(400) + 1e-10
    order = ["x", "y", "xb", "yb"] * 20
    delays = dict(x=300e-12, y=305e-12, xb=298e-12, yb=310e-12)
    mux = np.array([clock[5 * index] + delays[phase] for index, phase in enumerate(order)])
    found = divider_post.phase_delays(clock, mux, order, PERIOD)
    assert found["yb"] == pytest.approx(310e-12)
    assert divider_post.quadrature_error(found, PERIOD) == pytest.approx(12e-12)


def test_quadrature_error_wraps_round_the_period():
    print("delays of 1245 ps and 5 ps are 10 ps apart, not 1240 ps")
    delays = dict(x=1245e-12, y=5e-12, xb=1245e-12, yb=5e-12)
    assert divider_post.quadrature_error(delays, PERIOD) == pytest.approx(10e-12)
    with pytest.raises(ValueError):
        divider_post.quadrature_error(dict(x=0.0, y=0.0, xb=0.0), PERIOD)


def test_missing_and_garbled_files_raise(tmp_path):
    print("a missing file, a short row and too few edges must raise")
    with pytest.raises(RuntimeError):
        read_wrdata(tmp_path / "divider.dat", divider_post.NAMES)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 0 0 1\n1e-9 0 1e-9 1\n")
    with pytest.raises(RuntimeError):
        read_wrdata(garbled, divider_post.NAMES)
    with pytest.raises(ValueError):
        divider_post.input_period(np.array([1e-9, 2e-9]))
    with pytest.raises(ValueError):
        divider_post.count_misses([16, 17], [16])


def test_post_needs_signoff_folder(monkeypatch):
    print("without SIGNOFF_DIR the script stops with an error")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(RuntimeError, match="SIGNOFF_DIR is not set"):
        divider_post.main()


def test_startup_cycles_until_right():
    print("two wrong cycles then right ones give 2, right from the start gives 0, a dead output gives the whole run")
    rises = PERIOD * np.array([3, 22, 41, 58, 75, 92])
    assert divider_startup_post.cycles_until_right(rises, PERIOD, 17, 0.0, 100 * PERIOD) == 2
    rises = PERIOD * np.array([10, 27, 44, 61, 78])
    assert divider_startup_post.cycles_until_right(rises, PERIOD, 17, 0.0, 90 * PERIOD) == 0
    assert divider_startup_post.cycles_until_right(np.array([]), PERIOD, 17, 0.0, 90 * PERIOD) == 5


def test_startup_late_first_edge_counts_as_a_cycle():
    print("a first FB edge 1.5 cycles after power-up counts one lost cycle")
    rises = PERIOD * np.array([26, 43, 60, 77])
    assert divider_startup_post.cycles_until_right(rises, PERIOD, 17, 0.0, 95 * PERIOD) == 1


def test_startup_unconfirmed_recovery_counts_the_whole_run():
    print("a run that ends before two right cycles follow the last wrong one counts every cycle")
    rises = PERIOD * np.array([3, 20, 41, 58, 80])
    assert divider_startup_post.cycles_until_right(rises, PERIOD, 17, 0.0, 90 * PERIOD) == 5
    rises = PERIOD * np.array([3, 22, 41, 58])
    assert divider_startup_post.cycles_until_right(rises, PERIOD, 17, 0.0, 72 * PERIOD) == 4


def test_startup_short_run_raises():
    print("a run shorter than four cycles of the ratio raises")
    with pytest.raises(ValueError):
        divider_startup_post.cycles_until_right(PERIOD * np.array([3, 20, 37]), PERIOD, 17, 0.0, 67 * PERIOD)


def test_startup_post_needs_its_files(tmp_path, monkeypatch):
    print("an empty run folder, or a gap in the case files, must raise")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(RuntimeError):
        divider_startup_post.main()
    (tmp_path / "divider_startup_2.dat").write_text("0 0\n")
    with pytest.raises(RuntimeError):
        divider_startup_post.main()


def test_startup_post_refuses_a_transient_start(tmp_path, monkeypatch):
    print("a log with ngspice's transient start must raise, since .ic was not applied")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    (tmp_path / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(RuntimeError, match="transient start"):
        divider_startup_post.main()
