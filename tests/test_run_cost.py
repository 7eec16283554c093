"""CPU time table of a signoff run"""

import os
import shutil
from pathlib import Path

import pytest

from lyncet import run_cost

CASES = Path(__file__).resolve().parent / "cases" / "run_cost"
START = 1_700_000_000.0


def copy_case(name, tmp_path, seconds=None):
    """Copy a case folder and give each log the time after its command file that seconds names (default 10 s)."""
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    for command in folder.rglob("*.log.cmd"):
        log = command.with_name(command.name[: -len(".cmd")])
        taken = (seconds or {}).get(str(log.relative_to(folder)), 10.0)
        os.utime(command, (START, START))
        os.utime(log, (START + taken, START + taken))
    return folder


def runs_by_name(folder):
    return {(run.bench, run.point): run for run in run_cost.find_runs(folder)}


def test_deck_run_adds_ngspice_and_post():
    print("a deck run is ngspice's own time and its post's")
    log = CASES / "lyncet/spec/divider/ss_hot/run.log"
    assert run_cost.ngspice_seconds(log) == pytest.approx(202.576)


def test_last_elapsed_line_holds_the_whole_process(tmp_path):
    print("ngspice's elapsed time counts from the start, so the last line is taken, in either order of sizes")
    log = CASES / "lyncet/spec/divider/ss_hot_sample_1/run.log"
    assert run_cost.ngspice_seconds(log) == pytest.approx(240.0)
    reversed_log = tmp_path / "run.log"
    text = log.read_text()
    reversed_log.write_text(text.replace("= 10.5", "= FIRST").replace("= 240.0", "= 10.5").replace("= FIRST", "= 240.0"))
    assert run_cost.ngspice_seconds(reversed_log) == pytest.approx(10.5)


def test_every_run_of_the_case(tmp_path):
    print("every bench run, with CPU from ngspice, usage lines and file times")
    seconds = {"spec/divider/ss_hot/run.log": 203.0, "spec/divider/ss_hot/post.log": 1.5,
               "spec/pump/tt/command.log": 95.0}
    runs = runs_by_name(copy_case("lyncet", tmp_path, seconds))
    assert set(runs) == {("divider", "ss_hot"), ("divider", "ss_hot_sample_1"), ("pump", "tt"), ("loop", "ss_hot"),
                         ("ring", "tt"), ("lock", "tt"), ("loop_margin", "ss_hot (fault pump_p_cp_multiplier)"),
                         ("fault commands", "ctrl_farther_band"), ("ring_floor", "ff_cold"),
                         ("divider_startup", "ss_hot")}

    # deck runs
    assert runs["divider", "ss_hot"].cpu == pytest.approx(202.576 + 1.5)
    assert runs["divider", "ss_hot"].worker == pytest.approx(204.5)
    assert runs["divider", "ss_hot_sample_1"].cpu == pytest.approx(243.0)
    assert runs["ring_floor", "ff_cold"].cpu == pytest.approx(4.5 + 10.0)

    # command runs: two ngspice logs add up, and a usage line wins over the logs
    assert runs["pump", "tt"].cpu == pytest.approx(90.0)
    assert runs["pump", "tt"].worker == pytest.approx(95.0)
    assert runs["loop", "ss_hot"].cpu == pytest.approx(600.0)
    assert runs["loop_margin", "ss_hot (fault pump_p_cp_multiplier)"].cpu == pytest.approx(120.0)


def test_untimed_runs_are_unknown(tmp_path):
    print("a run whose logs lack a time is unknown, never zero")
    runs = runs_by_name(copy_case("lyncet", tmp_path))
    assert runs["ring", "tt"].cpu is None and runs["ring", "tt"].source == "ngspice log untimed"
    assert runs["lock", "tt"].cpu is None and "1 of 2 ngspice logs untimed" in runs["lock", "tt"].source
    assert runs["fault commands", "ctrl_farther_band"].cpu is None


def test_analysis_time_stands_only_without_reset(tmp_path):
    print("ngspice's analysis time holds the whole run only where the deck never resets the circuit")
    runs = runs_by_name(copy_case("lyncet", tmp_path))
    assert runs["ring_floor", "ff_cold"].cpu is not None
    assert runs["divider_startup", "ss_hot"].cpu is None
    log = CASES / "lyncet/spec/ring_floor/ff_cold/run.log"
    assert run_cost.ngspice_seconds(log) is None
    assert run_cost.ngspice_seconds(log, CASES / "lyncet/spec/divider_startup/ss_hot/run.sp") is None


def test_bench_sums_keep_unknown_runs_apart(tmp_path):
    print("the table sums known runs by bench and counts the unknown ones")
    folder = copy_case("lyncet", tmp_path)
    runs = run_cost.find_runs(folder)
    table = run_cost.by_bench(runs)
    assert table["divider"][:3] == (2, pytest.approx(202.576 + 10.0 + 243.0), 0)
    assert table["lock"][:3] == (1, 0.0, 1)
    text = run_cost.report(runs, folder)
    assert "| ring | tt | unknown |" in text
    assert "| lock | 1 | 0.0 and 1 unknown |" in text
    assert "total: 10 runs, CPU " in text and "and 4 unknown min" in text


def test_usage_line_reads_back():
    print("the usage line that a bench prints is the one the table reads")
    line = run_cost.usage_line()
    found = run_cost.USAGE.findall(line)
    assert len(found) == 1 and float(found[0]) > 0


def test_garbled_time_fails(tmp_path):
    print("a time that is not a number fails")
    with pytest.raises(ValueError, match="not a number"):
        run_cost.find_runs(copy_case("garbled", tmp_path))


def test_missing_folder_and_empty_folder_fail(tmp_path):
    print("a missing folder, or one without runs, fails")
    with pytest.raises(RuntimeError, match="not a folder"):
        run_cost.find_runs(tmp_path / "absent")
    (tmp_path / "spec").mkdir()
    with pytest.raises(RuntimeError, match="no bench run"):
        run_cost.find_runs(tmp_path)


def test_command_line_prints_the_table(tmp_path, capsys):
    print("the command prints both tables")
    seconds = {"spec/divider/ss_hot/run.log": 203.0, "spec/divider/ss_hot/post.log": 1.5}
    run_cost.main([str(copy_case("lyncet", tmp_path, seconds))])
    out = capsys.readouterr().out
    assert "| divider | ss_hot | 3.4 | 3.4 | ngspice, post by file times |" in out
    assert "| pump | 1 | 1.5 | 0.2 |" in out
