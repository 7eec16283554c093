"""Front bench post script"""

import re
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from lyncet import front_post
from lyncet.divider_post import PHASES, SELECTS

CASES = Path(__file__).parent / "cases"
PERIOD = 1e-9
VDD = 1.8
EDGE = 40e-12
PHASE_DELAY = 150e-12
CLOCK_DELAY = 200e-12
MUX_DELAY = 150e-12
MUX_SHORTEST = 120e-12
RELEASE = 8 * PERIOD


def switch_cases():
    return tomllib.loads((CASES / "front_switches.toml").read_text())


def toggles(rises, falls, high_at_start=False):
    """Sorted (time, level) edges of a logic signal."""
    edges = [(time, 1) for time in rises] + [(time, 0) for time in falls]
    return high_at_start, sorted(edges)


def level_at(signal, time):
    """Logic level of a signal just after time."""
    level, edges = signal
    for edge, value in edges:
        if edge > time:
            break
        level = value
    return level


def muxout(clocks, selects):
    """MUXOUT edges from the clocks and latch outputs at the mux, with a gate's delay and inertia."""
    events = sorted({time for signal in (*clocks.values(), *selects.values()) for time, _ in signal[1]})
    level, edges = 0, []
    for time in events:
        value = int(any(level_at(clocks[phase], time) and level_at(selects[phase], time) for phase in PHASES))
        if value != level:
            edges.append((time + MUX_DELAY, value))
            level = value

    # swallow pulses shorter than the gate can pass
    kept = []
    for edge in edges:
        if kept and edge[0] - kept[-1][0] < MUX_SHORTEST:
            kept.pop()
        else:
            kept.append(edge)
    return 0, kept


def waveform(signal, time):
    """Voltage of a logic signal on the time grid, with linear edges of EDGE centred on each toggle."""
    level, edges = signal
    points = [(0.0, level * VDD)]
    for edge, value in edges:
        points += [(edge - EDGE / 2, (1 - value) * VDD), (edge + EDGE / 2, value * VDD)]
    return np.interp(time, *zip(*points))


def synthesise(case, folder):
    """Write front.dat for a case of front_switches.toml and return the number of switches that happen.

    Switch j hands MUXOUT from phase P to the lagging phase Q, whose clock rises at the mux at t_a. Q's latch output
    rises at t_a + PERIOD - late, so that P's clock falls late after the handover, and P's latch output falls early
    after the handover. Q's select request rises, and P's falls, 2.35 periods before t_a, as the pointer does after
    the MUXOUT fall in the cycle before.
    """
    count = case.get("count", 28)
    early = [case["early_ps"] * 1e-12] * count
    late = [case["late_ps"] * 1e-12] * count
    for switch in case.get("switches", []):
        early[switch["index"]] = switch.get("early_ps", early[switch["index"]] * 1e12) * 1e-12
        late[switch["index"]] = switch.get("late_ps", late[switch["index"]] * 1e12) * 1e-12

    # place the latch outputs and requests of each switch
    selected, t_a, happened = 0, 9.25 * PERIOD + PHASE_DELAY + CLOCK_DELAY, 0
    on = {phase: ([], []) for phase in PHASES}
    requests = {phase: ([], []) for phase in PHASES}
    for index in range(count):
        incoming = (selected + 1) % 4
        last = t_a
        if index in case.get("skip", []):
            t_a += 4 * PERIOD
            continue
        t_on = t_a + PERIOD - late[index]
        on[PHASES[incoming]][0].append(t_on)
        on[PHASES[selected]][1].append(max(t_a, t_on) + early[index])
        requests[PHASES[incoming]][0].append(t_a - 2.35 * PERIOD)
        requests[PHASES[selected]][1].append(t_a - 2.35 * PERIOD)
        selected, t_a, happened = incoming, t_a + 5 * PERIOD, happened + 1
    end = last + 3 * PERIOD

    # build the clocks and phases until three periods after the last window opens
    cycles = int(end / PERIOD) + 1
    clock_rises = (np.arange(cycles) + 0.25) * PERIOD
    signals = {"divck": toggles(clock_rises, clock_rises + PERIOD / 2),
               "rstb": toggles([RELEASE], [])}
    for offset, phase in enumerate(PHASES):
        rises = clock_rises[offset::4] + PHASE_DELAY + case.get("skew_ps", {}).get(phase, 0) * 1e-12
        signals[phase] = toggles(rises, rises + 2 * PERIOD)
        signals[f"c_{phase}"] = toggles(rises + CLOCK_DELAY, rises + 2 * PERIOD + CLOCK_DELAY)
        signals[f"on_{phase}"] = toggles(*on[phase], high_at_start=phase == "x")
        signals[SELECTS[phase]] = toggles(*requests[phase], high_at_start=phase == "x")
    signals["muxout"] = muxout({phase: signals[f"c_{phase}"] for phase in PHASES},
                               {phase: signals[f"on_{phase}"] for phase in PHASES})

    # sample every signal on the corners of all edges, since wrdata writes one scale for all
    corners = [0.0, end] + [edge + side * EDGE / 2 for signal in signals.values() for edge, _ in signal[1]
                            for side in (-1, 1)]
    time = np.unique(np.clip(corners, 0.0, end))
    columns = []
    for name in front_post.NAMES:
        columns += [time, waveform(signals[name], time)]
    np.savetxt(folder / "front.dat", np.column_stack(columns), fmt="%.9e")
    return happened


def run_post(folder, monkeypatch, capsys):
    """Run the post on a folder; return its exit (0 or the error) and its figures."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    try:
        front_post.main()
        outcome = 0
    except (RuntimeError, ValueError) as error:
        outcome = str(error)
    printed = capsys.readouterr().out
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", printed, re.M)}
    return outcome, figures


@pytest.mark.parametrize("name", ["even", "late_side_least", "early_worst_first", "late_worst_first",
                                  "outgoing_select_early", "y_late", "y_late_xb_early", "yb_late"])
def test_known_sides(name, tmp_path, monkeypatch, capsys):
    case = switch_cases()[name]
    print(f"case {name}: expect {case['expect']}")
    synthesise(case, tmp_path)
    outcome, figures = run_post(tmp_path, monkeypatch, capsys)
    assert outcome == 0
    for figure, value in case["expect"].items():
        assert figures[figure] == pytest.approx(value, abs=1.0), figure


def test_select_timing_is_reported(tmp_path, monkeypatch, capsys):
    print("requests 2.35 periods before the clock at the mux leave 2.15 ns of setup to the raw phase")
    synthesise(switch_cases()["even"], tmp_path)
    outcome, figures = run_post(tmp_path, monkeypatch, capsys)
    assert outcome == 0
    assert figures["select_setup_ps"] == pytest.approx(2350 - CLOCK_DELAY * 1e12, abs=1.0)


@pytest.mark.parametrize("name", ["missed_switch", "short_run"])
def test_broken_switching_fails(name, tmp_path, monkeypatch, capsys):
    case = switch_cases()[name]
    print(f"case {name}: the post must stop with '{case['expect']}'")
    synthesise(case, tmp_path)
    outcome, figures = run_post(tmp_path, monkeypatch, capsys)
    assert outcome != 0 and case["expect"] in outcome
    assert "window_margin_ps" not in figures


def test_missing_and_garbled_files_fail(tmp_path, monkeypatch, capsys):
    print("an empty run folder and a garbled front.dat must fail with no figure printed")
    outcome, figures = run_post(tmp_path, monkeypatch, capsys)
    assert outcome != 0 and not figures
    shutil.copy(CASES / "front_garbled.dat", tmp_path / "front.dat")
    outcome, figures = run_post(tmp_path, monkeypatch, capsys)
    assert outcome != 0 and not figures


def test_post_needs_signoff_folder(monkeypatch):
    print("without SIGNOFF_DIR the script stops with an error")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(RuntimeError, match="SIGNOFF_DIR is not set"):
        front_post.main()
