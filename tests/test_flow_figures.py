"""Flow bench figures"""

import json
import shutil
from pathlib import Path

import pytest

from lyncet import flow_figures

CASES = Path(__file__).parent / "cases"
PART = Path("sky130hd") / "lyncet_ctrl" / "base"


def table(corner, side, slacks):
    """One corner report section with a slack for each path group."""
    rows = "\n".join(f"{group:<30}{slack:>16.4f}" for group, slack in slacks.items())
    return f"corner {corner} {side}\nGroup                                    Slack\n{'-' * 46}\n{rows}\n\n"


def report(setup_slow, hold_slow, setup_fast, hold_fast):
    return (table("slow", "setup", {"clk_ref": setup_slow, "fb": 9.0})
            + table("slow", "hold", {"clk_ref": hold_slow, "fb": 0.8})
            + table("fast", "setup", {"clk_ref": setup_fast, "fb": 11.0})
            + table("fast", "hold", {"clk_ref": hold_fast, "fb": 0.9}))


@pytest.fixture
def run(tmp_path):
    """A flow work folder holding the case reports."""
    reports = tmp_path / "reports" / PART
    logs = tmp_path / "logs" / PART
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_corners.rpt", reports / "6_corners.rpt")
    shutil.copy(CASES / "flow_finish.rpt", reports / "6_finish.rpt")
    shutil.copy(CASES / "flow_route.json", logs / "5_2_route.json")
    shutil.copy(CASES / "flow_report.json", logs / "6_report.json")
    return tmp_path


def edit_json(path, **values):
    metrics = json.loads(path.read_text())
    metrics.update(values)
    path.write_text(json.dumps(metrics))


def test_case_report_slacks():
    slacks = flow_figures.read_corner_slacks((CASES / "flow_corners.rpt").read_text())
    assert slacks == {"slow": {"setup": 3.0089, "hold": 0.5972}, "fast": {"setup": 3.6976, "hold": 0.1413}}


def test_case_run_figures(run):
    found = flow_figures.figures(run)
    assert found["setup_slack_ns"] == pytest.approx(3.0089)
    assert found["setup_corner"] == "slow"
    assert found["hold_slack_ns"] == pytest.approx(0.1413)
    assert found["hold_corner"] == "fast"
    assert found["route_violations"] == 0
    assert found["power_mw"] == pytest.approx(1.90, rel=1e-3)
    assert found["cells"] == 6570
    assert found["area_um2"] == pytest.approx(50495.9)


@pytest.mark.parametrize("corners, setup, hold", [
    ((1.5, 0.30, 2.5, 0.20), (1.5, "slow"), (0.20, "fast")),
    ((2.5, 0.20, 1.5, 0.30), (1.5, "fast"), (0.20, "slow")),
    ((-0.25, 0.30, 0.40, -0.05), (-0.25, "slow"), (-0.05, "fast")),
    ((0.40, -0.05, -0.25, 0.30), (-0.25, "fast"), (-0.05, "slow")),
])
def test_worst_of_both_corners(corners, setup, hold):
    worst = flow_figures.worst_slacks(flow_figures.read_corner_slacks(report(*corners)))
    assert worst["setup"] == pytest.approx(setup)
    assert worst["hold"] == pytest.approx(hold)


def test_worst_path_group_is_taken():
    text = table("slow", "setup", {"asynchronous": 10.6, "path delay": -0.5, "clk_ref": 7.5})
    assert flow_figures.read_corner_slacks(text)["slow"]["setup"] == pytest.approx(-0.5)


def test_power_of_each_corner():
    text = (CASES / "flow_finish.rpt").read_text()
    assert flow_figures.read_power(text, "fast") == pytest.approx(1.90e-3)
    assert flow_figures.read_power(text, "slow") == pytest.approx(1.27e-3)


def test_routing_violations_are_read(run):
    edit_json(run / "logs" / PART / "5_2_route.json", detailedroute__route__drc_errors=7)
    assert flow_figures.figures(run)["route_violations"] == 7


def test_prints_figures(run, capsys):
    assert flow_figures.main([str(run)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 3.0089" in lines
    assert "hold_slack_ns = 0.1413" in lines
    assert "route_violations = 0" in lines
    assert "power_mw = 1.900" in lines


@pytest.mark.parametrize("name", ["reports/6_corners.rpt", "reports/6_finish.rpt", "logs/5_2_route.json",
                                  "logs/6_report.json"])
def test_missing_report_fails(run, name):
    folder, file = name.split("/")
    (run / folder / PART / file).unlink()
    with pytest.raises(FileNotFoundError):
        flow_figures.figures(run)


def test_missing_corner_fails():
    text = table("slow", "setup", {"clk_ref": 3.0}) + table("slow", "hold", {"clk_ref": 0.5})
    with pytest.raises(ValueError, match="fast"):
        flow_figures.worst_slacks(flow_figures.read_corner_slacks(text))


def test_run_without_fast_corner_fails(run):
    path = run / "reports" / PART / "6_corners.rpt"
    text = path.read_text()
    path.write_text(text[:text.index("corner fast setup")])
    with pytest.raises(ValueError, match="fast corner"):
        flow_figures.figures(run)


def test_missing_hold_side_fails():
    text = report(3.0, 0.5, 3.5, 0.2)
    text = text[:text.index("corner fast hold")]
    with pytest.raises(ValueError, match="no hold slack at the fast corner"):
        flow_figures.worst_slacks(flow_figures.read_corner_slacks(text))


def test_repeated_section_fails():
    text = report(3.0, 0.5, 3.5, 0.2).replace("corner fast hold", "corner fast setup")
    with pytest.raises(ValueError, match="twice"):
        flow_figures.read_corner_slacks(text)


@pytest.mark.parametrize("garbled", [
    "clk_ref                                 7.55.78",
    "No paths found.",
    "fb                                      INF",
])
def test_garbled_corner_report_fails(garbled):
    text = table("slow", "hold", {"clk_ref": 0.5}) + f"corner slow setup\nGroup    Slack\n-------\n{garbled}\n"
    with pytest.raises(ValueError, match="not understood"):
        flow_figures.read_corner_slacks(text)


def test_empty_table_fails():
    text = "corner slow setup\nGroup    Slack\n-------\n\n" + table("slow", "hold", {"clk_ref": 0.5})
    with pytest.raises(ValueError, match="no path group"):
        flow_figures.read_corner_slacks(text)


def test_garbled_power_table_fails():
    text = (CASES / "flow_finish.rpt").read_text().replace("4.39e-08   1.90e-03", "4.39e-08   n/a")
    with pytest.raises(ValueError, match="not understood"):
        flow_figures.read_power(text, "fast")


def test_power_outside_its_section_is_not_read():
    text = (CASES / "flow_finish.rpt").read_text().replace("finish report_power", "finish report_area")
    with pytest.raises(ValueError, match="no power table"):
        flow_figures.read_power(text, "fast")


def test_garbled_metrics_fail(run):
    path = run / "logs" / PART / "5_2_route.json"
    path.write_text(path.read_text()[:40])
    with pytest.raises(ValueError, match="not JSON"):
        flow_figures.figures(run)


def test_unread_violation_count_fails(run):
    path = run / "logs" / PART / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 32}))
    with pytest.raises(ValueError, match="drc_errors"):
        flow_figures.figures(run)


@pytest.mark.parametrize("side", ["setup", "hold"])
def test_report_against_metrics(run, side):
    edit_json(run / "logs" / PART / "6_report.json", **{f"finish__timing__{side}__ws": -0.2})
    with pytest.raises(ValueError, match=f"worst {side} slack"):
        flow_figures.figures(run)
