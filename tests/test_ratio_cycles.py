"""Ten-cycle run tests"""

import csv
import math
import re
import threading

import numpy as np
import pytest

from lyncet import calibrate, lock_bench, logic_bench, model, ratio_cycles
from lyncet.ratio_cycles import correction, correction_right, fb_periods, verdict

PERIOD = model.PERIOD
CASES = lock_bench.ROOT / "tests" / "cases"


def grid(cycles=11, start=130e-9):
    return start + PERIOD * np.arange(cycles)


def halving(start=300e-12, cycles=11, ratio=0.5):
    return start * ratio ** np.arange(cycles)


def tt_table():
    return model.TuningTable.read_csv(CASES / "ring_table_tt.csv")


# FB periods and the correction

def test_fb_periods_of_a_shrinking_lag():
    periods = fb_periods(grid(3), np.array([300e-12, 150e-12, 50e-12]))
    assert periods == pytest.approx([PERIOD - 150e-12, PERIOD - 100e-12], abs=1e-16)


@pytest.mark.parametrize("start", [300e-12, -300e-12])
def test_a_halving_error_is_corrected_with_the_right_sign(start):
    # (1 - 1/8) of the start over three cycles is 29.2 % a cycle, whichever side FB starts on
    share = correction(grid(), halving(start), PERIOD)
    print(f"start {start * 1e12:+.0f} ps: {share * 100:.2f} % a cycle")
    assert share == pytest.approx(0.875 / 3, rel=1e-9)
    assert correction_right(share) == 1


@pytest.mark.parametrize("start", [300e-12, -300e-12])
def test_a_growing_error_is_the_wrong_sign(start):
    share = correction(grid(), halving(start, ratio=1.3), PERIOD)
    assert share == pytest.approx(-(1.3 ** 3 - 1) / 3, rel=1e-9)
    assert correction_right(share) == 0


def test_a_slow_preset_does_not_hide_the_correction():
    # FB holds 300 ps late while the ring runs free 0.2 % slow, so the loop takes 80 ps out of every period
    errors = np.full(11, 300e-12)
    slow = PERIOD * 1.002
    assert correction(grid(), errors, slow) == pytest.approx(80e-12 / 300e-12, rel=1e-6)
    assert correction_right(correction(grid(), errors, slow)) == 1

    # the same errors from a ring that runs free 0.2 % fast mean the loop slowed it while FB was late
    fast = PERIOD * 0.998
    assert correction(grid(), errors, fast) == pytest.approx(-80e-12 / 300e-12, rel=1e-6)
    assert correction_right(correction(grid(), errors, fast)) == 0


def test_a_loop_that_does_nothing_is_no_correction():
    # the error grows by the free-running drift alone, 40 ps a cycle
    slow = PERIOD + 40e-12
    errors = 300e-12 + 40e-12 * np.arange(11)
    assert correction(grid(), errors, slow) == pytest.approx(0.0, abs=1e-6)
    assert correction_right(correction(grid(), errors, slow)) == 0


def test_the_floor_of_the_correction():
    assert correction_right(0.06) == 1
    assert correction_right(0.04) == 0
    assert correction_right(-0.5) == 0
    assert correction_right(math.nan) == 0


def test_a_cycle_without_an_fb_edge_is_no_correction():
    errors = halving()
    errors[2] = math.nan
    assert math.isnan(correction(grid(), errors, PERIOD))
    errors = halving()
    errors[0] = math.nan
    assert math.isnan(correction(grid(), errors, PERIOD))
    assert correction_right(correction(grid(), errors, PERIOD)) == 0


@pytest.mark.parametrize("times, errors, free", [
    (grid(3), halving(cycles=3), PERIOD),
    (grid(11), halving(cycles=10), PERIOD),
    (grid(11)[::-1], halving(), PERIOD),
    (np.append(grid(10), math.nan), halving(), PERIOD),
    (grid(), np.append(halving(cycles=10), math.inf), PERIOD),
    (grid(), halving(start=50e-12), PERIOD),
    (grid(), halving(), 0.0),
    (grid(), halving(), -PERIOD),
    (grid(), halving(), math.nan)])
def test_correction_rejects_garbled_or_small_starts(times, errors, free):
    with pytest.raises(ValueError):
        correction(times, errors, free)


def test_verdict_needs_the_count_and_the_sign():
    assert verdict(0, 1) == 1
    assert verdict(1, 1) == 0
    assert verdict(0, 0) == 0
    assert verdict(3, 0) == 0


# Block runs

def test_one_process_runs_the_pump_run_before_the_ring_runs(tmp_path, monkeypatch):
    running = []
    done = threading.Event()

    def pump_start(header, netlist, folder, vdd, pool):
        def pump():
            running.append("pumps")
            done.set()
            return "log"
        return pool.submit(pump)

    def ring_table(header, netlist, folder, vdd, pool):
        running.append("ring" if done.is_set() else "ring beside the pumps")
        return tt_table()

    monkeypatch.setattr(ratio_cycles.characterise, "pump_start", pump_start)
    monkeypatch.setattr(ratio_cycles.characterise, "ring_table", ring_table)
    monkeypatch.setattr(ratio_cycles.characterise, "pump_model", lambda log: logic_bench.pumps("tt"))
    parameters = ratio_cycles.block_parameters("header", "netlist", tmp_path, 1.8, "tt", 1)
    assert running == ["pumps", "ring"]
    assert parameters.corner == "tt"
    with pytest.raises(ValueError):
        ratio_cycles.block_parameters("header", "netlist", tmp_path, 1.8, "tt", 0)


# Bench on a stand-in circuit

def measured_tt():
    return model.Parameters(tt_table(), logic_bench.pumps("tt"), corner="tt")


def stand_in(parameters, free_period, divide=None, swapped=False):
    """A stand-in for run_transistors: the model started at the free-running frequency, or a loop whose pumps are
    swapped (its error grows), and a divider that counts divide ring cycles."""
    def run(header, netlist, folder, vdd, ratio, entry, vi, cycles, name="whole", lead=None, title=None):
        assert lead == ratio_cycles.LATE and cycles == ratio_cycles.CYCLES
        if swapped:
            errors = 0.29e-9 * 1.4 ** np.arange(cycles + 1)
        else:
            controls = lock_bench.controls_of(entry, ratio)
            vi_free = lock_bench.free_running_vi(parameters.table, entry.band, ratio, free_period)
            errors = lock_bench.model_errors(parameters, controls, vi_free, 0.29e-9, cycles + 1)
        times = grid(cycles + 1)
        return {"times": times, "errors": errors, "counts": np.full(cycles, divide or ratio), "power": 4.5e-3,
                "points": 20000, "seconds": 400.0, "simulated": float(times[-1]), "free_period": free_period,
                "traces": {}}
    return run


def run_bench(tmp_path, monkeypatch, capsys, ratio, free_period, **faults):
    parameters = measured_tt()
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", tmp_path),
                        ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_RATIO", f"{ratio}.0")):
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(ratio_cycles, "block_parameters", lambda *arguments: parameters)
    monkeypatch.setattr(lock_bench, "run_transistors", stand_in(parameters, free_period, **faults))
    assert ratio_cycles.main(["--processes", "1"]) == 0
    log = capsys.readouterr().out
    print(log)
    return log, dict(re.findall(r"(?m)^(\w+) = (\S+)$", log))


def test_a_right_loop_passes_and_names_its_run(tmp_path, monkeypatch, capsys):
    log, figures = run_bench(tmp_path, monkeypatch, capsys, 24, PERIOD * 1.001)
    entry = calibrate.calibrate(measured_tt())[24]
    assert (f"presets: band {entry.band}, PCODE {entry.pcode}, ICODE {entry.icode} from the table's row for "
            "ratio 24") in log
    for name in ["count_errors", "correction_right", "correction_pct", "start_error_ps", "tenth_error_ps",
                 "free_offset_pct", "cycles_right"]:
        assert re.search(rf"(?m)^figure {name} from the ten-cycle run.*\n{name} = ", log), name
    assert figures["count_errors"] == "0" and figures["correction_right"] == "1" and figures["cycles_right"] == "1"
    assert float(figures["start_error_ps"]) == pytest.approx(290, abs=0.5)
    assert abs(float(figures["tenth_error_ps"])) < 100
    assert float(figures["free_offset_pct"]) == pytest.approx(0.1, abs=1e-6)

    # the model takes out about half the error in the first cycle
    assert 15 < float(figures["correction_pct"]) < 45
    assert "verdict: ratio 24 at tt: pass" in log

    # one record of the run, and a row a reference cycle
    with open(tmp_path / ratio_cycles.RECORD, newline="") as source:
        rows = list(csv.DictReader(source))
    assert len(rows) == 1 and rows[0]["ratio"] == "24" and rows[0]["verdict"] == "1"
    assert rows[0]["band"] == str(entry.band) and rows[0]["pcode"] == str(entry.pcode)
    with open(tmp_path / ratio_cycles.CYCLE_RECORD, newline="") as source:
        cycles = list(csv.DictReader(source))
    assert len(cycles) == 11 and cycles[-1]["ring_cycles"] == "-1"


def test_a_miscounting_divider_is_a_miss(tmp_path, monkeypatch, capsys):
    log, figures = run_bench(tmp_path, monkeypatch, capsys, 31, PERIOD, divide=32)
    assert figures["count_errors"] == "10"
    assert figures["correction_right"] == "1" and figures["cycles_right"] == "0"
    assert "verdict: ratio 31 at tt: miss" in log


def test_swapped_pumps_are_a_miss(tmp_path, monkeypatch, capsys):
    log, figures = run_bench(tmp_path, monkeypatch, capsys, 16, PERIOD)
    assert figures["cycles_right"] == "1"
    log, figures = run_bench(tmp_path, monkeypatch, capsys, 16, PERIOD, swapped=True)
    assert figures["count_errors"] == "0"
    assert figures["correction_right"] == "0" and figures["cycles_right"] == "0"
    assert float(figures["correction_pct"]) < 0
    assert "a correction of the wrong sign" in log


# Summary of the runs

def record(ratio, passed=1, corner="tt"):
    return {"corner": corner, "ratio": ratio, "band": 1, "pcode": 7, "icode": 7, "kick": 1, "vi_v": 0.91,
            "free_offset_pct": 0.02, "start_error_ps": 290.0, "tenth_error_ps": -20.0, "correction_pct": 30.0,
            "correction_right": passed, "count_errors": 0, "verdict": passed, "time_points": 20000, "cpu_s": 400.0}


def write_runs(folder, records):
    for index, values in enumerate(records):
        place = folder / f"tt_ratio_{index}"
        place.mkdir(parents=True)
        ratio_cycles.write_record(place, values)


def test_summary_lists_every_ratio_in_order(tmp_path, capsys):
    write_runs(tmp_path, [record(ratio) for ratio in (32, 16, 24)])
    assert ratio_cycles.main(["--summary", str(tmp_path), "--ratios", "16,24,32"]) == 0
    log = capsys.readouterr().out
    print(log)
    rows = [line for line in log.split("\n") if re.match(r"\| tt \| \d+ ", line)]
    assert [row.split("|")[2].strip() for row in rows] == ["16", "24", "32"]
    assert all(row.rstrip().endswith("| right | pass |") for row in rows)
    assert "3 of 3 ratios pass" in log


def test_summary_counts_a_missing_ratio_and_a_miss(tmp_path, capsys):
    write_runs(tmp_path, [record(16), record(17, passed=0)])
    assert ratio_cycles.main(["--summary", str(tmp_path), "--ratios", "16-18"]) == 1
    log = capsys.readouterr().out
    assert "| tt | 17 |" in log and "| wrong | miss |" in log
    assert "| | 18 | | | | | | | | | | | 0 runs |" in log
    assert "1 of 3 ratios pass" in log


def test_summary_counts_a_doubled_ratio_and_refuses_one_not_asked_for(tmp_path):
    write_runs(tmp_path, [record(16), record(16)])
    lines, misses = ratio_cycles.summary(ratio_cycles.read_records(tmp_path), [16])
    assert misses == 1 and lines[-1].endswith("2 runs |")
    with pytest.raises(RuntimeError):
        ratio_cycles.summary([record(16), record(20)], [16])


@pytest.mark.parametrize("text", ["", "corner,ratio\ntt,16\n",
                                  ",".join(ratio_cycles.FIELDS) + "\n" + ",".join(["tt"] + ["1"] * 15) + "\n"
                                  + ",".join(["tt"] + ["1"] * 15) + "\n",
                                  ",".join(ratio_cycles.FIELDS) + "\n" + ",".join(["tt", "x"] + ["1"] * 14) + "\n",
                                  ",".join(ratio_cycles.FIELDS) + "\n" + ",".join(["tt"] + ["1"] * 14) + "\n"])
def test_summary_rejects_a_garbled_record(tmp_path, text):
    (tmp_path / ratio_cycles.RECORD).write_text(text)
    with pytest.raises(RuntimeError):
        ratio_cycles.read_records(tmp_path)
    with pytest.raises(RuntimeError):
        ratio_cycles.read_records(tmp_path / "empty")


def test_ratio_lists():
    assert ratio_cycles.ratio_list("16-32") == list(range(16, 33))
    assert ratio_cycles.ratio_list("16,24,32") == [16, 24, 32]
    for bad in ["15-20", "16,33", "x", "16,16", "20-18", ""]:
        with pytest.raises(Exception):
            ratio_cycles.ratio_list(bad)
    for bad in (["--processes", "0"], ["--ratios", "12"]):
        with pytest.raises(SystemExit):
            ratio_cycles.arguments(bad)
