"""Lock bench tests"""

import csv
import math
import re

import numpy as np
import pytest

from lyncet import calibrate, lock_bench, logic_bench, model, plot_lock
from lyncet.lock_bench import bits, ratio_codes

PERIOD = model.PERIOD
CASES = lock_bench.ROOT / "tests" / "cases"
DIVN = """.subckt divn VDD VSS RSTB MUXOUT DIVN2 DIVN1 DIVN0 DIVK1 DIVK0 SX SY SXB SYB FB
xtc c2 c1 c0 VSS VSS VDD VDD tc sky130_fd_sc_hd__nor3_1
xfb MUXOUT tc RSTB VSS VSS VDD VDD
+ FB sky130_fd_sc_hd__dfrtp_2
.ends
"""


def table(slope=440e6, kvp=1.3e9, bands=4):
    vi = np.linspace(0.45, 1.25, 9)
    vp = np.array([-0.2, 0.0, 0.2])
    frequencies = [[[(600e6 + slope * (level - 0.45) ** 1.5) * (1 + 0.1 * band) + kvp * offset * (1 + 0.3 * offset)
                     for offset in vp] for level in vi] for band in range(bands)]
    return model.TuningTable(vi, vp, frequencies)


def stand_in():
    return model.Parameters(table(bands=1), model.Pumps.geometric(100e-6, 25e-6, 1.5e3, 3e-12, 20e-12))


def measured_tt():
    """The tt tuning table of tests/cases with the logic bench's tt pumps."""
    return model.Parameters(model.TuningTable.read_csv(CASES / "ring_table_tt.csv"), logic_bench.pumps("tt"),
                            corner="tt")


# Pin codes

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


def test_ratio_from_the_environment_may_carry_a_decimal_point():
    assert lock_bench.whole_number("32.0") == 32
    assert lock_bench.whole_number("31") == 31
    for bad in ["31.5", "x", ""]:
        with pytest.raises(ValueError):
            lock_bench.whole_number(bad)


# Code table

def code_table(*entries):
    codes = calibrate.CodeTable()
    for entry in entries:
        codes.entries[entry.ratio] = entry
    return codes


def test_code_table_marks_the_ratio_of_the_run_once():
    codes = code_table(calibrate.Entry(32, 1, 7, 7, 1, True), calibrate.Entry(30, 1, 6, 7, -2, True),
                       calibrate.Entry(31, 1, 7, 6, 0, False))
    lines = lock_bench.code_table_lines(codes, 31)
    print("\n".join(lines))
    assert [re.search(r"ratio (\d+)", line).group(1) for line in lines] == ["30", "31", "32"]
    assert [line.endswith("<- this run") for line in lines] == [False, True, False]
    assert lines[1].startswith("calibration: ratio 31: band 1, PCODE 7, ICODE 6, KICK 0, invalid")
    assert all(" = " not in line for line in lines)
    with pytest.raises(RuntimeError):
        lock_bench.code_table_lines(codes, 29)


def test_presets_take_the_ratio_from_the_whole_calibration(tmp_path, monkeypatch):
    parameters = measured_tt()
    monkeypatch.setattr(lock_bench.characterise, "parameters", lambda *arguments: parameters)
    print("calibrating ratios 16 to 32 on the tt table")
    _, codes, entry, vi = lock_bench.presets("header", "netlist", tmp_path, 1.8, "tt", 32)
    assert sorted(codes.entries) == list(range(16, 33))
    assert entry == codes[32] == calibrate.calibrate(parameters)[32]
    assert parameters.table.frequency(entry.band, vi) == pytest.approx(800e6, rel=1e-9)


def test_presets_refuse_a_ratio_marked_invalid(tmp_path, monkeypatch):
    monkeypatch.setattr(lock_bench.characterise, "parameters", lambda *arguments: measured_tt())
    invalid = code_table(*(calibrate.Entry(ratio, 1, 7, 7, 0, ratio != 32) for ratio in range(16, 33)))
    monkeypatch.setattr(lock_bench.calibration, "calibrate", lambda *arguments, **options: invalid)
    with pytest.raises(RuntimeError, match="invalid"):
        lock_bench.presets("header", "netlist", tmp_path, 1.8, "tt", 32)


# Model record and starts

def test_model_record_starts_at_the_step_and_settles():
    parameters = stand_in()
    vi = parameters.table.lock_vi(0, 800e6)
    times, errors = lock_bench.model_record(parameters, model.Controls(ratio=32, band=0), vi, 1e-9, cycles=120)
    assert times.size == errors.size == 120
    assert times[:3] == pytest.approx([0.0, 40e-9, 80e-9], abs=1e-15)
    assert 0.8e-9 < errors[0] <= 1e-9
    assert np.all(np.isfinite(errors))
    assert abs(errors[-1] - errors[-2]) < 1e-12


def test_model_start_matches_the_circuit_first_error():
    parameters = stand_in()
    controls = model.Controls(ratio=32, band=0, pcode=8, icode=4)
    vi = parameters.table.lock_vi(0, 800e6)
    for measured in (900e-12, 250e-12):
        step = lock_bench.model_start(parameters, controls, vi, measured)
        assert step > measured
        first = lock_bench.model_record(parameters, controls, vi, step, cycles=2)[1][0]
        assert first == pytest.approx(measured, abs=0.2e-12)


@pytest.mark.parametrize("offset", [0.01, -0.01])
def test_free_running_vi_moves_down_for_a_slow_ring_and_up_for_a_fast_one(offset):
    tuning = table(bands=1)
    lock = tuning.lock_vi(0, 800e6)
    free_period = PERIOD * (1 + offset)
    vi = lock_bench.free_running_vi(tuning, 0, 32, free_period)
    print(f"FB {offset:+.0%} in period: VI {vi:.4f} V against {lock:.4f} V at lock")
    assert (vi - lock) * offset < 0
    assert tuning.frequency(0, vi) == pytest.approx(32 / free_period, rel=1e-9)

    # 1 % of 800 MHz over the band's VI slope near the lock point
    kvi, _ = tuning.gains(0, lock)
    assert vi - lock == pytest.approx(-offset / (1 + offset) * 800e6 / kvi, rel=0.05)


def test_free_running_vi_rejects_a_period_outside_the_table_or_garbled():
    tuning = table(bands=1)
    with pytest.raises(RuntimeError):
        lock_bench.free_running_vi(tuning, 0, 32, 2 * PERIOD)
    for bad in (0.0, -PERIOD, math.nan):
        with pytest.raises(ValueError):
            lock_bench.free_running_vi(tuning, 0, 32, bad)


def test_a_slow_start_keeps_fb_late_longer_than_the_lock_point_start():
    parameters = stand_in()
    controls = model.Controls(ratio=32, band=0, pcode=8, icode=4)
    lock = parameters.table.lock_vi(0, 800e6)
    slow = lock_bench.free_running_vi(parameters.table, 0, 32, PERIOD * 1.009)
    fast = lock_bench.free_running_vi(parameters.table, 0, 32, PERIOD / 1.009)
    at_lock = lock_bench.model_errors(parameters, controls, lock, 1e-9, 40)
    from_slow = lock_bench.model_errors(parameters, controls, slow, 1e-9, 40)
    from_fast = lock_bench.model_errors(parameters, controls, fast, 1e-9, 40)
    assert from_slow[0] == pytest.approx(1e-9, abs=0.2e-12) and from_fast[0] == pytest.approx(1e-9, abs=0.2e-12)

    # 0.9 % of a reference period is 360 ps of drift a cycle, which the integral path must take away
    assert from_slow[1] - at_lock[1] == pytest.approx(360e-12, rel=0.2)
    assert at_lock[1] - from_fast[1] == pytest.approx(360e-12, rel=0.2)
    assert np.all(from_slow[1:6] > at_lock[1:6]) and np.all(from_fast[1:6] < at_lock[1:6])


# Plan

def test_plan_covers_the_residue_and_the_judged_window():
    parameters = stand_in()
    controls = model.Controls(ratio=32, band=0, pcode=8, icode=4)
    vi = parameters.table.lock_vi(0, 800e6)
    judged, cycles = lock_bench.plan(parameters, controls, vi, 200)
    _, errors = lock_bench.model_record(parameters, controls, vi, lock_bench.STEP)
    assert judged == lock_bench.lockmeasure.residue_cycle(errors) > 0
    assert cycles == judged + 8
    assert lock_bench.plan(parameters, controls, vi, cycles) == (judged, cycles)
    with pytest.raises(RuntimeError, match="more than"):
        lock_bench.plan(parameters, controls, vi, cycles - 1)


def test_most_cycles_is_a_required_positive_count():
    assert lock_bench.arguments(["--most-cycles", "64"]).most_cycles == 64
    for bad in ([], ["--most-cycles", "0"], ["--most-cycles", "6.5"]):
        with pytest.raises(SystemExit):
            lock_bench.arguments(bad)


# Deck

def fake_files(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    cells = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__dfrtp_2"]
    netlist.write_text(DIVN + "".join(f".subckt {cell} A\n.ends\n" for cell in cells))
    return header, netlist


def test_transistor_deck_is_bounded_by_simulated_time(tmp_path):
    header, netlist = fake_files(tmp_path)
    entry = calibrate.Entry(31, 5, 4, 2, 0, True)
    deck = lock_bench.transistor_deck(header, netlist, 1.8, 31, entry, 0.9, 1e-9, 10, "whole run")
    lines = deck.split("\n")
    instance = " ".join(line.lstrip("+ ") for line in lines if line.startswith(("xpll", "+ ")))
    pins = instance.split()[1:-1]
    assert pins[6:12] == ["tie_lo"] * 6
    assert pins[12:16] == ["tie_lo", "tie_hi", "tie_lo", "tie_lo"]
    assert pins[16:20] == ["tie_lo", "tie_lo", "tie_hi", "tie_lo"]
    assert pins[20:24] == ["tie_lo", "tie_hi", "tie_lo", "tie_hi"]
    assert pins[24:29] == ["tie_hi", "tie_hi", "tie_lo", "tie_hi", "tie_hi"]
    assert pins[29:] == ["clkout", "fb", "vilo", "vihi"]
    assert ".ic v(xpll.vi)=0.90000 v(xpll.outp)=0 v(xpll.outn)=1.8" in lines
    assert "let finish = ref_start + 4.030000000e-07" in lines
    assert "let ref_start = fb_second + fb_cycles * fb_period - 1.000000000e-09" in lines
    assert "print fb_period ref_start finish" in lines
    assert lines.index("print fb_period ref_start finish") < lines.index("resume")
    assert lines.index("delete all") < lines.index("stop when time > $&finish") < lines.index("resume")
    assert "rusage all" in lines and "timeout" not in deck


# Bench on a model circuit

def model_circuit(parameters, free_period, first_error=0.95e-9):
    """A stand-in for run_transistors: the model itself, started at the free-running frequency, as the circuit."""
    def run(header, netlist, folder, vdd, ratio, entry, vi, cycles, name="whole"):
        controls = lock_bench.controls_of(entry, ratio)
        vi_free = lock_bench.free_running_vi(parameters.table, entry.band, ratio, free_period)
        errors = lock_bench.model_errors(parameters, controls, vi_free, first_error, cycles + 1)
        times = 130e-9 + PERIOD * np.arange(cycles + 1)
        time = np.linspace(0.0, times[-1], 50)
        level = (time, np.full(time.size, 0.85))
        return {"times": times, "errors": errors, "counts": np.full(cycles, ratio), "power": 4.5e-3,
                "points": 1000, "seconds": 10.0, "simulated": float(times[-1]), "free_period": free_period,
                "traces": {"vi": level, "vp": level, "vmid": level}}
    return run


def run_bench(tmp_path, monkeypatch, capsys, free_period):
    parameters = measured_tt()
    header, netlist = fake_files(tmp_path)
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", tmp_path),
                        ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_RATIO", "32")):
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(lock_bench.characterise, "parameters", lambda *arguments: parameters)
    monkeypatch.setattr(lock_bench, "run_transistors", model_circuit(parameters, free_period))
    assert lock_bench.main(["--most-cycles", "80"]) == 0
    log = capsys.readouterr().out
    print(log)
    return log, dict(re.findall(r"(?m)^(\w+) = (\S+)$", log))


def test_every_figure_names_the_whole_run(tmp_path, monkeypatch, capsys):
    log, figures = run_bench(tmp_path, monkeypatch, capsys, PERIOD * 1.009)
    names = ["locked", "static_phase_error_ps", "settle_us", "agreement_pct", "agreement_table_start_pct",
             "free_offset_pct", "count_errors", "power_mw"]
    for name in names:
        assert re.search(rf"(?m)^figure {name} from the whole transistor run.*\n{name} = ", log), name
    assert re.search(r"(?m)^figure agreement_pct from the whole transistor run against the model started from the "
                     r"run's measured free-running offset$", log)
    entry = calibrate.calibrate(measured_tt())[32]
    assert (f"calibration: ratio 32: band {entry.band}, PCODE {entry.pcode}, ICODE {entry.icode}, KICK {entry.kick}, "
            "valid   <- this run") in log
    assert f"presets: band {entry.band}, PCODE {entry.pcode}, ICODE {entry.icode} from the table's row for ratio 32" in log

    # a circuit that is the offset-started model agrees with it within the start's search tolerance, and differs from
    # the lock-point start by 0.9 % of a period a cycle, integrated
    assert float(figures["free_offset_pct"]) == pytest.approx(0.9, abs=1e-5)
    assert float(figures["agreement_pct"]) == pytest.approx(0.0, abs=0.05)
    assert float(figures["agreement_table_start_pct"]) > 30
    assert figures["locked"] == "1" and figures["count_errors"] == "0"
    assert float(figures["power_mw"]) == pytest.approx(4.5)

    # records for the plot
    with open(tmp_path / "lock_errors.csv", newline="") as source:
        rows = list(csv.DictReader(source))
    assert list(rows[0]) == ["time_s", "error_s", "model_error_s", "table_model_error_s"]
    assert float(rows[0]["error_s"]) == pytest.approx(0.95e-9, abs=0.2e-12)
    assert all(float(row["error_s"]) == pytest.approx(float(row["model_error_s"]), abs=0.5e-12) for row in rows)


def test_a_fast_ring_gives_a_negative_offset(tmp_path, monkeypatch, capsys):
    log, figures = run_bench(tmp_path, monkeypatch, capsys, PERIOD / 1.005)
    assert float(figures["free_offset_pct"]) == pytest.approx(100 * (1 / 1.005 - 1), abs=1e-5)
    assert "ring runs 0.498 % fast" in log
    assert float(figures["agreement_pct"]) == pytest.approx(0.0, abs=0.05)


# Plot

def test_plot_names_its_run_and_reads_the_bench_records(tmp_path):
    errors = tmp_path / "lock_errors.csv"
    errors.write_text("time_s,error_s,model_error_s,table_model_error_s\n1.3e-07,9.5e-10,9.5e-10,9.5e-10\n"
                      "1.7e-07,8.1e-10,7.9e-10,5.0e-10\n2.1e-07,nan,6.6e-10,2.6e-10\n")
    (tmp_path / "lock_controls.csv").write_text("time_s,vi_v,vp_v,vmid_v\n0,0.89,0.85,0.85\n2e-07,0.9,0.86,0.85\n")
    output = tmp_path / "plot" / "lock.png"
    plot_lock.main([str(errors), str(output), "--run", "signoff sim lock, tt"])
    assert output.stat().st_size > 1000
    assert "signoff sim lock, tt" in plot_lock.title("signoff sim lock, tt")
    with pytest.raises(SystemExit):
        plot_lock.main([str(errors), str(output)])


@pytest.mark.parametrize("text", ["time_s,error_s\n1e-7,1e-9\n", "time_s,error_s,model_error_s\n1e-7,x,1e-9\n", ""])
def test_plot_rejects_garbled_records(tmp_path, text):
    path = tmp_path / "lock_errors.csv"
    path.write_text(text)
    with pytest.raises(RuntimeError):
        plot_lock.read_columns(path, ["time_s", "error_s", "model_error_s"])
    with pytest.raises(RuntimeError):
        plot_lock.read_columns(tmp_path / "missing.csv", ["time_s"])
