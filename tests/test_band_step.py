"""Band step bench tests"""

import math

import numpy as np
import pytest

from lyncet import band_step, calibrate, logic_bench, loop_bench, model
from lyncet.band_step import HALF, PERIOD, Pin
from lyncet.calibrate import CodeTable, Entry

CASES = band_step.ROOT / "tests" / "cases"


def table_of(*rows):
    return CodeTable({row[0]: Entry(*row) for row in rows})


def measured_tt():
    return model.Parameters(model.TuningTable.read_csv(CASES / "ring_table_tt.csv"), logic_bench.pumps("tt"),
                            corner="tt")


def square(edges, stop, high=1.8, width=0.3e-9, step=10e-12):
    """A rail-to-rail clock sampled every step, with 20 ps ramps centred on each rising edge."""
    time = np.arange(0, stop, step)
    value = np.zeros_like(time)
    for edge in edges:
        value = np.maximum(value, np.clip((time - edge) / 20e-12 + 0.5, 0, 1)
                           * np.clip((edge + width - time) / 20e-12 + 0.5, 0, 1))
    return time, high * value


# Step choice

def test_pick_step_takes_the_band_change_nearest_the_ratio():
    codes = table_of((27, 3, 6, 7, 0, True), (28, 2, 6, 6, 0, True), (29, 2, 7, 6, 2, True),
                     (30, 1, 6, 8, -1, True), (31, 1, 7, 8, 0, True))
    print("band-changing steps:", band_step.band_steps(codes))
    assert band_step.band_steps(codes) == [(27, 28), (29, 30)]
    assert band_step.pick_step(codes, 29) == (29, 30)
    assert band_step.pick_step(codes, 27) == (27, 28)
    assert band_step.pick_step(codes, 28) == (29, 30)


def test_pick_step_leaves_out_invalid_ratios_and_fails_without_a_band_change():
    codes = table_of((29, 2, 7, 6, 2, True), (30, 1, 6, 8, -1, False))
    with pytest.raises(RuntimeError, match="changes band"):
        band_step.pick_step(codes)
    with pytest.raises(RuntimeError, match="changes band"):
        band_step.pick_step(table_of((29, 2, 7, 6, 2, True), (30, 2, 6, 8, -1, True)))


# Pins

def by_name(pins):
    return {pin.name: pin for pin in pins}


def test_pin_schedule_follows_the_controller_through_a_band_change():
    pins = by_name(band_step.pin_schedule(Entry(29, 2, 7, 6, 2, True), Entry(30, 1, 6, 8, -1, True)))
    print("changing pins:", [(pin.name, pin.before, pin.after, pin.at) for pin in pins.values() if not pin.static])

    # ratio and codes on the falling edge
    assert (pins["DIVK1"].before, pins["DIVK1"].after, pins["DIVK1"].at) == (0, 1, HALF)
    assert (pins["DIVK0"].before, pins["DIVK0"].after) == (1, 0)
    assert pins["DIVN2"].static and pins["DIVN2"].before == 1
    assert (pins["PCODE0"].before, pins["PCODE0"].after) == (1, 0)
    assert (pins["ICODE3"].before, pins["ICODE3"].after, pins["ICODE3"].at) == (0, 1, HALF)

    # band, hold and kick on the following cycle
    assert (pins["BAND1"].before, pins["BAND1"].after, pins["BAND1"].at) == (1, 0, PERIOD)
    assert (pins["BAND0"].before, pins["BAND0"].after) == (0, 1)
    assert (pins["HOLD"].after, pins["HOLD"].at, pins["HOLD"].width) == (1, PERIOD, HALF)
    assert (pins["KDN"].after, pins["KDN"].at, pins["KDN"].width) == (1, PERIOD + HALF, HALF)
    assert pins["KUP"].static and pins["KUP"].before == 0


def test_pin_schedule_matches_the_model_sequence():
    codes = table_of((24, 4, 7, 6, 1, True), (25, 3, 6, 7, 3, True))
    steps = calibrate.step_controls(codes, 24, 25)
    pins = by_name(band_step.pin_schedule(codes[24], codes[25]))
    hold_at = sum(duration for duration, _ in steps[:2])
    kick_at = hold_at + steps[2][0]
    assert steps[2][1].hold and pins["HOLD"].at == pytest.approx(hold_at)
    assert steps[3][1].kick == 1 and pins["KUP"].at == pytest.approx(kick_at)
    assert pins["KUP"].width == pytest.approx(steps[3][0]) == pytest.approx(3 * HALF)
    assert pins["KDN"].static


def test_pin_schedule_keeps_hold_and_kick_off_inside_a_band():
    pins = by_name(band_step.pin_schedule(Entry(30, 1, 6, 8, -1, True), Entry(31, 1, 7, 8, 3, True)))
    assert all(pins[name].static and pins[name].before == 0 for name in ("HOLD", "KUP", "KDN"))
    with pytest.raises(ValueError, match="neighbouring"):
        band_step.pin_schedule(Entry(29, 2, 7, 6, 2, True), Entry(31, 1, 7, 8, 0, True))


def test_deck_moves_only_the_changing_pins(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n.ends\n"
                     ".subckt sky130_fd_sc_hd__buf_4 A VGND VNB VPB VPWR X\n.ends\n"
                     ".subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO\n.ends\n")
    text = band_step.deck(tmp_path / "header.spice", cells, 1.8, Entry(29, 2, 7, 6, 2, True),
                          Entry(30, 1, 6, 8, -1, True), 0.9, 40)
    assert "vctl_kup ctl_kup_src 0 pulse(0 0 1 2e-10 2e-10 1 2)" in text
    assert "vctl_hold ctl_hold_src 0 pulse(0 1.8 1 2e-10 2e-10 1.98e-08 2)" in text
    assert "xctl_hold ctl_hold_src vss vss vdd_bench vdd_bench ctl_hold sky130_fd_sc_hd__buf_2" in text
    assert "+ ctl_divn2 ctl_divn1 ctl_divn0 ctl_divk1 ctl_divk0 clkout fb" in text
    assert "xpll vdd_ip vss ref tie_hi pfden rstb tie_lo tie_lo ctl_kup ctl_kdn ctl_hold tie_lo\n" in text
    assert ".ic v(xpll.vi)=0.90000" in text
    pins = band_step.pin_schedule(Entry(29, 2, 7, 6, 2, True), Entry(30, 1, 6, 8, -1, True))
    alters = "\n".join(band_step.pin_alters(pins, 1.8))
    assert alters in text
    assert "alter @vctl_kdn[pulse] = [ 0 1.8 $&ctl_kdn_at" in alters
    assert "let ctl_kdn_at = step_at + 6.000000e-08" in alters
    assert "let ctl_band0_at = step_at + 4.000000e-08" in alters
    assert "let ctl_divk1_at = step_at + 2.000000e-08" in alters
    assert "ctl_kup" not in alters and "ctl_divn2" not in alters
    assert band_step.source_values(by_name(pins)["HOLD"], 1.8, 0.0)[5] == pytest.approx(HALF - band_step.EDGE)
    with pytest.raises(ValueError, match="shorter than its edge"):
        band_step.source_values(Pin("KUP", 0, 1, 0.0, 100e-12), 1.8, 0.0)


def test_check_loop_ends_on_the_settled_count_or_the_limit():
    lines = band_step.check_lines(1.8, 40)
    assert f"while cycle <= {band_step.STEP_CYCLES + 40}" in lines
    assert f"  if inside >= {band_step.SETTLED_CYCLES}" in lines
    assert any("abs(fb_edge - ref_edge) <= 1.000000e-10" in line for line in lines)


# Measurements

def test_highest_frequency_takes_the_shortest_period_after_the_start():
    edges = np.cumsum([0, 1.25e-9, 1.25e-9, 0.9e-9, 1.25e-9, 1.1e-9, 1.25e-9, 1.3e-9])
    peak, when = band_step.highest_frequency(edges, edges[3])
    print(f"highest {peak / 1e6:.1f} MHz at {when * 1e9:.3f} ns")
    assert peak == pytest.approx(1 / 1.1e-9)
    assert when == pytest.approx(edges[4])
    assert band_step.highest_frequency(edges, 0.0)[0] == pytest.approx(1 / 0.9e-9)
    with pytest.raises(ValueError, match="fewer than two"):
        band_step.highest_frequency(edges, edges[-1])
    with pytest.raises(ValueError, match="rise strictly"):
        band_step.highest_frequency(edges[::-1], 0.0)


def test_settled_phase_is_the_mean_of_the_last_window():
    errors = np.r_[np.full(10, 1e-9), np.full(8, -5e-12)]
    errors[-1] = -9e-12
    assert band_step.settled_phase(errors) == pytest.approx(-5.5e-12)
    wide = errors.copy()
    wide[-3] = 60e-12
    assert math.isnan(band_step.settled_phase(wide))
    missing = errors.copy()
    missing[-2] = math.nan
    assert math.isnan(band_step.settled_phase(missing))
    with pytest.raises(ValueError, match="at least"):
        band_step.settled_phase(errors[:5])


def decaying(start, first=2e-9, settled=-5e-12, cycles=40):
    """Errors that sit at zero before start and decay by a half each cycle from first after it."""
    times = np.arange(cycles) * PERIOD
    errors = np.where(times < start, 0.0, settled + (first - settled) * 0.5 ** ((times - start) / PERIOD))
    return times, errors


def test_relock_finds_the_first_edge_that_stays_inside():
    times, errors = decaying(4 * PERIOD)

    # 2 ns halves to within 100 ps of -5 ps after five halvings, so cycle 9 on
    expected = 5 * PERIOD
    seconds = band_step.relock(times, errors, 4 * PERIOD)
    print(f"relock {seconds * 1e6:.3f} us, expected {expected * 1e6:.3f} us")
    assert seconds == pytest.approx(expected)
    assert band_step.relock(times, -errors, 4 * PERIOD) == pytest.approx(expected)
    assert band_step.relock(times, errors, 8 * PERIOD) == pytest.approx(PERIOD)


def test_relock_misses_a_run_that_has_not_settled():
    times, errors = decaying(4 * PERIOD, cycles=14)
    assert math.isnan(band_step.relock(times, errors, 4 * PERIOD))
    with pytest.raises(ValueError, match="FB edges"):
        band_step.relock(times[:5], errors[:5], 0.0)


def test_trailing_inside_counts_the_last_cycles_within_tolerance():
    assert band_step.trailing_inside([2e-9, 150e-12, 90e-12, -80e-12, 10e-12]) == 3
    assert band_step.trailing_inside([10e-12, math.nan, 10e-12]) == 1
    assert band_step.trailing_inside([0.0, 0.0]) == 2
    assert band_step.trailing_inside([0.0, -101e-12]) == 0


def test_circuit_step_reads_fb_late_as_positive():
    ref_edges = 50e-9 + np.arange(20) * PERIOD
    late = np.where(np.arange(20) < 4, 0.0, 1e-9 * 0.5 ** np.maximum(np.arange(20) - 4, 0))
    late[-8:] = 20e-12
    fb_edges = ref_edges + late
    ring = np.sort(np.r_[np.arange(0, 0.9e-6, 1.25e-9)[:-1], ref_edges[6] + 0.6e-9])
    stop = 0.85e-6
    time, ref = square(ref_edges, stop)
    _, fb = square(fb_edges, stop)
    _, divck = square(ring[ring < stop - 1e-9], stop, width=0.2e-9)
    traces = {"ref": (time, ref), "fb": (time, fb), "divck": (time, divck)}
    step = band_step.circuit_step(traces, 1.8)
    print(f"errors {np.round(step.errors * 1e12, 1)}, relock {step.relock * 1e6:.3f} us, peak {step.peak / 1e6:.1f} MHz")
    assert step.origin == pytest.approx(ref_edges[4], abs=1e-12)
    assert step.times[4] == pytest.approx(0.0, abs=1e-12)
    assert step.errors[5] == pytest.approx(0.5e-9, abs=2e-12)
    assert step.settled == pytest.approx(20e-12, abs=2e-12)

    # 1 ns falls within 100 ps of 20 ps after four halvings, at edge 8
    assert step.relock == pytest.approx(4 * PERIOD, abs=1e-12)
    assert step.peak == pytest.approx(1 / 0.6e-9, rel=0.01)

    # swapped REF and FB read early, and the same relock
    swapped = band_step.circuit_step({"ref": (time, fb), "fb": (time, ref), "divck": (time, divck)}, 1.8)
    assert swapped.errors[5] == pytest.approx(-0.5e-9, abs=2e-12)


def test_circuit_step_fails_on_a_short_run():
    ref_edges = 50e-9 + np.arange(8) * PERIOD
    time, ref = square(ref_edges, 0.4e-6)
    with pytest.raises(RuntimeError, match="REF edges"):
        band_step.circuit_step({"ref": (time, ref), "fb": (time, ref), "divck": (time, ref)}, 1.8)


def test_model_step_matches_the_loop_bench():
    parameters = measured_tt()
    codes = calibrate.calibrate(parameters, ratios=loop_bench.RATIOS)
    start, stop = band_step.pick_step(codes)
    relock, peak = loop_bench.step_response(parameters, codes, loop_bench.entries_by_ratio(codes), start, stop,
                                            calibrate.step_controls)
    step = band_step.model_step(parameters, codes, start, stop)
    print(f"step {start} to {stop}: relock {step.relock * 1e6:.3f} us, highest {step.peak / 1e6:.1f} MHz, "
          f"settled {step.settled * 1e12:.1f} ps")
    assert codes[start].band != codes[stop].band
    assert step.relock == pytest.approx(relock)
    assert step.peak == pytest.approx(peak)
    assert abs(step.settled) < 20e-12
    assert step.times[0] == pytest.approx(0.0) and step.times[-1] > 4e-6


def test_comparison_shows_differences_and_misses():
    circuit = band_step.Step(np.zeros(2), np.zeros(2), 0.5e-6, 801e6, -5e-12, 0.0)
    predicted = band_step.Step(np.zeros(2), np.zeros(2), 0.3e-6, 770e6, 4e-12, 0.0)
    lines = band_step.comparison_lines(circuit, predicted)
    print("\n".join(lines))
    assert lines[1].split()[-3:] == ["0.500", "0.300", "+0.200"]
    assert lines[2].split()[-3:] == ["801.0", "770.0", "+31.0"]
    assert lines[3].split()[-3:] == ["-5.0", "4.0", "-9.0"]
    circuit.relock = math.nan
    assert band_step.comparison_lines(circuit, predicted)[1].split()[-3:] == ["miss", "0.300", "miss"]


# Records and plot

def steps_for_records():
    times = np.arange(-2, 30) * PERIOD
    circuit = band_step.Step(times, 1e-9 * 0.6 ** np.maximum(np.arange(32) - 2, 0), 0.3e-6, 790e6, 0.0, 0.0)
    predicted = band_step.Step(times, 1e-9 * 0.5 ** np.maximum(np.arange(32) - 2, 0), 0.2e-6, 770e6, 0.0, 0.0)
    return circuit, predicted


def test_edges_record_reads_back(tmp_path):
    circuit, predicted = steps_for_records()
    band_step.write_edges(tmp_path / "edges.csv", circuit, predicted)
    runs = band_step.read_edges(tmp_path / "edges.csv")
    assert np.allclose(runs["transistors"][1], circuit.errors, rtol=1e-6)
    assert np.allclose(runs["model"][0], predicted.times, rtol=1e-6)


def test_edges_record_fails_when_missing_or_garbled(tmp_path):
    with pytest.raises(RuntimeError, match="does not exist"):
        band_step.read_edges(tmp_path / "none.csv")
    path = tmp_path / "edges.csv"
    path.write_text("run,time_s,error_s\ntransistors,0,1e-9\ntransistors,4e-8,x\n")
    with pytest.raises(RuntimeError, match="not a number"):
        band_step.read_edges(path)
    path.write_text("run,time_s,error_s\nbehavioural,0,1e-9\n")
    with pytest.raises(RuntimeError, match="unknown run"):
        band_step.read_edges(path)
    path.write_text("run,time,error\n")
    with pytest.raises(RuntimeError, match="columns"):
        band_step.read_edges(path)
    path.write_text("run,time_s,error_s\ntransistors,0,1e-9\ntransistors,4e-8,1e-9\nmodel,0,1e-9\n")
    with pytest.raises(RuntimeError, match="fewer than two edges of the model"):
        band_step.read_edges(path)


def test_plot_is_small(tmp_path):
    circuit, predicted = steps_for_records()
    band_step.write_edges(tmp_path / "edges.csv", circuit, predicted)
    traces = tmp_path / "traces.csv"
    traces.write_text("time_s,ring_mhz,vi_v,vp_v,vmid_v\n" + "".join(
        f"{index * 1.3e-9:.6e},{750 + 20 * math.exp(-index / 50):.3f},0.9,0.85,0.85\n" for index in range(-40, 800)))
    output = tmp_path / "plot.png"
    band_step.plot(tmp_path / "edges.csv", traces, output, "test run", 770.0)
    print(f"plot {output.stat().st_size} bytes")
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert output.stat().st_size < 100_000
    traces.write_text("time_s,ring_mhz\n0,fast\n")
    with pytest.raises(RuntimeError, match="not a number"):
        band_step.plot(tmp_path / "edges.csv", traces, output, "test run")


def test_arguments_need_room_for_the_settled_cycles():
    assert band_step.arguments(["--most-cycles", "80", "--processes", "2"]).processes == 2
    with pytest.raises(SystemExit):
        band_step.arguments(["--most-cycles", str(band_step.SETTLED_CYCLES)])
    with pytest.raises(SystemExit):
        band_step.arguments(["--most-cycles", "80", "--processes", "0"])
    with pytest.raises(SystemExit):
        band_step.arguments([])
