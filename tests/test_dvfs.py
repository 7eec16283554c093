"""Tests of the DVFS bench's measurements and plot reader"""

import json
import math

import numpy as np
import pytest

from lyncet import dvfs_bench, loop_bench, model, plot_dvfs
from test_model import parameters

PERIOD = model.PERIOD
HALF = PERIOD / 2
SETTLED = 15e-12
STEP = 1e-9
TAU = 0.4e-6


# Parameters between the bench and the controller's run

def test_parameters_round_trip_exactly(tmp_path):
    original = parameters(offset_s=12.5e-12, leakage_a=3.1e-9)
    original.corner = "ss_hot"
    path = tmp_path / "parameters.json"
    dvfs_bench.write_parameters(original, path)
    back = dvfs_bench.read_parameters(path)
    assert np.array_equal(back.table.frequency_hz, original.table.frequency_hz)
    assert np.array_equal(back.table.vi, original.table.vi)
    assert np.array_equal(back.pumps.integral_a, original.pumps.integral_a)
    assert (back.pumps.offset_s, back.pumps.leakage_a, back.pumps.ci_f) == (12.5e-12, 3.1e-9, original.pumps.ci_f)
    assert back.corner == "ss_hot"


def test_parameters_missing_or_garbled_fail(tmp_path):
    with pytest.raises(RuntimeError):
        dvfs_bench.read_parameters(tmp_path / "none.json")
    path = tmp_path / "parameters.json"
    dvfs_bench.write_parameters(parameters(), path)
    data = json.loads(path.read_text())
    del data["pumps"]["rp_ohm"]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        dvfs_bench.read_parameters(path)
    dvfs_bench.write_parameters(parameters(), path)
    path.write_text(path.read_text().replace('"ci_f": ', '"ci_f": "twenty", "x": '))
    with pytest.raises(ValueError):
        dvfs_bench.read_parameters(path)
    path.write_text("{not json")
    with pytest.raises(ValueError):
        dvfs_bench.read_parameters(path)


# A synthetic sequence with known answers

def decay(time, start, tau, sign=1.0):
    return SETTLED + sign * STEP * math.exp(-(time - start) / tau)


def expected_relock(tau):
    """The first REF edge after the last one outside 100 ps, counted from the step's start."""
    limit = tau * math.log(STEP / loop_bench.RELOCK_WINDOW_S)
    return (math.floor(limit / PERIOD + 1e-9) + 1) * PERIOD


def synthetic_record(slow_step=None, slow_tau=0.6e-6, sign=1.0):
    """32 steps down and up, each decaying with TAU from a 1 ns step, and one slower step if asked.

    Every time is a whole number of reference cycles, so the step windows meet the REF edges exactly.
    """
    record = {"table": [[ratio, 0 if ratio > 24 else 1, 5, 6, 0 if ratio > 24 else -1, 1] for ratio in range(16, 33)]}
    events = {"locked_high_s": 0.0, "down_request_s": 25 * PERIOD}
    ratios = list(range(32, 15, -1)) + list(range(17, 33))
    steps, cycle, decays = [], 28, []
    for index, (old, new) in enumerate(zip(ratios, ratios[1:])):
        if index == 16:
            events["down_locked_s"] = (cycle + 950) * PERIOD
            events["up_request_s"] = (cycle + 955) * PERIOD
            cycle += 958
        tau = slow_tau if index == slow_step else TAU
        steps.append({"start_s": cycle * PERIOD, "from_ratio": old, "to_ratio": new,
                      "continuation_vi_v": 0.80 + 0.005 * index})
        decays.append((cycle * PERIOD, tau))
        cycle += 50
    events["up_locked_s"] = (cycle + 950) * PERIOD
    events["refused_request_s"] = (cycle + 951) * PERIOD
    events["end_s"] = (cycle + 951 + 512) * PERIOD
    for step, following in zip(steps, steps[1:] + [None]):
        step["end_s"] = following["start_s"] if following and following["start_s"] - step["start_s"] < 3e-6 else \
            (events["down_locked_s"] if step["to_ratio"] == 16 else events["up_locked_s"])

    # edges: every REF edge after a step's start has an FB edge on that step's decay, so an early FB edge of the
    # next step never falls inside the window before it
    ref = np.arange(0, round(events["end_s"] / PERIOD)) * PERIOD
    fb = []
    for edge in ref:
        owner = [(start, tau) for (start, tau), step in zip(decays, steps) if start < edge <= step["end_s"]]
        fb.append(edge + (decay(edge, *owner[0], sign) if owner else SETTLED))
    for step, (start, tau) in zip(steps, decays):
        tail = np.arange(round(step["end_s"] / PERIOD), round((step["end_s"] + 5e-6) / PERIOD)) * PERIOD
        step["continuation_ref_edges"] = tail.tolist()
        step["continuation_fb_edges"] = [edge + decay(edge, start, tau, sign) for edge in tail]

    # half cycles: the ratio's frequency, a spike of 1020 MHz in the ninth step, refused after three cycles
    halves = {name: [] for name in dvfs_bench.HALF_COLUMNS}
    for number in range(round(events["end_s"] / HALF)):
        start = number * HALF
        present = 32
        for step in steps:
            if step["start_s"] <= start:
                present = step["to_ratio"]
        spike = 1020e6 if steps[8]["start_s"] + 0.1e-6 <= start < steps[8]["start_s"] + 0.12e-6 else 0.0
        refused = int(start >= events["refused_request_s"] + 3 * PERIOD)
        for name, value in zip(dvfs_bench.HALF_COLUMNS, (start, present * 25e6, max(present * 25e6, spike), 0.85, 0.0,
                                                         0, present, 1, refused)):
            halves[name].append(value)
    record.update(events, halves=halves, ref_edges=ref.tolist(), fb_edges=fb, steps=steps, complete=True)
    return record


@pytest.fixture(scope="module")
def record():
    return synthetic_record()


def test_walks_are_split_and_checked(record):
    down = dvfs_bench.walk_steps(record["steps"], 32, 16)
    up = dvfs_bench.walk_steps(record["steps"], 16, 32)
    assert [step["to_ratio"] for step in down] == list(range(31, 15, -1))
    assert [step["to_ratio"] for step in up] == list(range(17, 33))
    skipped = [step for step in record["steps"] if step["to_ratio"] != 24]
    with pytest.raises(ValueError):
        dvfs_bench.walk_steps(skipped, 32, 16)
    with pytest.raises(ValueError):
        dvfs_bench.walk_steps(record["steps"][:-1], 16, 32)


def test_step_relock_of_a_known_decay_in_both_signs(record):
    step = record["steps"][3]
    relock, settled = dvfs_bench.step_relock(step, record["ref_edges"], record["fb_edges"])
    assert relock == pytest.approx(expected_relock(TAU), abs=1e-12)
    assert settled == pytest.approx(SETTLED, abs=1e-13)
    early = synthetic_record(sign=-1.0)
    relock, settled = dvfs_bench.step_relock(early["steps"][3], early["ref_edges"], early["fb_edges"])
    assert relock == pytest.approx(expected_relock(TAU), abs=1e-12)
    assert settled == pytest.approx(SETTLED, abs=1e-13)


def test_step_relock_takes_only_its_own_window_then_its_continuation(record):
    step = record["steps"][3]

    # an excursion of the sequence after the window, where the next step has begun, must not count
    fb = list(record["fb_edges"])
    after = int(round(step["end_s"] / PERIOD)) + 2
    fb[after] += 500e-12
    relock, _ = dvfs_bench.step_relock(step, record["ref_edges"], fb)
    assert relock == pytest.approx(expected_relock(TAU), abs=1e-12)

    # an excursion in the continuation does count
    late = dict(step, continuation_fb_edges=list(step["continuation_fb_edges"]))
    late["continuation_fb_edges"][10] += 500e-12
    relock, _ = dvfs_bench.step_relock(late, record["ref_edges"], record["fb_edges"])
    assert relock == pytest.approx(late["continuation_ref_edges"][11] - step["start_s"], abs=1e-12)

    with pytest.raises(ValueError):
        dvfs_bench.step_relock(dict(step, end_s=step["start_s"]), record["ref_edges"], record["fb_edges"])


def test_highest_in_a_window_in_both_orders():
    times = [0.0, 1.0, 2.0, 3.0]
    assert dvfs_bench.highest(times, [9.0, 5.0, 1.0, 7.0], 1.0, 3.0) == 5.0
    assert dvfs_bench.highest(times, [9.0, 1.0, 5.0, 7.0], 1.0, 3.0) == 5.0
    with pytest.raises(ValueError):
        dvfs_bench.highest(times, [1.0, 2.0, 3.0, 4.0], 5.0, 6.0)
    with pytest.raises(ValueError):
        dvfs_bench.highest(times, [1.0, math.nan, 3.0, 4.0], 0.0, 4.0)


def test_walk_time_and_extremes():
    walk = [{"start_s": 2e-6}, {"start_s": 4e-6}]
    assert dvfs_bench.walk_time(1e-6, walk, [1.5e-6, 0.5e-6]) == pytest.approx(3.5e-6)
    with pytest.raises(ValueError):
        dvfs_bench.walk_time(1e-6, walk, [1e-6])
    assert dvfs_bench.extremes([0.9, 0.7, 1.1], "VI") == (0.7, 1.1)
    assert dvfs_bench.extremes([1.1, 0.7, 0.9], "VI") == (0.7, 1.1)
    with pytest.raises(ValueError):
        dvfs_bench.extremes([], "VI")
    with pytest.raises(ValueError):
        dvfs_bench.extremes([0.8, math.nan], "VI")


def test_refusal_sees_the_pin_the_ratio_and_every_lost_lock():
    halves = {"time_s": [0.0, 1.0, 2.0, 3.0], "locked": [1, 1, 1, 1], "ratio": [32, 32, 32, 32],
              "refused": [0, 0, 1, 1]}
    assert dvfs_bench.refusal(halves, 1.0, 4.0, 32) == (1, 32, 1)
    assert dvfs_bench.refusal(dict(halves, refused=[0, 1, 1, 0]), 1.0, 4.0, 32) == (0, 32, 1)
    assert dvfs_bench.refusal(dict(halves, locked=[1, 0, 1, 1]), 1.0, 4.0, 32) == (1, 32, 0)
    assert dvfs_bench.refusal(dict(halves, locked=[0, 1, 1, 1]), 1.0, 4.0, 32) == (1, 32, 1)
    assert dvfs_bench.refusal(dict(halves, ratio=[32, 32, 33, 33]), 1.0, 4.0, 32) == (1, 33, 0)
    with pytest.raises(ValueError):
        dvfs_bench.refusal(halves, 5.0, 6.0, 32)


def test_phase_deviation_in_both_signs():
    ref = [0.0, PERIOD, 2 * PERIOD, 3 * PERIOD]
    fb = [edge + 10e-12 for edge in ref]
    fb[2] += 30e-12
    assert dvfs_bench.phase_deviation(ref, fb, 0.0, 4 * PERIOD, 10e-12) == pytest.approx(30e-12)
    fb[2] -= 70e-12
    assert dvfs_bench.phase_deviation(ref, fb, 0.0, 4 * PERIOD, 10e-12) == pytest.approx(40e-12)


def test_report_of_a_known_sequence(record, tmp_path, capsys):
    figures = dvfs_bench.report(record, tmp_path)
    relock = expected_relock(TAU)
    down = record["steps"][15]["start_s"] + relock - record["down_request_s"]
    up = record["steps"][-1]["start_s"] + relock - record["up_request_s"]
    assert figures["down_us"] == pytest.approx(down * 1e6, abs=1e-6)
    assert figures["up_us"] == pytest.approx(up * 1e6, abs=1e-6)
    assert figures["sequence_us"] == pytest.approx((down + up) * 1e6, abs=1e-6)
    assert figures["down_locked_us"] == pytest.approx((record["down_locked_s"] - 1e-6) * 1e6)
    assert figures["relock_worst_us"] == pytest.approx(relock * 1e6, abs=1e-6)
    assert figures["peak_mhz"] == pytest.approx(1020.0)
    assert figures["excess_pct"] == pytest.approx(70.0)
    assert figures["vi_min_v"] == pytest.approx(0.80)
    assert figures["vi_max_v"] == pytest.approx(0.80 + 0.005 * 31)
    assert (figures["refused"], figures["refused_ratio"], figures["refused_locked"]) == (1, 32, 1)
    assert figures["refused_phase_ps"] == pytest.approx(0.0, abs=1e-3)
    printed = capsys.readouterr().out
    assert "relock_worst_us = " in printed and "refused = 1" in printed

    # the steps file holds every step, down first
    rows = (tmp_path / "dvfs_steps.csv").read_text().strip().split("\n")
    assert len(rows) == 33 and rows[1].startswith("down,32,31,") and rows[-1].startswith("up,31,32,")
    excesses = [float(row.split(",")[-1]) for row in rows[1:]]
    assert excesses[8] == pytest.approx(70.0) and excesses[:8] + excesses[9:] == [0.0] * 31
    assert (tmp_path / "dvfs_trace.csv").is_file() and (tmp_path / "dvfs_phase.csv").is_file()
    requests = plot_dvfs.read_requests(tmp_path / "dvfs_events.csv")
    assert requests["down_request"] == 0.0
    assert requests["up_request"] == pytest.approx((record["up_request_s"] - record["down_request_s"]) * 1e6, abs=1e-4)


@pytest.mark.parametrize("slow_step", [0, 31])
def test_report_takes_the_slowest_step_first_or_last(slow_step, tmp_path):
    figures = dvfs_bench.report(synthetic_record(slow_step=slow_step), tmp_path)
    assert figures["relock_worst_us"] == pytest.approx(expected_relock(0.6e-6) * 1e6, abs=1e-6)
    assert expected_relock(0.6e-6) > 1.4 * expected_relock(TAU)


# Record of the controller's run

def write_record(path, figures, checks=()):
    path.write_text(json.dumps({"case": "dvfs", "checks": list(checks), "figures": figures, "unknown_outputs": None}))


def test_read_record_of_a_whole_run(record, tmp_path):
    path = tmp_path / "dvfs_record.json"
    write_record(path, record, [{"name": "every ratio valid", "passed": True, "detail": ""}])
    assert dvfs_bench.read_record(path)["down_request_s"] == record["down_request_s"]


def test_read_record_fails_on_missing_garbled_or_unfinished_runs(record, tmp_path):
    path = tmp_path / "dvfs_record.json"
    with pytest.raises(RuntimeError):
        dvfs_bench.read_record(path)
    path.write_text('{"figures": ')
    with pytest.raises(RuntimeError):
        dvfs_bench.read_record(path)
    write_record(path, dict(record, complete=False))
    with pytest.raises(RuntimeError):
        dvfs_bench.read_record(path)
    write_record(path, record, [{"name": "walk to 16 and lock", "passed": False, "detail": "not within 1956 cycles"}])
    with pytest.raises(RuntimeError, match="walk to 16"):
        dvfs_bench.read_record(path)
    write_record(path, {key: value for key, value in record.items() if key != "up_locked_s"})
    with pytest.raises(RuntimeError, match="up_locked_s"):
        dvfs_bench.read_record(path)
    halves = dict(record["halves"], vi_v=record["halves"]["vi_v"][:-1])
    write_record(path, dict(record, halves=halves))
    with pytest.raises(RuntimeError, match="unequal"):
        dvfs_bench.read_record(path)


# Plot readers

TRACE = """time_us,frequency_mhz,peak_mhz,vi_v,vp_v,band,ratio,locked,refused
-1.0000,800.000,800.010,0.91300,+0.00000,1,32,1,0
-0.9800,800.000,800.010,0.91300,+0.00000,1,32,1,0
0.0200,775.500,801.000,0.90000,-0.01000,1,31,0,0
"""

EVENTS = """event,time_us
locked_high,-1.0400
down_request,0.0000
down_locked,71.1200
up_request,71.1600
up_locked,142.2800
refused_request,142.3200
end,162.8000
"""


def test_read_trace_of_a_known_file(tmp_path):
    path = tmp_path / "dvfs_trace.csv"
    path.write_text(TRACE)
    time, frequency = plot_dvfs.read_trace(path)
    assert time == [-1.0, -0.98, 0.02]
    assert frequency == [800.01, 800.01, 801.0]


def test_read_trace_fails_on_missing_or_garbled_files(tmp_path):
    path = tmp_path / "dvfs_trace.csv"
    with pytest.raises(RuntimeError):
        plot_dvfs.read_trace(path)
    path.write_text(TRACE.replace("801.000", "fast"))
    with pytest.raises(RuntimeError):
        plot_dvfs.read_trace(path)
    path.write_text(TRACE.replace("peak_mhz", "peak"))
    with pytest.raises(RuntimeError):
        plot_dvfs.read_trace(path)
    path.write_text(TRACE.replace("0.0200", "-0.9900"))
    with pytest.raises(RuntimeError):
        plot_dvfs.read_trace(path)
    path.write_text(TRACE.replace("801.000", "nan"))
    with pytest.raises(RuntimeError):
        plot_dvfs.read_trace(path)


def test_read_requests_of_a_known_file_and_a_garbled_one(tmp_path):
    path = tmp_path / "dvfs_events.csv"
    path.write_text(EVENTS)
    assert plot_dvfs.read_requests(path) == {"down_request": 0.0, "up_request": 71.16, "refused_request": 142.32}
    path.write_text(EVENTS.replace("up_request,71.1600\n", ""))
    with pytest.raises(RuntimeError, match="up_request"):
        plot_dvfs.read_requests(path)
    path.write_text(EVENTS.replace("142.3200", "soon"))
    with pytest.raises(RuntimeError):
        plot_dvfs.read_requests(path)
    with pytest.raises(RuntimeError):
        plot_dvfs.read_requests(tmp_path / "none.csv")


def test_plot_draws_from_a_trace_and_its_events(tmp_path):
    (tmp_path / "dvfs_trace.csv").write_text(TRACE)
    (tmp_path / "dvfs_events.csv").write_text(EVENTS)
    output = tmp_path / "plot.png"
    plot_dvfs.main([str(output), "--trace", "tt", str(tmp_path / "dvfs_trace.csv"), "--run", "a test"])
    assert output.stat().st_size > 1000
    (tmp_path / "dvfs_events.csv").unlink()
    output.unlink()
    with pytest.raises(RuntimeError):
        plot_dvfs.main([str(output), "--trace", "tt", str(tmp_path / "dvfs_trace.csv"), "--run", "a test"])
    assert not output.exists()


# Continuation of a step

@pytest.mark.parametrize("pins", [{"kick": 1}, {"kick": -1}, {"force": -1}, {"hold": True}, {"enable": False}])
def test_continuation_refuses_pins_that_are_not_locked(pins):
    from lyncet import dvfs_tests

    recorder = dvfs_tests.Recorder()
    recorder.open_step = {"start_s": 0.0, "from_ratio": 31, "to_ratio": 32}
    controls = model.Controls(ratio=32, band=1, pcode=6, icode=7, **pins)
    with pytest.raises(RuntimeError, match="not the locked pins"):
        recorder.close(None, controls, 1e-6, None)
