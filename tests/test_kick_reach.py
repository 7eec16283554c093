"""Kick reach bench tests"""

import re

import numpy as np
import pytest

from lyncet import calibrate, kick_reach
from lyncet.kick_reach import HALF, PERIOD

VDD = 1.71
CELLS = (".subckt bias VDD VSS EN IRING IPU IIU VMID\n.ends\n"
         ".subckt pump_p VDD VSS UP UPB DN DNB FUP FDN PCODE3 PCODE2 PCODE1 PCODE0 IPU VMID VP\n.ends\n"
         ".subckt pump_i VDD VSS UP UPB DN DNB KUP KDN HOLD FLAGM ICODE3 ICODE2 ICODE1 ICODE0 IIU VMID VI VILO VIHI\n"
         ".ends\n"
         ".subckt ring VDD VSS VI VP BAND3 BAND2 BAND1 BAND0 IRING OUTP OUTN\n.ends\n"
         ".subckt clkbuf VDD VSS OUTP OUTN DIVCK CLKOUT\n.ends\n"
         ".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\n.ends\n"
         ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n.ends\n"
         ".subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO\n.ends\n")


def deck_for(tmp_path, halves):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    return kick_reach.deck("header.spice", netlist, VDD, kick_reach.schedule(halves))


def pwl_points(deck, name):
    """(time, volts) points of the PWL source that drives a pin's buffer."""
    found = re.search(rf"(?m)^v{name} {name}_source 0 pwl\(([^)]*)\)$", deck)
    assert found, f"no PWL source for {name}"
    numbers = [float(word) for word in found.group(1).split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def moves(points):
    """(start, direction) of every ramp of a PWL, and its ramp length."""
    result = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v1 != v0:
            result.append((t0, 1 if v1 > v0 else -1, t1 - t0))
    return result


def square(frequency, start, stop, step=5e-12, high=VDD):
    """A rail-to-rail square wave of the given frequency, with its rising edges at start plus whole periods."""
    time = np.arange(start, stop, step)
    phase = ((time - start) * frequency) % 1.0
    return time, np.where(phase < 0.5, high, 0.0)


def joined(*parts):
    return tuple(np.concatenate(arrays) for arrays in zip(*parts))


# Limit and setting

def test_halves_come_from_the_row_or_the_limit(monkeypatch):
    print("checking kick_halves from SIGNOFF_KICK_HALVES and from the limit")
    monkeypatch.delenv("SIGNOFF_KICK_HALVES", raising=False)
    assert kick_reach.halves_setting() == calibrate.KICK_UP_LIMIT
    for text, value in (("21", 21), ("18.0", 18)):
        monkeypatch.setenv("SIGNOFF_KICK_HALVES", text)
        assert kick_reach.halves_setting() == value


@pytest.mark.parametrize("text", ["20.5", "x", "0", "-3", ""])
def test_wrong_halves_raise(monkeypatch, text):
    print(f"checking kick_halves {text!r}")
    monkeypatch.setenv("SIGNOFF_KICK_HALVES", text)
    with pytest.raises(ValueError, match="kick_halves"):
        kick_reach.halves_setting()


# Trial timing

@pytest.mark.parametrize("halves", [1, 15, 23])
def test_schedule_follows_the_constants(halves):
    plan = kick_reach.schedule(halves)
    print(f"checking a trial of {halves} half cycles: {plan}")
    assert plan.hold_end == pytest.approx(calibrate.HOLD_CYCLES * PERIOD)
    assert plan.kick_start == pytest.approx((calibrate.HOLD_CYCLES + 0.5) * PERIOD)
    assert plan.kick_end - plan.kick_start == pytest.approx(halves * HALF)
    slot = {1: 10, 15: 10, 23: 13}[halves]
    assert plan.band_switch == pytest.approx((calibrate.HOLD_CYCLES + slot) * PERIOD)
    assert plan.window_start == pytest.approx((calibrate.HOLD_CYCLES + slot + calibrate.SETTLE_CYCLES) * PERIOD)
    assert plan.window_end - plan.window_start == pytest.approx(600e-9)
    assert plan.window_end < plan.stop <= plan.window_end + 2e-9


def test_reference_timebase_is_40_ns():
    print("checking 40 ns reference cycles and 20 ns half cycles")
    assert PERIOD == pytest.approx(40e-9)
    assert HALF == pytest.approx(20e-9)


@pytest.mark.parametrize("halves", [0, -1, 2.5, True, "15"])
def test_schedule_refuses_a_kick_that_is_not_whole(halves):
    print(f"checking a kick of {halves!r}")
    with pytest.raises(ValueError, match="whole number"):
        kick_reach.schedule(halves)


def test_band_leaves_its_park_a_cycle_after_every_kick():
    for halves in range(1, 31):
        plan = kick_reach.schedule(halves)
        assert plan.band_switch - plan.kick_end >= PERIOD - 1e-15
        if calibrate.kick_slot(halves) > calibrate.KICK_SLOT:
            assert plan.band_switch - plan.kick_end < 2 * PERIOD


# Deck

@pytest.mark.parametrize("halves", [15, 18])
def test_deck_times_the_pins_from_the_constants(tmp_path, halves):
    deck = deck_for(tmp_path, halves)
    edge = kick_reach.EDGE
    hold, kup = pwl_points(deck, "hold"), pwl_points(deck, "kup")
    print(f"HOLD {hold}\nKUP {kup}")

    # HOLD high from the operating point, falling after HOLD_CYCLES
    assert hold[0] == (0.0, pytest.approx(VDD))
    assert moves(hold) == [(pytest.approx(calibrate.HOLD_CYCLES * PERIOD), -1, pytest.approx(edge))]

    # KUP from the falling edge after HOLD, for the asked half cycles
    assert kup[0] == (0.0, 0.0)
    (start, up, _), (end, down, _) = moves(kup)
    assert (up, down) == (1, -1)
    assert start == pytest.approx((calibrate.HOLD_CYCLES + 0.5) * PERIOD)
    assert end - start == pytest.approx(halves * HALF)
    assert max(value for _, value in kup) == pytest.approx(VDD)

    # every band bit parked high until the slot ends, then band 0
    for bit in range(4):
        band = pwl_points(deck, f"band{bit}")
        assert band[0] == (0.0, pytest.approx(VDD))
        assert moves(band) == [(pytest.approx((calibrate.HOLD_CYCLES + calibrate.kick_slot(halves)) * PERIOD), -1,
                                pytest.approx(edge))]


def test_deck_drives_each_pin_through_its_own_buffer(tmp_path):
    deck = deck_for(tmp_path, 15)
    for name in ("hold", "kup", "band3", "band2", "band1", "band0"):
        print(f"checking the buffer of {name}")
        assert re.search(rf"(?m)^x{name} {name}_source vss vss vdd vdd {name} sky130_fd_sc_hd__buf_2$", deck)
        assert len(re.findall(rf"(?m)^\S+ .*\b{name}_source\b", deck)) == 2


def test_deck_connects_the_blocks_as_the_top_does(tmp_path):
    deck = deck_for(tmp_path, 15)
    print(deck)
    assert "\nxbias vdd vss tie_hi iring ipu iiu vmid bias\n" in deck
    assert ("\nxpump_p vdd vss up upb dn dnb tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo ipu vmid vp pump_p\n"
            in deck)
    assert ("\nxpump_i vdd vss up upb dn dnb kup tie_lo hold tie_lo tie_lo tie_lo tie_lo tie_lo iiu vmid vi vilo "
            "vihi pump_i\n" in deck)
    assert "\nxring vdd vss vi vp band3 band2 band1 band0 iring outp outn ring\n" in deck
    assert "\nxclkbuf vdd vss outp outn divck clkout clkbuf\n" in deck

    # detector outputs off from tie cells
    assert "\nxtie_up vss vss vdd vdd upb up sky130_fd_sc_hd__conb_1\n" in deck
    assert "\nxtie_dn vss vss vdd vdd dnb dn sky130_fd_sc_hd__conb_1\n" in deck


def test_deck_loads_the_clocks_and_wires(tmp_path):
    deck = deck_for(tmp_path, 15)
    assert "\nxroot clkout vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n" in deck
    assert "\nxdivn vss divck vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15\n" in deck
    assert "\nxdivp vdd divck vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15\n" in deck
    assert "\nxwires vss vi vp vmid outp outn divck ring_wires\n" in deck
    assert 'ring_wires.spice"' in deck
    for net in ("up", "upb", "dn", "dnb"):
        assert f"\ncw_{net} {net} vss 8f\n" in deck
    assert "cw_fb" not in deck
    assert not re.search(r"(?m)^c\w* divck ", deck)


def test_deck_runs_to_the_window_end_on_a_fine_step(tmp_path):
    deck = deck_for(tmp_path, 15)
    plan = kick_reach.schedule(15)
    found = re.search(r"(?m)^tran (\S+)p (\S+)n 0 (\S+)p$", deck)
    print(found.group(0))
    assert float(found.group(3)) == pytest.approx(25)
    assert float(found.group(2)) * 1e-9 == pytest.approx(plan.stop, abs=1e-12)
    assert "\nset num_threads=1\n" in deck
    assert "\n.options klu\n" in deck
    assert not re.search(r"(?m)^\s*\.?noise\b", deck)


def test_wire_lines_rename_and_leave_out_other_nets():
    text = ("* top\n.subckt lyncet_pll VDD VSS UP FB\ncw_up UP VSS 8f\ncw_fb FB VSS 8f\nCW_VI VI VSS 10f\n"
            ".ends lyncet_pll\ncw_out UP VSS 1p\n")
    print("checking the top's wire caps on UP and VI, with FB left out")
    assert kick_reach.wire_lines({"up", "vi", "vss"}, text) == ["cw_up up vss 8f", "cw_vi vi vss 10f"]
    with pytest.raises(RuntimeError, match="lyncet_pll"):
        kick_reach.wire_lines({"up"}, "cw_up UP VSS 8f\n")


# Frequency in the counting window

@pytest.mark.parametrize("inside, outside", [(786e6, 400e6), (800e6, 1.6e9)])
def test_window_frequency_reads_the_interval_alone(inside, outside):
    print(f"checking {inside / 1e6:g} MHz inside the interval with {outside / 1e6:g} MHz around it")
    before = square(outside, 0.0, 300e-9)
    during = square(inside, 300e-9 + 0.1e-9, 1000e-9)
    after = square(outside, 1000e-9 + 0.1e-9, 1200e-9)
    time, clock = joined(before, during, after)
    found = kick_reach.window_frequency(time, clock, VDD / 2, 350e-9, 950e-9)
    assert found == pytest.approx(inside, rel=2e-4)


def test_window_frequency_counts_whole_periods():
    print("checking 100 MHz with the interval ending half way through a period")
    time, clock = square(100e6, 0.3e-9, 2000e-9, step=20e-12)
    assert kick_reach.window_frequency(time, clock, VDD / 2, 0.3e-9, 1505e-9, least=10) == pytest.approx(100e6,
                                                                                                       rel=1e-4)


def test_window_frequency_raises_on_too_few_periods():
    print("checking 50 MHz, 30 periods in 600 ns, against the least of 100")
    time, clock = square(50e6, 0.0, 1500e-9)
    with pytest.raises(ValueError, match="fewer than 100"):
        kick_reach.window_frequency(time, clock, VDD / 2, 800e-9, 1400e-9)


@pytest.mark.parametrize("case, start, stop", [("starts before", -1e-9, 600e-9), ("ends after", 800e-9, 1401e-9)])
def test_window_frequency_raises_outside_the_waveform(case, start, stop):
    print(f"checking an interval that {case} the waveform")
    time, clock = square(800e6, 0.0, 1400e-9)
    with pytest.raises(ValueError, match="does not cover"):
        kick_reach.window_frequency(time, clock, VDD / 2, start, stop)


def test_window_frequency_raises_on_a_stalled_ring():
    print("checking a DIVCK stuck high")
    time = np.linspace(0, 1400e-9, 1000)
    with pytest.raises(ValueError, match="whole periods"):
        kick_reach.window_frequency(time, np.full_like(time, VDD), VDD / 2, 800e-9, 1400e-9)


# VI through the kick

def kick_ramp(preset, steps, start, step=50e-12, tail=200e-9):
    """VI held at preset, then rising by each step over successive half cycles from start, then held."""
    time = np.arange(0, start + len(steps) * HALF + tail, step)
    levels = preset + np.concatenate(([0.0], np.cumsum(steps)))
    phase = np.clip((time - start) / HALF, 0, len(steps))
    index = np.minimum(phase.astype(int), len(steps) - 1)
    value = levels[index] + (phase - index) * np.asarray(steps)[index]
    return time, value


def test_levels_follow_a_ramp_of_known_steps():
    steps = np.linspace(18e-3, 15e-3, 15)
    time, vi = kick_ramp(0.82, steps, 100e-9)
    levels = kick_reach.levels_at(time, vi, 100e-9 + np.arange(16) * HALF)
    print(f"levels {np.round(levels, 5)}")
    assert levels[0] == pytest.approx(0.82, abs=1e-9)
    assert np.diff(levels) == pytest.approx(steps, abs=1e-8)
    assert levels[-1] == pytest.approx(0.82 + steps.sum(), abs=1e-8)


def traces_for(plan, steps, preset=0.82, frequency=790e6, delay=0.15e-9, kup_width=None):
    """Pins, VI and DIVCK of a trial: each pin edge delay after its source's, VI rising through the kick."""
    time = np.arange(0, plan.stop, 25e-12)

    def pin(edges, first):
        points, before = [(0.0, first)], first
        for at, level in edges:
            points += [(at + delay - kick_reach.EDGE / 2, before), (at + delay + kick_reach.EDGE / 2, level)]
            before = level
        times, levels = zip(*points)
        return VDD * np.interp(time, times, levels)

    width = plan.kick_end - plan.kick_start if kup_width is None else kup_width
    ramp_time, ramp = kick_ramp(preset, steps, plan.kick_start + delay, tail=plan.stop)
    clock = square(frequency, 0.0, plan.stop + 1e-9, step=25e-12)
    return {"hold": (time, pin([(plan.hold_end, 0)], 1)),
            "kup": (time, pin([(plan.kick_start, 1), (plan.kick_start + width, 0)], 0)),
            "band0": (time, pin([(plan.band_switch, 0)], 1)),
            "vi": (ramp_time, ramp),
            "divck": (clock[0][clock[0] <= plan.stop], clock[1][clock[0] <= plan.stop])}


def test_figures_of_a_known_trial():
    plan = kick_reach.schedule(15)
    steps = np.linspace(17.4e-3, 17.0e-3, 15)
    result = kick_reach.figures(traces_for(plan, steps), VDD, plan)
    print(result)
    assert result["f_reach_mhz"] == pytest.approx(790, rel=2e-4)
    assert result["kick_halves"] == 15
    assert result["vi_preset_v"] == pytest.approx(0.82, abs=1e-6)
    assert result["vi_kick_v"] == pytest.approx(0.82 + steps.sum(), abs=1e-6)
    assert result["half_cycle_first_mv"] == pytest.approx(17.4, abs=0.01)
    assert result["half_cycle_last_mv"] == pytest.approx(17.0, abs=0.01)
    assert result["kick_width_ns"] == pytest.approx(300, abs=0.05)


def test_figures_raise_on_a_kick_of_the_wrong_width():
    plan = kick_reach.schedule(15)
    print("checking KUP high for 14 half cycles where 15 were planned")
    traces = traces_for(plan, np.full(15, 17e-3), kup_width=14 * HALF)
    with pytest.raises(ValueError, match="KUP moves"):
        kick_reach.figures(traces, VDD, plan)


def test_figures_raise_on_a_missing_pin_edge():
    plan = kick_reach.schedule(15)
    traces = traces_for(plan, np.full(15, 17e-3))
    time, _ = traces["band0"]
    traces["band0"] = (time, np.full_like(time, VDD))
    print("checking BAND0 that never leaves band 15")
    with pytest.raises(ValueError, match="BAND0 has 0 falling edges"):
        kick_reach.figures(traces, VDD, plan)


def test_figures_raise_on_a_late_pin():
    plan = kick_reach.schedule(15)
    print("checking every pin 3 ns after its source")
    with pytest.raises(ValueError, match="HOLD moves"):
        kick_reach.figures(traces_for(plan, np.full(15, 17e-3), delay=3e-9), VDD, plan)


@pytest.mark.parametrize("case", ["nan", "short", "unequal", "falling"])
def test_levels_raise_on_garbled_vi(case):
    time, vi = kick_ramp(0.82, np.full(15, 17e-3), 100e-9)
    samples = 100e-9 + np.arange(16) * HALF
    if case == "nan":
        vi = vi.copy()
        vi[100] = np.nan
    elif case == "short":
        keep = time < 300e-9
        time, vi = time[keep], vi[keep]
    elif case == "unequal":
        vi = vi[:-1]
    else:
        time = time[::-1]
    print(f"checking VI that is {case}")
    with pytest.raises(ValueError, match="VI"):
        kick_reach.levels_at(time, vi, samples)


# Run

def test_main_needs_signoff(monkeypatch):
    print("checking the bench outside signoff")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(RuntimeError, match="SIGNOFF_HEADER"):
        kick_reach.main()


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    plan = kick_reach.schedule(18)
    steps = np.linspace(17.6e-3, 16.8e-3, 18)
    traces = traces_for(plan, steps, frequency=805e6)
    log = "Transient timepoints = 56000\nTotal analysis time (seconds) = 180.3\n"
    monkeypatch.setattr(kick_reach.spice, "signoff_files", lambda: ("header", "netlist"))
    monkeypatch.setattr(kick_reach, "deck", lambda header, netlist, vdd, plan: "deck")
    monkeypatch.setattr(kick_reach.spice, "run", lambda deck, folder, name, outputs: log)
    monkeypatch.setattr(kick_reach.spice, "read_wrdata", lambda path, names: traces)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_KICK_HALVES", "18")
    kick_reach.main()
    out = capsys.readouterr().out
    print(out)
    assert re.search(r"(?m)^f_reach_mhz = 80[45]\.\d+$", out)
    assert "\nkick_halves = 18\n" in out
    assert "\nvi_preset_v = 0.82000\n" in out
    assert "\nhalf_cycle_first_mv = 17.6000\n" in out
    assert "\nhalf_cycle_last_mv = 16.8000\n" in out
    assert f"\nvi_kick_v = {0.82 + steps.sum():.5f}\n" in out
