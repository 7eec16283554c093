"""Controller calibration tests on a stand-in ring"""

from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from lyncet import calibrate, logic_bench, model

PERIOD = model.PERIOD
CASES = Path(__file__).parent / "cases"


def stand_in(scale=1.0, unit_p=logic_bench.UNIT_P_A):
    """The stand-in ring with pumps whose codes step as the measured weights do."""
    pumps = model.Pumps(unit_p * np.array(calibrate.PCODE_WEIGHTS) / calibrate.WEIGHT_ONE,
                        logic_bench.UNIT_I_A * np.array(calibrate.ICODE_WEIGHTS) / calibrate.WEIGHT_ONE,
                        logic_bench.RP_OHM, logic_bench.CP_F, logic_bench.CI_F)
    return model.Parameters(logic_bench.synthetic_table(scale), pumps)


@pytest.fixture(scope="module")
def typical():
    parameters = stand_in()
    print("calibrating ratios 24 and 25 on the stand-in ring")
    return parameters, calibrate.calibrate(parameters, range(24, 26))


def expected_pcode(parameters, entry):
    """PCODE from the count that FDN at code 0 takes off a 512-cycle window at the ratio's lock point."""
    table, pumps = parameters.table, parameters.pumps
    lock = table.lock_vi(entry.band, entry.ratio * model.FREF)
    drop = table.frequency(entry.band, lock) - table.frequency(entry.band, lock, -pumps.ip(0) * pumps.rp_ohm)
    count = calibrate.GAIN_WINDOW * drop / (entry.ratio * model.FREF)
    return logic_bench.fractional_code(calibrate.PCODE_WEIGHTS, calibrate.PCODE_CENTRE / count * calibrate.WEIGHT_ONE)


@pytest.mark.parametrize("quantity, typed", [("proportional_a", calibrate.PCODE_WEIGHTS),
                                             ("integral_a", calibrate.ICODE_WEIGHTS)])
def test_code_weights_are_the_recorded_pump_currents(quantity, typed):
    corners = [model.Pumps.read_csv(CASES / f"pumps_{corner}.csv") for corner in ("tt", "ss_hot", "ff_cold")]
    shares = np.mean([getattr(pumps, quantity) / getattr(pumps, quantity)[0] for pumps in corners], axis=0)
    recorded = tuple(int(value) for value in np.round(shares * calibrate.WEIGHT_ONE))
    print(f"{quantity}: {recorded}")
    assert typed == recorded


@pytest.mark.parametrize("code", [0, 7, 8, 10, 15])
def test_pcode_bins_sit_on_the_measured_weights(code):
    # the count whose code gives the target gain at that code's measured weight
    count = round(477 * calibrate.WEIGHT_ONE / calibrate.PCODE_WEIGHTS[code])
    assert calibrate.pick_code(count, calibrate.PCODE_EDGES) == (code, True)


def test_pcode_bins_known_counts():
    assert calibrate.pick_code(477, calibrate.PCODE_EDGES) == (0, True)
    assert calibrate.pick_code(243, calibrate.PCODE_EDGES) == (10, True)
    assert calibrate.pick_code(2 * 254, calibrate.PCODE_EDGES)[1] is False
    assert calibrate.pick_code(168, calibrate.PCODE_EDGES)[1] is False
    assert calibrate.pick_code(-5, calibrate.PCODE_EDGES)[1] is False


def test_integral_target_squares_the_weighted_count():
    # 477 counts at PCODE 0 are the target loop gain: G = 477·256, so G² >> 18 = 477² · 256² / 2^18
    assert calibrate.integral_target(477, 0) == (477 * 256) ** 2 >> 18
    assert calibrate.integral_target(2 * 477, 0) == pytest.approx(4 * calibrate.integral_target(477, 0), abs=4)
    assert calibrate.integral_target(477, 8) > 2.9 * calibrate.integral_target(477, 0)
    assert calibrate.integral_target(-3, 5) == 0


@pytest.mark.parametrize("code", [0, 4, 10, 15])
def test_icode_follows_the_count_against_the_target(code):
    # the count at which the code's measured weight gives the target integral gain
    target = calibrate.integral_target(477, 0)
    weight = calibrate.ICODE_WEIGHTS[code] / calibrate.WEIGHT_ONE
    count = round(calibrate.ICODE_CENTRE / weight)
    picked, fits = calibrate.pick_icode(count, target)
    print(f"count {count} at weight {weight:.3f}: ICODE {picked}")
    assert fits and picked == code


def test_icode_doubles_with_the_proportional_gain():
    # twice the proportional count asks for four times the integral gain, about 19 codes up: out of the bins
    count = round(calibrate.ICODE_CENTRE)
    assert calibrate.pick_icode(count, calibrate.integral_target(477, 0)) == (0, True)
    assert calibrate.pick_icode(count, calibrate.integral_target(2 * 477, 0))[1] is False
    assert calibrate.pick_icode(count, calibrate.integral_target(round(477 * 1.074 ** 4), 0))[0] == 8
    assert calibrate.pick_icode(2 * count, calibrate.integral_target(477, 0))[1] is False
    assert calibrate.pick_icode(0, calibrate.integral_target(477, 0))[1] is False


def test_band_is_the_nearest(typical):
    parameters, table = typical
    for entry in table:
        target = entry.ratio * model.FREF
        errors = [calibrate.band_error(parameters.table.frequency(band, 0.85), target) for band in range(16)]
        print(f"ratio {entry.ratio}: band {entry.band}, nearest {errors.index(min(errors))}")
        assert errors[entry.band] <= min(errors) + target / calibrate.BAND_WINDOW
        assert entry.valid


@pytest.mark.parametrize("fast, slow, slower", [
    (137, 118, True),    # 9 counts over and 10 under: the slower band, though the faster one is nearer
    (129, 115, False),   # 1 over and 13 under: the faster band
    (131, 116, False),   # 3 over and 12 under, four times the excess: still the faster band
    (131, 117, True),    # 3 over and 11 under
    (128, 100, False),   # the faster band on target
    (120, 100, False),   # both under: band 0, the fastest, whatever the slower one counts
])
def test_neighbour_step_weighs_the_excess_four_times(fast, slow, slower):
    assert calibrate.slower_kept(fast, slow) is slower


def test_band_error_weighs_only_an_excess():
    assert calibrate.band_error(650e6, 625e6) == pytest.approx(100e6)
    assert calibrate.band_error(600e6, 625e6) == pytest.approx(25e6)
    assert calibrate.band_error(625e6, 625e6) == 0


def test_codes_match_the_loop_gains(typical):
    parameters, table = typical
    for entry in table:
        (_, icode), kick, _ = logic_bench.ideal_codes(parameters, entry)
        pcode = expected_pcode(parameters, entry)
        print(f"ratio {entry.ratio}: PCODE {entry.pcode} ({pcode:.2f}), ICODE {entry.icode} ({icode:.2f}), "
              f"KICK {entry.kick} ({kick:.2f})")
        assert abs(entry.pcode - pcode) <= 1
        assert abs(entry.icode - icode) <= 1
        assert abs(entry.kick - kick) <= 1


def test_stronger_pump_takes_a_lower_pcode(typical):
    parameters, table = typical
    stronger = calibrate.calibrate(stand_in(unit_p=1.5 * logic_bench.UNIT_P_A), [24])
    shift = table[24].pcode - stronger[24].pcode
    print(f"PCODE {table[24].pcode} against {stronger[24].pcode} with 1.5 times the current")
    assert 5 <= shift <= 6


def test_ring_out_of_reach_is_invalid():
    table = calibrate.calibrate(stand_in(scale=0.7), [32])
    print(f"ratio 32 on a ring at 0.7 times: {table[32]}")
    assert not table[32].valid
    assert table.failed


@pytest.mark.parametrize("halves, upward, kick, reached", [
    (19.5, True, (19, 20), True),
    (calibrate.KICK_UP_LIMIT + 1.5, True, (calibrate.KICK_UP_LIMIT,), False),
    (9.5, False, (-9, -10), True),
    (calibrate.KICK_DOWN_LIMIT + 1.5, False, (-calibrate.KICK_DOWN_LIMIT,), False),
])
def test_kick_search_reaches_its_own_limit_in_each_direction(halves, upward, kick, reached):
    parameters = stand_in()
    pumps = parameters.pumps
    step = pumps.ii(calibrate.ICODE_MEASURE) * calibrate.HALF / pumps.ci_f
    lock = parameters.table.lock_vi(1, 32 * model.FREF)
    preset = lock - halves * step if upward else lock + halves * step
    calibration = calibrate.Calibration(replace(parameters, vi_preset=preset, vi_low=0.0, vi_high=5.0), [32])
    calibration.start_up()
    residual = round(calibrate.BAND_WINDOW * parameters.table.frequency(1, preset) / (32 * model.FREF))
    found, found_reached, reach = calibration.kick_search(32, "kick_measure", 1, calibrate.ICODE_MEASURE, upward,
                                                          residual)
    print(f"lock {lock:.4f} V, preset {preset:.4f} V, {halves} half cycles away: kick {found}, reached "
          f"{found_reached}, largest trial {reach}")
    assert found in kick
    assert found_reached is reached


def test_window_counts_fb_edges_two_cycles_back():
    pins = calibrate.Pins(stand_in())
    pins.fb_edges = [(index + 0.25) * PERIOD for index in range(40)]
    assert pins.count(10, 4) == 4
    pins.fb_edges = [(index + 0.25) * PERIOD for index in range(9)]
    assert pins.count(10, 4) == 1


@pytest.mark.parametrize("ratios", [[16, 18], [33], [], [20, 19]])
def test_bad_ratio_lists_fail(ratios):
    with pytest.raises(ValueError):
        calibrate.Calibration(stand_in(), ratios)


def test_step_with_a_band_change():
    table = calibrate.CodeTable({
        20: calibrate.Entry(20, 6, 5, 9, 0, True),
        21: calibrate.Entry(21, 5, 6, 8, -3, True),
    })
    steps = calibrate.step_controls(table, 20, 21)
    durations = [duration for duration, _ in steps]
    assert durations == pytest.approx([PERIOD / 2, PERIOD / 2, PERIOD / 2, 3 * PERIOD / 2])
    first, codes, held, kick = (controls for _, controls in steps)
    assert (first.ratio, first.band, first.pcode) == (20, 6, 5)
    assert (codes.ratio, codes.band, codes.pcode, codes.icode) == (21, 6, 6, 8)
    assert held.hold and held.band == 5 and held.force == 0
    assert kick.kick == -1 and kick.force == 0 and not kick.hold
    assert all(controls.enable for _, controls in steps)


def test_step_in_one_band_and_a_bad_step():
    table = calibrate.CodeTable({
        20: calibrate.Entry(20, 6, 5, 9, 2, True),
        21: calibrate.Entry(21, 6, 6, 8, 1, True),
    })
    steps = calibrate.step_controls(table, 21, 20)
    assert len(steps) == 2 and steps[1][1].ratio == 20 and not steps[1][1].hold
    with pytest.raises(ValueError):
        calibrate.step_controls(table, 20, 22)


def test_package_matches_the_constants():
    assert calibrate.PACKAGE.read_text() == calibrate.package_text()


def test_flags_are_read_through_two_flip_flops():
    pins = calibrate.Pins(stand_in())
    pins.flags = [(False, False)] * 7 + [(True, False)] + [(False, True)] * 4
    assert pins.synchronised_flags(6) == (True, False)
    assert pins.synchronised_flags(7) == (False, True)
    assert pins.synchronised_flags(5) == (False, False)


def test_closing_at_the_lowest_ratio():
    table = calibrate.CodeTable({16: calibrate.Entry(16, 11, 3, 4, -3, True)})
    last = model.Controls(ratio=32, band=1, pcode=0, icode=4, enable=False, hold=True, force=1)
    steps = calibrate.closing_controls(table, last)
    assert sum(duration for duration, _ in steps) == pytest.approx((calibrate.KICK_SLOT + 2) * PERIOD)
    assert not any(controls.enable for _, controls in steps)
    first, codes, held, kick, rest = (controls for _, controls in steps)
    assert (first.ratio, first.band, first.force, first.hold) == (32, 1, 0, False)
    assert (codes.ratio, codes.band, codes.pcode, codes.icode) == (16, 1, 3, 4)
    assert held.hold and held.band == 11
    assert kick.kick == -1 and kick.force == 0 and steps[3][0] == pytest.approx(3 * PERIOD / 2)
    assert (rest.force, rest.kick, rest.band) == (0, 0, 11)


def test_closing_waits_for_the_longest_kick():
    table = calibrate.CodeTable({16: calibrate.Entry(16, 11, 3, 4, calibrate.KICK_UP_LIMIT, True)})
    last = model.Controls(ratio=32, band=1, pcode=0, icode=4, enable=False, hold=True)
    steps = calibrate.closing_controls(table, last)
    print(f"closing after a kick of {calibrate.KICK_UP_LIMIT} half cycles: {len(steps)} steps, "
          f"{sum(duration for duration, _ in steps) / PERIOD:.1f} cycles")
    assert sum(duration for duration, _ in steps) == pytest.approx(calibrate.CLOSE_CYCLES * PERIOD)
    assert steps[3][1].kick == 1 and steps[3][0] == pytest.approx(calibrate.KICK_UP_LIMIT * PERIOD / 2)
    assert steps[-1][0] >= PERIOD


@pytest.mark.parametrize("kick, slot", [(1, 10), (17, 10), (18, 11), (19, 11), (23, 13), (-25, 14)])
def test_kick_slot_parks_the_band_a_cycle_past_the_kick(kick, slot):
    assert calibrate.kick_slot(kick) == slot
    # the kick runs from half a cycle after HOLD and must end a cycle before the band leaves its park
    assert 0.5 + abs(kick) / 2 + 1 <= calibrate.kick_slot(kick)


@pytest.mark.parametrize("kick, delay", [(0, 0), (17, 0), (-17, 0), (18, 1), (19, 1), (25, 4)])
def test_read_ends_after_a_long_reach(kick, delay):
    assert calibrate.read_delay(kick) == delay
    # the read decides on flags sampled two and a half cycles before its last posedge, at least two cycles after
    # the reach has ended
    sampled = calibrate.HOLD_CYCLES + calibrate.FLAG_SLOT + delay + calibrate.SETTLE_CYCLES - 2.5
    assert calibrate.HOLD_CYCLES + 0.5 + abs(kick) / 2 + 2 <= sampled


def read_flags(low, high, threshold, side):
    """Flags whose read tap on one side lies at threshold, the other flag kept."""
    if side == "vi_high":
        share = model.READ_TAP_HIGH_UNITS / 16
        return low, (threshold - share * low) / (1 - share)
    share = model.READ_TAP_LOW_UNITS / 16
    return (threshold - share * high) / (1 - share), high


# Flag reads at the taps

@pytest.mark.parametrize("icode, kick, side", [(14, 5, "vi_high"), (0, -3, "vi_low"), (0, 25, "vi_high")])
def test_flag_read_sees_the_trial_level_at_the_read_tap(icode, kick, side):
    parameters = stand_in()
    calibration = calibrate.Calibration(parameters, [24])
    calibration.start_up()
    pins = calibration.pins
    pumps = parameters.pumps
    level = 0.85 + kick * pumps.ii(icode) * calibrate.HALF / pumps.ci_f
    outward = 1 if side == "vi_high" else -1
    seen = []
    run = pins.run
    pins.run = lambda *halves: (seen.extend(halves), run(*halves))
    for offset, raised in ((-0.002, True), (0.002, False)):
        low, high = read_flags(0.45, 1.25, level + outward * offset, side)
        pins.loop.parameters.vi_low, pins.loop.parameters.vi_high = low, high
        seen.clear()
        calibration.op(24, "flags", calibrate._Op(calibrate.BAND_PARK, 0, icode=icode,
                                                  hold_cycles=calibrate.HOLD_CYCLES, kick=kick,
                                                  slot=calibrate.FLAG_SLOT + calibrate.read_delay(kick), read=True))
        kicks = [(controls.icode, controls.kick) for controls in seen if controls.kick]
        print(f"{side} read tap {level + outward * offset:.4f} V (flags {low:.4f}, {high:.4f} V), "
              f"VI {pins.loop.state.vi:.4f} V")
        assert pins.loop.state.vi == pytest.approx(level, abs=1e-6)
        assert kicks == [(icode, outward)] * abs(kick)
        assert all(controls.band == calibrate.BAND_PARK and controls.flagm for controls in seen)
        assert any(pins.synchronised_flags(pins.cycle)) is raised
        assert not any((pins.loop.state.vi < low, pins.loop.state.vi > high))


def test_flagm_is_high_in_the_reads_alone():
    calibration = calibrate.Calibration(stand_in(), [24])
    seen = []
    half = calibration.pins.half
    calibration.pins.half = lambda controls: (seen.append(controls), half(controls))[1]
    calibration.run()
    reads = [index for index, controls in enumerate(seen) if controls.flagm]
    lead = calibrate.HOLD_CYCLES + calibrate.FLAG_SLOT + calibrate.SETTLE_CYCLES + 1
    print(f"{len(reads)} of {len(seen)} half cycles with FLAGM high")
    # the three reads end the ratio's calibration, one after the other
    assert reads == list(range(len(seen) - len(reads), len(seen)))
    assert 3 * 2 * lead <= len(reads) <= 3 * 2 * (lead + max(calibrate.read_delay(k) for k in range(26)))


def test_flag_read_refuses_a_slot_short_of_its_reach():
    calibration = calibrate.Calibration(stand_in(), [24])
    with pytest.raises(ValueError):
        calibration.op(24, "flags", calibrate._Op(calibrate.BAND_PARK, 0, hold_cycles=calibrate.HOLD_CYCLES,
                                                  kick=18, slot=calibrate.FLAG_SLOT, read=True))
    calibration.op(24, "flags", calibrate._Op(calibrate.BAND_PARK, 0, hold_cycles=calibrate.HOLD_CYCLES, kick=18,
                                              slot=calibrate.FLAG_SLOT + calibrate.read_delay(18), read=True))


def test_read_taps_lie_50_mv_inside_the_flags_at_every_supply():
    for vdd in (1.71, 1.8, 1.89):
        low, high = model.vi_flags(vdd)
        tap_low, tap_high = replace(stand_in(), vi_low=low, vi_high=high).read_taps
        print(f"{vdd} V: read taps {(tap_low - low) * 1e3:.1f} mV above {low:.4f} V and {(high - tap_high) * 1e3:.1f} "
              f"mV below {high:.4f} V")
        assert tap_low - low >= 0.05 and high - tap_high >= 0.05
    low, high = model.vi_flags(1.71)
    tap_low, tap_high = replace(stand_in(), vi_low=low, vi_high=high).read_taps
    assert (tap_low - low, high - tap_high) == pytest.approx((0.07125, 0.0546), abs=0.0002)


# Lock points on the stand-in ring: ratio 25 above the preset, ratio 26 below it
LOCKS = {25: 0.9539, 26: 0.8180}


@pytest.mark.parametrize("ratio, flag, distance, valid", [
    (25, "vi_high", 0.08, False), (25, "vi_high", 0.15, True),
    (26, "vi_low", -0.08, False), (26, "vi_low", -0.18, True),
])
def test_lock_point_near_a_flag_is_invalid(ratio, flag, distance, valid):
    parameters = stand_in()
    lock = LOCKS[ratio]
    entry = calibrate.calibrate(replace(parameters, **{flag: lock + distance}), [ratio])[ratio]
    print(f"ratio {ratio}, {flag} {lock + distance:.3f} V: {entry}")
    assert parameters.table.lock_vi(entry.band, ratio * model.FREF) == pytest.approx(lock, abs=0.001)
    assert entry.valid is valid


@pytest.mark.parametrize("ratio, flag, distance", [(25, "vi_high", 0.08), (26, "vi_low", -0.08)])
def test_near_flag_ratio_is_caught_by_the_read_taps(monkeypatch, ratio, flag, distance):
    lock = LOCKS[ratio]
    monkeypatch.setattr(model, "READ_TAP_LOW_UNITS", 0.0)
    monkeypatch.setattr(model, "READ_TAP_HIGH_UNITS", 0.0)
    entry = calibrate.calibrate(replace(stand_in(), **{flag: lock + distance}), [ratio])[ratio]
    print(f"ratio {ratio} with the reads at the flags themselves: {entry}")
    assert entry.valid


def test_counts_are_held_to_ten_bits():
    # the logic's multiplier takes counts of 0 to 1023, so larger counts read as 1023
    assert calibrate.integral_target(5000, 3) == calibrate.integral_target(1023, 3)
    assert calibrate.integral_target(1022, 3) < calibrate.integral_target(1023, 3)
    target = calibrate.integral_target(489, 0)
    assert calibrate.pick_icode(4000, target) == calibrate.pick_icode(1023, target)
