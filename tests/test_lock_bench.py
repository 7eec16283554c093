"""Lock bench tests"""

import re

import numpy as np
import pytest

from lyncet import lock_bench, measure, model, spice
from lyncet.lock_bench import (behavioural_lines, bits, fb_flop, ratio_codes, settling_top, subcircuit,
                               tuning_expression)

TOP = (lock_bench.ROOT / "spice" / "lyncet_pll.spice").read_text()
FLOP_PORTS = {"sky130_fd_sc_hd__dfrtp_2": ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
              "sky130_fd_sc_hd__dfxtp_1": ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]}
DIVN = """.subckt divn VDD VSS RSTB MUXOUT DIVN2 DIVN1 DIVN0 DIVK1 DIVK0 SX SY SXB SYB FB
xtc c2 c1 c0 VSS VSS VDD VDD tc sky130_fd_sc_hd__nor3_1
xc0 MUXOUT nc0 RSTB VSS VSS VDD VDD c0 sky130_fd_sc_hd__dfrtp_1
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


def run_deck(lines, folder, name, vectors):
    deck = "\n".join([f"* {name}", *lines, ".control", "set num_threads=1", *vectors[0], ".endc", ".end"]) + "\n"
    spice.run(deck, folder, name, outputs=vectors[1])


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


# Settling top

def test_settling_top_drops_the_ring_buffer_and_divider_with_their_wires():
    text = settling_top(TOP, ["bring 0 PHASE i = '0'", "xfbflop CK TC RSTB VSS VSS VDD VDD FB sky130_fd_sc_hd__dfrtp_2"])
    lines = text.split("\n")
    assert lines[0].split()[:2] == [".subckt", "lyncet_settling"]
    assert lines[0].split()[2:] == subcircuit(TOP, "lyncet_pll")[0].split()[2:]
    assert lines[-1] == ".ends lyncet_settling"
    cells = [line.split()[-1] for line in lines if line.startswith("x")]
    assert sorted(cells) == ["bias", "pfd", "pump_i", "pump_p", "sky130_fd_sc_hd__dfrtp_2"]
    wires = {line.split()[0] for line in lines if line.startswith("c")}
    assert {"cw_vp", "cw_vi", "cw_fb", "cw_up", "cw_vmid"} <= wires
    assert not wires & {"cw_outp", "cw_outn", "cw_divck"}
    assert "bring 0 PHASE i = '0'" in lines


def test_settling_top_needs_each_removed_block_once():
    with pytest.raises(ValueError):
        settling_top(TOP.replace(" ring\n", " ring_x\n"), [])
    doubled = TOP.replace("xring VDD", "xring2 VDD VSS VI VP BAND3 BAND2 BAND1 BAND0 IRING OUTP2 OUTN2 ring\nxring VDD")
    with pytest.raises(ValueError):
        settling_top(doubled, [])
    with pytest.raises(ValueError):
        settling_top(TOP.replace(".ends lyncet_pll", ""), [])


# FB flip-flop

def test_fb_flop_renames_clock_and_data():
    line, cell = fb_flop(subcircuit(DIVN, "divn"), FLOP_PORTS.get)
    assert cell == "sky130_fd_sc_hd__dfrtp_2"
    assert line == "xfbflop CK TC RSTB VSS VSS VDD VDD FB sky130_fd_sc_hd__dfrtp_2"


def test_fb_flop_follows_the_cell_ports():
    divn = DIVN.replace("MUXOUT tc RSTB VSS VSS VDD VDD\n+ FB sky130_fd_sc_hd__dfrtp_2",
                        "MUXOUT tc VSS VSS VDD VDD FB sky130_fd_sc_hd__dfxtp_1")
    assert fb_flop(subcircuit(divn, "divn"), FLOP_PORTS.get)[0] == \
        "xfbflop CK TC VSS VSS VDD VDD FB sky130_fd_sc_hd__dfxtp_1"


@pytest.mark.parametrize("change", [("+ FB sky", "+ FBX sky"),
                                    ("xc0 MUXOUT nc0 RSTB VSS VSS VDD VDD c0", "xc0 MUXOUT nc0 RSTB VSS VSS VDD VDD FB"),
                                    ("RSTB VSS VSS VDD VDD\n+ FB", "VSS VSS VDD VDD\n+ FB")])
def test_fb_flop_rejects_a_missing_doubled_or_misfit_flip_flop(change):
    with pytest.raises(ValueError):
        fb_flop(subcircuit(DIVN.replace(*change), "divn"), FLOP_PORTS.get)


# Behavioural ring and divider, in ngspice

POINTS = [(0.45, 0.0), (0.7, 0.1), (0.85, -0.05), (1.2, 0.17), (1.25, 0.2), (0.3, 0.0), (1.4, -0.3), (0.9, 0.35)]


def test_tuning_expression_gives_the_model_frequency(tmp_path):
    tuning = table()
    lines = ["vvi VI 0 0", "vvp VP 0 0", "vmid VMID 0 0.85", "rload F 0 1",
             f"bfrequency F 0 v = '1e-6 * {tuning_expression(tuning, 2)}'"]
    commands = []
    for vi, vp in POINTS:
        commands += [f"alter vvi dc = {vi}", f"alter vvp dc = {0.85 + vp}", "op", "print v(f)"]
    deck = "\n".join(["* tuning expression", *lines, ".control", *commands, ".endc", ".end"]) + "\n"
    log = spice.run(deck, tmp_path, "tuning")
    values = [float(value) * 1e6 for value in re.findall(r"(?m)^v\(f\) = (\S+)", log)]
    expected = [tuning.frequency(2, vi, vp) for vi, vp in POINTS]
    assert values == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("ratio, scale", [(32, 1.0), (31, 1.0), (16, 1.0), (32, 1.01)])
def test_behavioural_divider_clocks_where_the_phase_passes_the_ratio(tmp_path, ratio, scale):
    # a flat table at the target frequency times scale, with VI and VP held
    target = ratio * model.FREF * scale
    flat = model.TuningTable(np.array([0.45, 1.25]), np.array([-0.2, 0.2]), np.full((1, 2, 2), target))
    first = 7e-9
    lines = ["vvdd VDD 0 1.8", "vvss VSS 0 0", "vvi VI 0 0.85", "vvp VP 0 0.85", "vmid VMID 0 0.85",
             *behavioural_lines(flat, 0, ratio, 1.8, first)]
    deck = "\n".join(["* behavioural divider", *lines, ".ic v(phase)=0", ".control",
                      "tran 10p 130n 0 10p", "wrdata divider v(clock) v(tc) v(ck)", ".endc", ".end"]) + "\n"
    spice.run(deck, tmp_path, "divider", outputs=["divider"])
    traces = spice.read_wrdata(tmp_path / "divider", ["clock", "tc", "ck"])
    time, clock = traces["clock"]
    count = traces["tc"][1]

    # CK rises N times an output cycle, and TC is high at exactly one of those edges, from the first clock on
    n = ratio // 4
    edges = measure.crossings(time, clock, 0.9, 1)
    assert np.diff(edges) == pytest.approx(ratio / n / target, rel=1e-4)
    levels = np.interp(edges, time, count)
    assert np.all((levels > 1.7) | (levels < 0.1))
    selected = edges[levels > 1.7]
    assert selected[0] == pytest.approx(first / scale, abs=2e-12)
    assert np.diff(selected) == pytest.approx(ratio / target, rel=1e-4)

    # the flip-flop's clock pin follows within a few picoseconds
    delays = measure.crossings(time, traces["ck"][1], 0.9, 1) - edges
    assert np.all((delays > 0) & (delays < 10e-12))


def test_behavioural_ring_follows_vi(tmp_path):
    # 2 % faster over the band's slope: the output cycles shorten by 2 %
    ratio = 32
    target = ratio * model.FREF
    vi = np.array([0.45, 0.85, 1.25])
    ramp = model.TuningTable(vi, np.array([0.0]), (target * (1 + 0.05 * (vi - 0.85)))[None, :, None])
    lines = ["vvdd VDD 0 1.8", "vvss VSS 0 0", "vvi VI 0 1.25", "vvp VP 0 0.85", "vmid VMID 0 0.85",
             *behavioural_lines(ramp, 0, ratio, 1.8, 0.0)]
    deck = "\n".join(["* behavioural ring", *lines, ".ic v(phase)=0", ".control",
                      "tran 10p 130n 0 10p", "wrdata ring v(clock) v(tc)", ".endc", ".end"]) + "\n"
    spice.run(deck, tmp_path, "ring", outputs=["ring"])
    traces = spice.read_wrdata(tmp_path / "ring", ["clock", "tc"])
    time, clock = traces["clock"]
    edges = measure.crossings(time, clock, 0.9, 1)
    selected = edges[np.interp(edges, time, traces["tc"][1]) > 1.6]
    assert np.diff(selected) == pytest.approx(ratio / (target * 1.02), rel=1e-4)


# Model record

def test_model_record_starts_at_the_step_and_settles():
    tuning = table(bands=1)
    pumps = model.Pumps.geometric(100e-6, 25e-6, 1.5e3, 3e-12, 20e-12)
    parameters = model.Parameters(tuning, pumps)
    vi = tuning.lock_vi(0, 800e6)
    times, errors = lock_bench.model_record(parameters, model.Controls(ratio=32, band=0), vi, 1e-9, cycles=120)
    assert times.size == errors.size == 120
    assert times[:3] == pytest.approx([0.0, 40e-9, 80e-9], abs=1e-15)
    assert 0.8e-9 < errors[0] <= 1e-9
    assert np.all(np.isfinite(errors))
    assert abs(errors[-1] - errors[-2]) < 1e-12


def test_ratio_from_the_environment_may_carry_a_decimal_point():
    assert lock_bench.whole_number("32.0") == 32
    assert lock_bench.whole_number("31") == 31
    for bad in ["31.5", "x", ""]:
        with pytest.raises(ValueError):
            lock_bench.whole_number(bad)


# Decks

def fake_files(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    cells = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__dfrtp_2"]
    netlist.write_text(DIVN + "".join(f".subckt {cell} A\n.ends\n" for cell in cells))
    return header, netlist


def test_transistor_deck_is_bounded_by_simulated_time(tmp_path):
    header, netlist = fake_files(tmp_path)
    entry = lock_bench.calibration.Entry(31, 5, 4, 2, 0, True)
    deck = lock_bench.transistor_deck(header, netlist, 1.8, 31, entry, 0.9, 300e-12, 10, "ten cycles")
    lines = deck.split("\n")
    instance = " ".join(line.lstrip("+ ") for line in lines if line.startswith(("xpll", "+ ")))
    pins = instance.split()[1:-1]
    assert pins[9:13] == ["tie_lo", "tie_hi", "tie_lo", "tie_lo"]
    assert pins[13:17] == ["tie_lo", "tie_lo", "tie_hi", "tie_lo"]
    assert pins[17:21] == ["tie_lo", "tie_hi", "tie_lo", "tie_hi"]
    assert pins[21:26] == ["tie_hi", "tie_hi", "tie_lo", "tie_hi", "tie_hi"]
    assert ".ic v(xpll.vi)=0.90000 v(xpll.outp)=0 v(xpll.outn)=1.8" in lines
    assert "let finish = ref_start + 4.030000000e-07" in lines
    assert "let ref_start = fb_second + fb_cycles * fb_period - 3.000000000e-10" in lines
    assert lines.index("delete all") < lines.index("stop when time > $&finish") < lines.index("resume")
    assert "rusage all" in lines and "timeout" not in deck


def test_settling_deck_keeps_the_detector_paths_on_transistors(tmp_path):
    header, netlist = fake_files(tmp_path)
    entry = lock_bench.calibration.Entry(32, 2, 4, 2, 0, True)
    deck = lock_bench.settling_deck(header, netlist, 1.8, 32, entry, 0.9, table(), 1e-9, 12, "settling")
    lines = deck.split("\n")
    assert "xfbflop CK TC RSTB VSS VSS VDD VDD FB sky130_fd_sc_hd__dfrtp_2" in lines
    assert "rref ref_src ref_r 100" in lines
    assert any(line.startswith("xpfd VDD VSS REF FB PFDEN") for line in lines)
    assert not any(line.split()[-1:] in (["ring"], ["clkbuf"], ["divider"]) for line in lines if line.startswith("x"))
    assert f"tran 5e-11 {20e-9 + 12 * 40e-9 + 3e-9:.9e} 0 5e-11" in lines


def test_model_start_matches_the_circuit_first_error():
    tuning = table(bands=1)
    parameters = model.Parameters(tuning, model.Pumps.geometric(100e-6, 25e-6, 1.5e3, 3e-12, 20e-12))
    controls = model.Controls(ratio=32, band=0, pcode=8, icode=4)
    vi = tuning.lock_vi(0, 800e6)
    for measured in (900e-12, 250e-12):
        step = lock_bench.model_start(parameters, controls, vi, measured)
        assert step > measured
        first = lock_bench.model_record(parameters, controls, vi, step, cycles=2)[1][0]
        assert first == pytest.approx(measured, abs=0.2e-12)


def test_free_period_is_read_once_from_the_log():
    log = "fb_first            =  4.956232e-08\nfb_period = 4.0344640000e-08\nref_start = 1.30e-07\n"
    assert lock_bench.free_period(log) == pytest.approx(40.34464e-9)
    for bad in ["", log + log, log.replace("4.0344640000e-08", "nan x")]:
        with pytest.raises(RuntimeError):
            lock_bench.free_period(bad)
