"""Tests of the block characterisation for the model"""

import math
from pathlib import Path
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from lyncet import characterise, lock_bench, model


STEPS = [vp for vp in characterise.VP_GRID if vp != 0.0]


def tuning(vi, vp):
    return 500e6 + 400e6 * vi + 1.5e9 * vp * (1.2 - 0.2 * vi)


def dwell_points():
    return {(float(level), vp): tuning(level, vp) for level in characterise.VI_GRID for vp in (0.0,)} | \
        {(level, vp): tuning(level, vp) for level in characterise.VP_AT_VI for vp in STEPS}


def test_vp_points_span_the_lock_points_with_a_small_step():
    # lock points reach 0.75 to 1.05 V over the corners, and VP moves by about 0.1 V in lock
    assert min(characterise.VP_AT_VI) <= 0.75 and max(characterise.VP_AT_VI) >= 1.05
    assert all(any(abs(level - anchor) < 1e-9 for level in characterise.VI_GRID) for anchor in characterise.VP_AT_VI)
    assert STEPS == [-0.1, 0.1]


def test_band_table_holds_the_measured_points_and_interpolates_vp_in_vi():
    grid = characterise.band_table(dwell_points())
    column = list(characterise.VI_GRID)
    low, high = (column.index(anchor) for anchor in characterise.VP_AT_VI)
    assert grid[4, 1] == pytest.approx(tuning(0.85, 0.0))
    assert grid[low, 0] == pytest.approx(tuning(0.75, -0.1))
    assert grid[high, 2] == pytest.approx(tuning(1.15, 0.1))

    # between the anchors the change with VP is interpolated in VI, and beyond them extended
    shift = lambda vi: tuning(vi, 0.1) - tuning(vi, 0.0)
    slope = (shift(1.15) - shift(0.75)) / 0.4
    assert grid[5, 2] == pytest.approx(tuning(0.95, 0.0) + shift(0.75) + 0.2 * slope)
    assert grid[0, 2] == pytest.approx(tuning(0.45, 0.0) + shift(0.75) - 0.3 * slope)
    assert grid[8, 2] == pytest.approx(tuning(1.25, 0.0) + shift(1.15) + 0.1 * slope)


def test_extended_continues_the_end_segments():
    values = characterise.extended([0.4, 0.6, 1.0, 1.4], [0.5, 1.0, 1.2], [1.0, 2.0, 4.0])
    assert np.allclose(values, [0.8, 1.2, 2.0, 6.0])


def test_band_table_accepts_a_flat_start_but_not_a_fall():
    points = dwell_points()
    points[(0.55, 0.0)] = points[(0.45, 0.0)]
    characterise.band_table(points)
    points[(0.55, 0.0)] = 0.97 * points[(0.45, 0.0)]
    with pytest.raises(RuntimeError):
        characterise.band_table(points)


def test_band_table_needs_every_point_and_the_sense_of_vp():
    points = dwell_points()
    del points[(0.95, 0.0)]
    with pytest.raises(RuntimeError):
        characterise.band_table(points)
    points = dwell_points()
    points[(0.75, 0.1)], points[(0.75, -0.1)] = points[(0.75, -0.1)], points[(0.75, 0.1)]
    with pytest.raises(RuntimeError):
        characterise.band_table(points)


def test_cycle_frequencies_of_a_known_oscillation():
    time = np.linspace(0, 20e-9, 20001)
    difference = np.sin(2 * np.pi * 800e6 * time + 0.3)
    middles, values = characterise.cycle_frequencies(time, difference)
    assert values.size > 25
    assert np.allclose(values, 800e6, rtol=1e-4)
    assert np.all(np.diff(middles) > 0)


def test_schedule_visits_every_point_once_and_rises_in_time():
    segments = characterise.ring_schedule(3)
    visited = [(level, vp) for _, _, level, vp, _ in segments]
    assert len(visited) == len(set(visited)) == len(characterise.VI_GRID) + 2 * len(characterise.VP_AT_VI)
    assert all(start < begin < stop for start, stop, _, _, begin in segments)
    vi, vp = characterise.schedule_waveforms(segments)
    assert all(later[0] > earlier[0] for earlier, later in zip(vi, vi[1:]))
    assert all(later[0] > earlier[0] for earlier, later in zip(vp, vp[1:]))


def test_band_points_finds_each_settled_dwell():
    segments = characterise.ring_schedule(0)
    middles, values = [], []
    for start, stop, level, vp, _ in segments:
        period = 1 / tuning(level, vp)
        times = np.arange(start + period / 2, stop - period / 2, period / 2)
        middles += list(times)
        values += [tuning(level, vp)] * times.size
    points = characterise.band_points(segments, np.array(middles), np.array(values))
    assert points[(1.25, 0.0)] == pytest.approx(tuning(1.25, 0.0))
    assert points[(0.75, -0.1)] == pytest.approx(tuning(0.75, -0.1))

    # a dwell still moving by more than 1 % is refused
    values = np.array(values)
    values[np.array(middles) > segments[-1][4]] *= np.linspace(1.0, 1.05, np.count_nonzero(np.array(middles) > segments[-1][4]))
    with pytest.raises(RuntimeError):
        characterise.band_points(segments, np.array(middles), values)


LOG = """leak_p = 1e-12
leak_i = 2e-10
{codes}
y_p_low = -9.0e-4 -1e-9
y_p_high = -9.0e-4 -2.0e-4
y_i_high = 0 -1.256637e-3
preset_vi = 0.823107
"""


def pump_log(up=1.0, down=1.0, ratio=1.074):
    lines = []
    for code in range(16):
        lines += [f"fup_{code}_p = {-up * 100e-6 * ratio ** code:.6e}", f"fup_{code}_i = {-up * 40e-6 * ratio ** code:.6e}",
                  f"fdn_{code}_p = {down * 100e-6 * ratio ** code:.6e}", f"fdn_{code}_i = {down * 40e-6 * ratio ** code:.6e}"]
    return LOG.format(codes="\n".join(lines))


def test_pump_figures_known_answers():
    currents, rp, cp, ci, leakage = characterise.pump_figures(pump_log())
    assert currents["p"][0][0] == pytest.approx(100e-6)
    assert currents["i"][1][15] == pytest.approx(40e-6 * 1.074 ** 15)
    assert rp == pytest.approx(1 / 9.0e-4)
    assert cp == pytest.approx(2.0e-4 / (2 * math.pi * 10e6))
    assert ci == pytest.approx(20e-12, rel=1e-4)
    assert leakage == pytest.approx(2e-10)


def test_pump_figures_reject_wrong_sense_and_missing_lines():
    with pytest.raises(RuntimeError):
        characterise.pump_figures(pump_log(up=-1.0))
    with pytest.raises(RuntimeError):
        characterise.pump_figures(pump_log(ratio=0.9))
    with pytest.raises(RuntimeError):
        characterise.pump_figures(pump_log().replace("y_i_high", "y_x_high"))
    with pytest.raises(RuntimeError):
        characterise.pump_figures(pump_log().replace("leak_i = 2e-10", "leak_i = nan"))
    with pytest.raises(RuntimeError):
        characterise.pump_figures(pump_log().replace("leak_i = 2e-10", "leak_i = two"))


def test_preset_level_reads_the_one_echoed_level():
    assert characterise.preset_level(pump_log()) == pytest.approx(0.823107)
    assert characterise.preset_level(pump_log().replace("0.823107", "0.90042")) == pytest.approx(0.90042)


@pytest.mark.parametrize("change", [
    ("preset_vi = 0.823107\n", ""),
    ("preset_vi = 0.823107", "preset_vi = 0.823107\npreset_vi = 0.823107"),
    ("preset_vi = 0.823107", "preset_vi = 0.823107\npreset_vi = 0.85"),
    ("preset_vi = 0.823107", "preset_vi = low"),
    ("preset_vi = 0.823107", "preset_vi = nan"),
    ("preset_vi = 0.823107", "preset_vi = 0.823107 0.85"),
    ("preset_vi = 0.823107", "preset_vi ="),
    ("preset_vi = 0.823107", "preset_vi = 1.8"),
    ("preset_vi = 0.823107", "preset_vi = 0.0"),
])
def test_preset_level_rejects_a_missing_doubled_or_garbled_line(change):
    log = pump_log()
    assert change[0] in log
    with pytest.raises(RuntimeError):
        characterise.preset_level(log.replace(change[0], change[1]))
    with pytest.raises(RuntimeError):
        characterise.pump_model(log.replace(change[0], change[1]))


def test_instance_connects_ports_by_name():
    text = ".subckt ring VDD VSS VI VP\n.ends\n"
    line = characterise.instance(text, "ring", "xring", {"VSS": "0", "vdd": "supply", "VI": "a", "VP": "b"})
    assert line == "xring supply 0 a b ring"
    with pytest.raises(RuntimeError):
        characterise.instance(text, "ring", "xring", {"VSS": "0", "VDD": "supply", "VI": "a"})
    with pytest.raises(RuntimeError):
        characterise.instance(text, "bias", "xbias", {})


def test_band_groups_cover_every_band_once_in_order():
    groups = characterise.band_groups(range(16))
    assert [band for group in groups for band in group] == list(range(16))
    assert [len(group) for group in groups] == list(characterise.RUN_BANDS)
    assert characterise.band_groups(range(5), (3, 2)) == [[0, 1, 2], [3, 4]]
    assert characterise.band_groups(range(5), (2, 3)) == [[0, 1], [2, 3, 4]]
    with pytest.raises(ValueError):
        characterise.band_groups(range(16), (6, 5, 3))
    with pytest.raises(ValueError):
        characterise.band_groups(range(16), (6, 5, 3, 3))
    with pytest.raises(ValueError):
        characterise.band_groups(range(3), (3, 0))


def test_results_keep_order_and_cancel_the_rest_on_a_failure():
    def slow(value):
        time.sleep(0.05)
        return value

    def broken():
        raise RuntimeError("ngspice failed")

    with ThreadPoolExecutor(max_workers=2) as pool:
        assert characterise.results([pool.submit(slow, 1), pool.submit(lambda: 2)]) == [1, 2]
    with ThreadPoolExecutor(max_workers=1) as pool:
        futures = [pool.submit(broken), pool.submit(slow, 3), pool.submit(slow, 4)]
        with pytest.raises(RuntimeError):
            characterise.results(futures)
    assert futures[2].cancelled()


PUMPS = (".subckt pump_p VDD VSS UP UPB DN DNB FUP FDN PCODE3 PCODE2 PCODE1 PCODE0 IPU VMID VP\n.ends\n"
         ".subckt pump_i VDD VSS UP UPB DN DNB KUP KDN HOLD FLAGM ICODE3 ICODE2 ICODE1 ICODE0 IIU VMID VI VILO VIHI\n"
         ".ends\n")
STUB = (Path(__file__).parent / "cases" / "ring_cells_stub.spice").read_text()
CELLS = STUB + PUMPS
ROOT = Path(__file__).resolve().parent.parent


def control_blocks(deck):
    """Each band's lines of a ring deck's control section, keyed by band."""
    blocks, lines = {}, None
    for line in deck.split(".control\n", 1)[1].split("\n"):
        if line.startswith("alter vband0 "):
            lines = []
        if lines is not None:
            lines.append(line)
        if line.startswith("echo ring band "):
            blocks[int(line.split()[3])] = lines
            lines = None
    return blocks


def test_ring_runs_hold_each_band_as_the_single_run_does(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "kit_cells_missing", lambda text, extra=(): "")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    schedules = {band: (characterise.ring_schedule(band), characterise.nominal_period(band)) for band in range(16)}
    whole = control_blocks(characterise.ring_deck("header.spice", netlist, 1.8, schedules))
    assert sorted(whole) == list(range(16))
    for group in characterise.band_groups(range(16)):
        part = characterise.ring_deck("header.spice", netlist, 1.8, {band: schedules[band] for band in group})
        blocks = control_blocks(part)
        assert sorted(blocks) == group
        assert all(blocks[band] == whole[band] for band in group)


def settled_cycles(segments, tau, dt=2e-12):
    """Cycle middles and frequencies of a ring that follows each dwell's tuning through one pole of tau seconds."""
    time = np.arange(0.0, segments[-1][1], dt)
    frequency = np.empty_like(time)
    level = tuning(segments[0][2], segments[0][3])
    for start, stop, vi, vp, _ in segments:
        inside = (time >= start) & (time < stop)
        target = tuning(vi, vp)
        frequency[inside] = target + (level - target) * np.exp(-(time[inside] - start) / tau)
        level = target + (level - target) * np.exp(-(stop - start) / tau)
    # OUTP - OUTN crosses zero every half cycle, as in cycle_frequencies
    phase = np.cumsum(frequency) * dt
    half = np.interp(np.arange(1, int(2 * phase[-1])) / 2, phase, time)
    middles = (half[2:] + half[:-2]) / 2
    order = np.argsort(middles)
    return middles[order], (1 / (half[2:] - half[:-2]))[order]


def schedule_errors(band=3, tau=0.8e-9):
    segments = characterise.ring_schedule(band, 1 / tuning(0.85, 0.0))
    points = characterise.band_points(segments, *settled_cycles(segments, tau))
    return {key: value / tuning(*key) - 1 for key, value in points.items()}


def test_schedule_settles_the_ring_through_its_mirror_pole():
    # the settling runs put the pole at 0.6 ns at tt and 0.8 ns at ss_hot; the VMID column sets the lock points
    errors = schedule_errors()
    assert max(abs(error) for (vi, vp), error in errors.items() if vp == 0.0) < 3e-4
    assert max(abs(error) for error in errors.values()) < 1e-3


def test_schedule_errors_grow_with_a_short_settle(monkeypatch):
    monkeypatch.setattr(characterise, "SETTLE_S", 2.4e-9)
    errors = schedule_errors()
    assert max(abs(error) for (vi, vp), error in errors.items() if vp == 0.0) > 6e-4


def test_ring_decks_load_the_ring_from_the_analog_tops_wire_file(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "kit_cells_missing", lambda text, extra=(): "")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)

    # the analog top and the ring decks share one subcircuit, whose ports the decks connect in order
    assert characterise.RING_WIRES == ROOT / "spice" / "ring_wires.spice"
    wires = characterise.RING_WIRES.read_text()
    assert characterise.ports(wires, "ring_wires") == ["VSS", "VI", "VP", "VMID", "OUTP", "OUTN", "DIVCK"]
    top = (ROOT / "spice" / "lyncet_pll.spice").read_text()
    assert '.include "ring_wires.spice"' in top
    assert "xwires VSS VI VP VMID OUTP OUTN DIVCK ring_wires" in top
    assert not any(line.split()[1:3] in (["OUTP", "VSS"], ["VI", "VSS"]) for line in top.split("\n")
                   if line.lower().startswith("c"))

    schedules = {3: (characterise.ring_schedule(3), characterise.nominal_period(3))}
    for deck in (characterise.ring_deck("header.spice", netlist, 1.8, schedules),
                 characterise.pump_deck("header.spice", netlist, 1.8)):
        assert deck.count(f'.include "{characterise.RING_WIRES}"') == 1
        assert deck.count("xwires vss vi vp vmid outp outn divck ring_wires") == 1


def test_bias_carries_an_idle_pump_p_on_vmid(monkeypatch):
    lines = characterise.bias_lines(CELLS)
    pump = [line.split() for line in lines if line.startswith("xpump_p ")]
    assert len(pump) == 1
    nets = dict(zip(characterise.ports(CELLS, "pump_p"), pump[0][1:-1]))
    assert (nets["VMID"], nets["IPU"]) == ("vmid", "ipu")
    assert nets["VP"] not in ("vp", "vmid")
    assert [nets[pin] for pin in ("UP", "DN", "FUP", "FDN", "UPB", "DNB")] == ["tie_lo"] * 4 + ["tie_hi"] * 2
    assert [nets[f"PCODE{bit}"] for bit in (3, 2, 1, 0)] == ["tie_hi", "tie_lo", "tie_lo", "tie_lo"]
    assert any(line.startswith("xbias ") for line in lines)
    assert any(line.split()[1:3] == ["iiu", "iiu"] for line in lines)

    # the code bits in order, both ways round
    monkeypatch.setattr(characterise, "IDLE_CODE", 6)
    nets = dict(zip(characterise.ports(CELLS, "pump_p"), [line for line in characterise.bias_lines(CELLS)
                                                          if line.startswith("xpump_p ")][0].split()[1:-1]))
    assert [nets[f"PCODE{bit}"] for bit in (3, 2, 1, 0)] == ["tie_lo", "tie_hi", "tie_hi", "tie_lo"]
    with pytest.raises(RuntimeError):
        characterise.bias_lines(STUB)


def test_ring_deck_steps_as_the_whole_loop_does_at_800_mhz(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "kit_cells_missing", lambda text, extra=(): "")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    deck = characterise.ring_deck("header.spice", netlist, 1.8, {1: (characterise.ring_schedule(1, 1.25e-9), 1.25e-9)})
    step = float([line for line in deck.split("\n") if line.startswith("tran ")][0].split()[1].rstrip("p")) * 1e-12
    assert step == pytest.approx(lock_bench.TRANSISTOR_STEP, rel=1e-3)
    assert ".options klu" in deck.split(".control")[0]


def test_pump_deck_leaves_iring_to_the_ring(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "kit_cells_missing", lambda text, extra=(): "")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    deck = characterise.pump_deck("header.spice", netlist, 1.8)
    users = [line.split()[0] for line in deck.split("\n") if " iring " in f" {line} " and not line.startswith("*")]
    assert sorted(users) == ["xbias", "xring"]


def test_pump_model_takes_the_mean_and_pump_i_mismatch():
    pumps = characterise.pump_model(pump_log(up=0.95, down=1.05))
    assert pumps.ip(3) == pytest.approx(100e-6 * 1.074 ** 3)
    assert pumps.ii(15) == pytest.approx(40e-6 * 1.074 ** 15)
    assert pumps.offset_s == pytest.approx(0.1 / 0.95 * characterise.RESET_DELAY_S)
    assert characterise.pump_model(pump_log(up=1.05, down=0.95)).offset_s == pytest.approx(-0.1 / 1.05 * 230e-12)
    assert pumps.leakage_a == pytest.approx(2e-10)
    assert pumps.vi_preset_v == pytest.approx(0.823107)


def test_pump_csv_of_the_pump_log_reads_back(tmp_path):
    pumps = characterise.pump_model(pump_log(up=0.95, down=1.05))
    pumps.write_csv(tmp_path / "pumps.csv", comment="generated by a test")
    again = model.Pumps.read_csv(tmp_path / "pumps.csv")
    assert np.allclose(again.integral_a, pumps.integral_a, rtol=1e-6)
    assert again.offset_s == pytest.approx(pumps.offset_s, rel=1e-5)
    assert again.rp_ohm == pytest.approx(pumps.rp_ohm, rel=1e-6)
    assert again.vi_preset_v == pytest.approx(0.823107, rel=1e-6)


def pump_deck_lines(tmp_path, monkeypatch, vdd=1.71):
    monkeypatch.setattr(characterise, "kit_cells_missing", lambda text, extra=(): "")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    return characterise.pump_deck("header.spice", netlist, vdd).split("\n")


def test_pump_deck_drives_hold_through_a_kit_buffer_and_holds_vi_through_a_resistor(tmp_path, monkeypatch):
    lines = pump_deck_lines(tmp_path, monkeypatch)
    assert "vhold hold_source 0 0" in lines
    assert "xhold hold_source vss vss vdd vdd hold sky130_fd_sc_hd__buf_1" in lines
    pump = [line.split() for line in lines if line.startswith("xpump_i ")]
    nets = dict(zip(characterise.ports(CELLS, "pump_i"), pump[0][1:-1]))
    assert (nets["HOLD"], nets["FLAGM"], nets["VI"]) == ("hold", "tie_lo", "vi")

    # VI held at 0.85 V by the source, through 1 mOhm and the sense
    assert "vvi vi_held 0 0.85" in lines
    assert "rvi_hold vi_held vi_level 0.001" in lines
    assert "vsense_i vi_level vi dc 0 ac 0" in lines
    assert not any(line.split()[:1] == ["vvi"] and "vi_level" in line for line in lines)


def test_pump_deck_measures_the_preset_last_with_hold_high_and_vi_open(tmp_path, monkeypatch):
    lines = pump_deck_lines(tmp_path, monkeypatch)
    control = lines[lines.index(".control"):]
    opened = control.index("alter rvi_hold = 1e+12")

    # every current and impedance comes before HOLD rises and the hold opens
    echoes = [index for index, line in enumerate(control) if line.startswith("echo ")]
    assert [control[index] for index in echoes if index > opened] == ["echo preset_vi = $&preset"]
    assert control.index("alter vhold dc = 1.71") == opened - 1
    assert not any("vhold" in line or "rvi_hold" in line for line in control[:opened - 1])
    assert control[opened + 1:opened + 4] == ["op", "let preset = v(vi)", "echo preset_vi = $&preset"]

    # both are put back after the preset
    assert control[opened + 5:opened + 7] == ["alter vhold dc = 0", "alter rvi_hold = 0.001"]
    assert control[-2:] == [".end", ""]


def measured_builders():
    from lyncet import dvfs_bench, ratio_cycles
    return {
        "characterise": lambda folder: characterise.parameters("h", "n", folder, 1.71, "ss_hot"),
        "dvfs_bench": lambda folder: dvfs_bench.block_parameters("h", "n", folder, 1.71, "ss_hot"),
        "ratio_cycles": lambda folder: ratio_cycles.block_parameters("h", "n", folder, 1.71, "ss_hot", 1),
    }


@pytest.mark.parametrize("builder", ["characterise", "dvfs_bench", "ratio_cycles"])
@pytest.mark.parametrize("level", [0.823107, 0.90042])
def test_block_runs_give_the_model_the_measured_preset(tmp_path, monkeypatch, builder, level):
    from test_model import linear_table

    def pump_start(header, netlist, folder, vdd, pool):
        return pool.submit(lambda: pump_log().replace("0.823107", f"{level}"))

    monkeypatch.setattr(characterise, "pump_start", pump_start)
    monkeypatch.setattr(characterise, "ring_table", lambda header, netlist, folder, vdd, pool=None: linear_table())
    parameters = measured_builders()[builder](tmp_path)
    assert parameters.vi_preset == pytest.approx(level)
    assert parameters.pumps.vi_preset_v == pytest.approx(level)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_logic_bench_cases_take_the_recorded_preset(corner):
    from lyncet import logic_bench
    recorded = model.Pumps.read_csv(ROOT / "tests" / "cases" / f"pumps_{corner}.csv").vi_preset_v
    for table in ("", "unreachable", "hole18"):
        assert logic_bench.parameters(corner, table=table).vi_preset == recorded
    assert logic_bench.parameters(corner, pump_p="drawn").vi_preset == recorded


def test_command_line_writes_the_table_and_the_pumps_with_their_generator(tmp_path, monkeypatch):
    from concurrent.futures import Future
    from test_model import linear_table

    started = []

    def pump_start(header, netlist, folder, vdd, pool):
        started.append(folder)
        future = Future()
        future.set_result(pump_log(up=0.95, down=1.05))
        return future

    monkeypatch.setattr(characterise, "environment", lambda: ("h", "n", tmp_path, 1.71, "ss_hot"))
    monkeypatch.setattr(characterise, "pump_start", pump_start)
    monkeypatch.setattr(characterise, "ring_table", lambda header, netlist, folder, vdd, pool=None: linear_table())
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    characterise.main(["--table", str(tmp_path / "ring_table_{corner}.csv"), "--pumps",
                       str(tmp_path / "pumps_{corner}.csv"), "--command", "make ring-tables"])
    for name in ("ring_table_ss_hot.csv", "pumps_ss_hot.csv"):
        first = (tmp_path / name).read_text().split("\n")[0]
        assert first == ("# generated by lyncet.characterise from the schematic at corner ss_hot (125 C, 1.71 V); "
                         "command: make ring-tables")
    pumps = model.Pumps.read_csv(tmp_path / "pumps_ss_hot.csv")
    assert pumps.ii(15) == pytest.approx(40e-6 * 1.074 ** 15, rel=1e-6)
    assert pumps.vi_preset_v == pytest.approx(0.823107, rel=1e-6)
    assert model.TuningTable.read_csv(tmp_path / "ring_table_ss_hot.csv").bands == 16

    # without --pumps the pump deck is not run
    started.clear()
    (tmp_path / "pumps_ss_hot.csv").unlink()
    characterise.main(["--table", str(tmp_path / "ring_table_{corner}.csv")])
    assert not started and not (tmp_path / "pumps_ss_hot.csv").exists()
