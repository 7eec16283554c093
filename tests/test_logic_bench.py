"""Logic bench measurement tests"""

import math

import numpy as np
import pytest

from lyncet import calibrate, logic_bench, model

FREF = model.FREF


def linear_parameters(slope_per_v=0.5, ci_f=20e-12):
    """A ring whose every band tunes linearly in VI, so its gains are known by hand."""
    vi = np.linspace(0.45, 1.25, 9)
    vp = np.array([-0.2, 0.0, 0.2])
    grid = np.zeros((16, vi.size, vp.size))
    for band in range(16):
        centre = 800e6 / (1 + 0.1 * band)
        for i, level in enumerate(vi):
            for j, offset in enumerate(vp):
                grid[band, i, j] = centre * (1 + slope_per_v * (level - 0.85)) * (1 + 1.5 * offset)
    pumps = model.Pumps.geometric(120e-6, 30e-6, 1600.0, 3.3e-12, ci_f)
    return model.Parameters(model.TuningTable(vi, vp, grid), pumps)


def test_entry_word_decodes_every_field():
    word = (1 << 18) | ((-3 & 63) << 12) | (5 << 8) | (9 << 4) | 12
    entry = logic_bench.decode_entry(24, word)
    assert (entry.ratio, entry.band, entry.pcode, entry.icode, entry.kick, entry.valid) == (24, 5, 9, 12, -3, True)
    entry = logic_bench.decode_entry(17, (23 << 12) | 3)
    assert (entry.kick, entry.valid, entry.icode) == (23, False, 3)
    entry = logic_bench.decode_entry(31, (1 << 18) | ((-17 & 63) << 12))
    assert (entry.kick, entry.valid, entry.band) == (-17, True, 0)


def test_ideal_codes_by_hand():
    parameters = linear_parameters(ci_f=13e-12)
    entry = calibrate.Entry(32, 0, 8, 8, 0, True)
    (pcode, icode), kick, lock = logic_bench.ideal_codes(parameters, entry)
    assert lock == pytest.approx(0.85, abs=1e-6)
    kvi, kvp = 800e6 * 0.5, 800e6 * 1.5
    omega = 2 * math.pi * calibrate.TARGET_FC_HZ
    pcode_by_hand = math.log(omega * 32 / (kvp * 1600.0 * 120e-6)) / math.log(1.074)
    chosen = kvp * 120e-6 * 1.074 ** 8 * 1600.0 / 32
    wanted = chosen ** 2 * 32 / calibrate.TARGET_RATIO_CZ
    icode_by_hand = math.log(wanted * 13e-12 / (kvi * 30e-6)) / math.log(1.074)
    print(f"ideal PCODE {pcode:.3f} ({pcode_by_hand:.3f}), ICODE {icode:.3f} ({icode_by_hand:.3f})")
    assert pcode == pytest.approx(pcode_by_hand, abs=1e-6)
    assert icode == pytest.approx(icode_by_hand, abs=1e-6)
    assert kick == pytest.approx(0.0, abs=1e-6)

    # twice Ci wants about ten codes more ICODE and the same PCODE
    (doubled, more), _, _ = logic_bench.ideal_codes(linear_parameters(ci_f=26e-12), entry)
    assert doubled == pytest.approx(pcode)
    assert more - icode == pytest.approx(math.log(2) / math.log(1.074))


def test_ideal_icode_follows_the_chosen_pcode():
    # one PCODE step more asks for two ICODE steps more, since the integral gain goes with the square
    parameters = linear_parameters()
    (_, low), _, _ = logic_bench.ideal_codes(parameters, calibrate.Entry(30, 0, 6, 8, 0, True))
    (_, high), _, _ = logic_bench.ideal_codes(parameters, calibrate.Entry(30, 0, 7, 8, 0, True))
    assert high - low == pytest.approx(2.0)


def test_ideal_kick_sign_and_size():
    parameters = linear_parameters()
    entry = calibrate.Entry(31, 0, 8, 8, 0, True)
    _, kick, lock = logic_bench.ideal_codes(parameters, entry)
    by_hand = (lock - 0.85) * 20e-12 / (30e-6 * 1.074 ** 8 * calibrate.HALF)
    assert lock < 0.85 and kick == pytest.approx(by_hand) and kick < -1


def test_fractional_code_between_and_beyond_the_codes():
    currents = 10e-6 * 1.1 ** np.arange(16)
    assert logic_bench.fractional_code(currents, 10e-6 * 1.1 ** 4.5) == pytest.approx(4.5)
    assert logic_bench.fractional_code(currents, 10e-6 / 1.1) == pytest.approx(-1.0)
    assert logic_bench.fractional_code(currents, 10e-6 * 1.1 ** 16.25) == pytest.approx(16.25)
    uneven = currents.copy()
    uneven[5] = uneven[4]
    with pytest.raises(ValueError):
        logic_bench.fractional_code(uneven, 20e-6)
    with pytest.raises(ValueError):
        logic_bench.fractional_code(currents[:15], 20e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_r3_takes_the_least_margin(order):
    search = {20: 500e6, 21: 525e6}
    after = {20: 510e6, 21: 560e6}
    keys = sorted(after, reverse=order < 0)
    ratio, margin, _, _ = logic_bench.r3_worst(search, {key: after[key] for key in keys}, 0.05)
    assert ratio == 21
    assert margin == pytest.approx(525e6 * 1.05 - 560e6)


def test_r3_uses_the_target_when_higher():
    ratio, margin, _, _ = logic_bench.r3_worst({32: 700e6}, {32: 820e6}, 0.05)
    assert margin == pytest.approx(800e6 * 1.05 - 820e6)


def test_r3_without_figures_fails():
    with pytest.raises(ValueError):
        logic_bench.r3_worst({}, {}, 0.05)
    with pytest.raises(ValueError):
        logic_bench.r3_worst({}, {20: 500e6}, 0.05)


def test_r1_flags_the_farther_band():
    parameters = linear_parameters()
    target = 30 * FREF
    errors = [calibrate.band_error(parameters.table.frequency(band, 0.85), target) for band in range(16)]
    nearest = errors.index(min(errors))
    good = calibrate.CodeTable({30: calibrate.Entry(30, nearest, 8, 8, 0, True)})
    bad = calibrate.CodeTable({30: calibrate.Entry(30, nearest + 2, 8, 8, 0, True)})
    assert logic_bench.r1_misses(parameters, good) == []
    assert len(logic_bench.r1_misses(parameters, bad)) == 1


@pytest.mark.parametrize("band, missed", [(1, True), (2, False), (3, True)])
def test_r1_weighs_the_faster_band(band, missed):
    # at the preset band 1 runs at 727.3 MHz, 27.3 above 700 MHz, and band 2 at 666.7 MHz, 33.3 below: the
    # plain nearer band is 1, and the neighbour step, which weighs an excess four times, keeps 2
    parameters = linear_parameters()
    table = calibrate.CodeTable({28: calibrate.Entry(28, band, 8, 8, 0, True)})
    assert bool(logic_bench.r1_misses(parameters, table)) == missed


def fitting_entry(parameters, ratio=32):
    """An entry whose PCODE is the nearest to its ideal and whose ICODE is the nearest for that PCODE."""
    (pcode, _), _, _ = logic_bench.ideal_codes(parameters, calibrate.Entry(ratio, 0, 0, 0, 0, True))
    entry = calibrate.Entry(ratio, 0, round(pcode), 0, 0, True)
    (_, icode), _, _ = logic_bench.ideal_codes(parameters, entry)
    entry.icode = round(icode)
    return entry


@pytest.mark.parametrize("field, offset, missed", [("pcode", 0, False), ("pcode", 2, True), ("pcode", -2, True),
                                                   ("icode", 2, True), ("icode", -2, True), ("kick", 2, True)])
def test_p2_flags_two_codes_off(field, offset, missed):
    parameters = linear_parameters()
    entry = fitting_entry(parameters)
    print(f"fitting entry {entry}")
    if field == "pcode":
        # keep ICODE right for the moved PCODE, so that PCODE alone is off
        entry.pcode += offset
        (_, icode), _, _ = logic_bench.ideal_codes(parameters, entry)
        entry.icode = round(icode)
    else:
        setattr(entry, field, getattr(entry, field) + offset)
    misses, rows = logic_bench.p2_misses(parameters, calibrate.CodeTable({32: entry}))
    assert len(rows) == 1 and rows[0].startswith("32: PCODE")
    assert bool(misses) == missed


def test_p2_leaves_kick_out_when_asked():
    parameters = linear_parameters()
    entry = fitting_entry(parameters)
    entry.kick += 3
    table = calibrate.CodeTable({32: entry})
    assert len(logic_bench.p2_misses(parameters, table)[0]) == 1
    assert logic_bench.p2_misses(parameters, table, kick=False)[0] == []


def test_pinned_band_cannot_go_slower():
    table = linear_parameters().table
    floor = 1.027 * 16 * FREF
    pinned = logic_bench.pinned_table(table, 10, floor)
    assert pinned.frequency(10, 0.2) == pytest.approx(floor)
    assert pinned.frequency(10, -3.0) == pytest.approx(floor)
    assert pinned.frequency(10, 0.2, 0.2) == pytest.approx(floor * 1.3)
    assert pinned.frequency(10, 1.25) == pytest.approx(max(table.frequency(10, 1.25), floor))
    assert pinned.frequency(3, 1.0) == pytest.approx(table.frequency(3, 1.0))


def test_hole_leaves_no_band_at_its_ratio():
    table = logic_bench.hole_table(18)
    target = 18 * FREF
    covering = [band for band in range(16) if table.frequency(band, 0.45) <= target <= table.frequency(band, 1.25)]
    assert covering == []
    neighbours = [band for band in range(16) if table.frequency(band, 0.5) <= 17 * FREF <= table.frequency(band, 1.2)]
    assert neighbours


def test_calibration_bound_covers_the_longest_searches():
    per_ratio = logic_bench.calibration_cycles(range(16, 17)) - logic_bench.calibration_cycles(range(16, 16))
    # 5 band windows, 46 kick trials, 3 gain windows, 12 integral parts, the pick pause and 3 flag reads
    by_hand = 5 * 137 + 46 * 153 + 3 * 537 + 12 * 281 + 16 + 3 * 21
    assert per_ratio == by_hand


# Pumps of each corner

def test_corner_pumps_are_their_own_recorded_ones():
    typical, slow = logic_bench.pumps("tt"), logic_bench.pumps("ss_hot")
    recorded = model.Pumps.read_csv(logic_bench.CASES_DIR / "pumps_ss_hot.csv")
    assert slow.ip(0) == pytest.approx(recorded.ip(0))
    assert slow.ci_f == pytest.approx(recorded.ci_f)
    assert slow.ip(0) < typical.ip(0) and slow.ii(0) < typical.ii(0)


def test_case_leakage_adds_to_the_recorded_one():
    recorded = logic_bench.pumps("ss_hot").leakage_a
    assert logic_bench.pumps("ss_hot", 67e-9).leakage_a == pytest.approx(recorded + 67e-9)
    assert logic_bench.pumps("ss_hot", -22e-9).leakage_a == pytest.approx(recorded - 22e-9)


def test_missing_corner_pumps_fail():
    with pytest.raises((FileNotFoundError, ValueError)):
        logic_bench.pumps("tt_missing")


def test_drawn_steps_alternate_within_3_to_11_percent():
    steps = np.array(logic_bench.DRAWN_P_STEPS)
    assert steps.size == 15 and steps.min() >= 0.03 and steps.max() <= 0.11
    assert np.all(np.sign(np.diff(steps)) == np.tile([-1, 1], 7))
    drawn = logic_bench.parameters("tt", pump_p="drawn").pumps
    recorded = logic_bench.pumps("tt")
    assert drawn.ip(0) == pytest.approx(recorded.ip(0))
    assert drawn.ip(1) / drawn.ip(0) == pytest.approx(1 + steps[0])
    assert drawn.ip(15) / drawn.ip(14) == pytest.approx(1 + steps[14])
    assert np.array_equal(drawn.integral_a, recorded.integral_a)


def test_stepped_pumps_refuse_bad_steps():
    pumps = logic_bench.pumps("tt")
    with pytest.raises(ValueError):
        logic_bench.stepped_pumps(pumps, (0.05,) * 14)
    with pytest.raises(ValueError):
        logic_bench.stepped_pumps(pumps, (0.05,) * 14 + (-0.01,))
    with pytest.raises(ValueError):
        logic_bench.parameters("tt", pump_p="repaired")


# VI flags and windows

LIMITS_TEXT = """
[[corner]]
name = "tt"
vdd = 1.8

[[corner]]
name = "ss_hot"
vdd = 1.71
"""


def test_corner_supply_read_and_missing(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS_TEXT)
    assert logic_bench.corner_supply("ss_hot", path) == pytest.approx(1.71)
    assert logic_bench.corner_supply("tt", path) == pytest.approx(1.8)
    with pytest.raises(ValueError):
        logic_bench.corner_supply("ff_cold", path)
    path.write_text(LIMITS_TEXT.replace("1.71", '"low"'))
    with pytest.raises(ValueError):
        logic_bench.corner_supply("ss_hot", path)
    with pytest.raises(FileNotFoundError):
        logic_bench.corner_supply("tt", tmp_path / "missing.toml")


def test_case_flags_follow_the_supply():
    slow = logic_bench.parameters("ss_hot")
    fast = logic_bench.parameters("ff_cold")
    assert (slow.vi_low, slow.vi_high) == pytest.approx((0.4275, 1.1875))
    assert (fast.vi_low, fast.vi_high) == pytest.approx((0.4725, 1.3125))
    assert logic_bench.lock_bounds(slow) == pytest.approx((0.5, 1.1375))
    assert logic_bench.lock_bounds(fast) == pytest.approx((0.5225, 1.2))


@pytest.mark.parametrize("flag, missed", [(0.88, True), (0.95, False)])
def test_r1_flags_a_lock_point_near_vihi(flag, missed):
    parameters = linear_parameters()
    parameters.vi_high = flag
    table = calibrate.CodeTable({32: calibrate.Entry(32, 0, 8, 8, 0, True)})
    assert parameters.table.lock_vi(0, 32 * FREF) == pytest.approx(0.85)
    assert bool(logic_bench.r1_misses(parameters, table)) == missed


def test_near_flag_table_puts_the_lock_point_there():
    table = logic_bench.ring_table("ss_hot")[0]
    moved = logic_bench.near_flag_table(table, 32, 1.16)
    assert moved.lock_vi(0, 32 * FREF) == pytest.approx(1.16, abs=1e-6)
    assert moved.frequency(3, 0.85) == table.frequency(3, 0.85)
    parameters = logic_bench.parameters("ss_hot", table="near_flag32")
    assert parameters.table.lock_vi(0, 32 * FREF) == pytest.approx(logic_bench.NEAR_FLAG_VI, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_window_margins_take_the_nearer_flag(order):
    parameters = linear_parameters()
    parameters.vi_low, parameters.vi_high = 0.45, 1.25
    entries = {30: calibrate.Entry(30, 0, 8, 8, 0, True), 31: calibrate.Entry(31, 0, 8, 8, 0, True),
               32: calibrate.Entry(32, 0, 8, 8, 0, False)}
    extremes = {30: (0.48, 0.9), 31: (0.85, 1.21), 32: (0.85, 1.30)}
    table = calibrate.CodeTable({ratio: entries[ratio] for ratio in sorted(entries, reverse=order < 0)})
    margins, misses = logic_bench.window_margins(parameters, table, extremes)
    assert margins == pytest.approx({30: 0.03, 31: 0.04, 32: -0.05})
    assert [miss.split(":")[0] for miss in misses] == ["30", "31"]


def test_window_margins_without_windows_fail():
    parameters = linear_parameters()
    table = calibrate.CodeTable({30: calibrate.Entry(30, 0, 8, 8, 0, True)})
    with pytest.raises(ValueError):
        logic_bench.window_margins(parameters, table, {})
    with pytest.raises(ValueError):
        logic_bench.window_margins(parameters, table, {30: (math.inf, -math.inf)})


# Pins into the model

class Pin:
    def __init__(self, value):
        self.value = value


class Pins:
    def __init__(self, **levels):
        pins = dict(band=3, pfden=1, rstb=1, divn=6, divk=2, pcode=5, icode=7, fup=0, fdn=0, kup=0, kdn=0, hold=0,
                    flagm=0)
        pins.update(levels)
        for name, value in pins.items():
            setattr(self, name, Pin(value))


@pytest.mark.parametrize("levels, force, kick, flagm", [({}, 0, 0, False), ({"fup": 1}, 1, 0, False),
                                                        ({"fdn": 1}, -1, 0, False), ({"kup": 1}, 0, 1, False),
                                                        ({"kdn": 1}, 0, -1, False), ({"flagm": 1}, 0, 0, True)])
def test_harness_maps_force_to_pump_p_and_kick_to_pump_i(levels, force, kick, flagm):
    from lyncet import logic_tests

    harness = logic_tests.Harness(Pins(**levels), linear_parameters())
    controls = harness.controls(True)
    assert (controls.force, controls.kick, controls.flagm) == (force, kick, flagm)
    assert (controls.ratio, controls.band, controls.pcode, controls.icode) == (30, 3, 5, 7)
    assert all(name in logic_tests.OUTPUTS for name in ("kup", "kdn", "flagm"))


def test_p2_misses_a_ratio_without_a_lock_point():
    parameters = linear_parameters()
    table = calibrate.CodeTable({32: calibrate.Entry(32, 15, 8, 8, 0, True)})
    assert math.isnan(parameters.table.lock_vi(15, 32 * FREF))
    misses, _ = logic_bench.p2_misses(parameters, table)
    assert len(misses) == 1 and "nan" in misses[0]
