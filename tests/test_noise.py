"""Tests of the jitter estimate's measurements"""

import math
from pathlib import Path

import numpy as np
import pytest

from lyncet import characterise, noise

PERIOD = 1.25e-9


def crossings_with_kicks(kicks, shifts, drift=2e-6, cycles=140):
    """Alternating rising and falling crossings of a ring whose period drifts slowly, each kick shifting the rest."""
    index = np.arange(2 * cycles)
    edges = index * PERIOD / 2 * (1 + drift * index / index.size) + 0.1e-12 * (index % 2)
    for kick, shift in zip(kicks, shifts):
        edges = edges + shift * (edges > kick)
    return edges, index % 2 == 0


def test_impulse_sensitivity_recovers_known_shifts():
    kicks = np.array(noise.kick_times(PERIOD)) + 0.11 * PERIOD
    truth = 3e-12 * np.sin(2 * np.pi * np.arange(kicks.size) / kicks.size) + 0.5e-12
    reference, rising = crossings_with_kicks([], [])
    edges, _ = crossings_with_kicks(kicks, truth)
    phases, sensitivity = noise.impulse_sensitivity(edges, rising, reference, kicks, PERIOD, charge=2e-15)
    assert np.allclose(sensitivity * 2e-15, truth, atol=0.01e-12)
    assert phases[0] == pytest.approx(0.11, abs=0.02)
    assert np.all((phases >= 0) & (phases < 1))

    # a common offset of every shift is kept, not traded against the period
    edges, _ = crossings_with_kicks(kicks, truth + 2e-12)
    _, shifted = noise.impulse_sensitivity(edges, rising, reference, kicks, PERIOD, charge=2e-15)
    assert np.allclose(shifted - sensitivity, 2e-12 / 2e-15, rtol=1e-3)


def test_impulse_sensitivity_needs_crossings_around_every_kick_and_small_kicks():
    edges, rising = crossings_with_kicks([], [], cycles=10)
    with pytest.raises(ValueError):
        noise.impulse_sensitivity(edges, rising, edges, [100e-9], PERIOD)
    with pytest.raises(ValueError):
        noise.impulse_sensitivity(edges[:4], rising[:4], edges[:4], [1e-9], PERIOD)
    kicks = np.array(noise.kick_times(PERIOD))
    reference, rising = crossings_with_kicks([], [])
    edges, _ = crossings_with_kicks(kicks, np.full(kicks.size, PERIOD / 2))
    with pytest.raises(ValueError):
        noise.impulse_sensitivity(edges, rising, reference, kicks, PERIOD)


def test_supply_sensitivity_of_a_known_step():
    before = np.arange(0, 30) * 1.25e-9
    after = before[-1] + np.arange(1, 30) * 1.2e-9
    edges = np.concatenate([before, after])
    rising = np.ones(edges.size, bool)
    gain, f0 = noise.supply_sensitivity(edges, rising, before[-1] + 0.1e-9, 1.25e-9, step=20e-6)
    assert f0 == pytest.approx(800e6, rel=1e-6)
    assert gain == pytest.approx((1 / 1.2e-9 - 800e6) / 20e-6, rel=1e-3)
    slower = np.concatenate([before, before[-1] + np.arange(1, 30) * 1.3e-9])
    assert noise.supply_sensitivity(slower, rising, before[-1] + 0.1e-9, 1.25e-9)[0] < 0


SPECTRA = """ frequency frequency inoise_spectrum onoise_m.xbias.xm1.m onoise_m.xbias.xm1.m_id onoise_m.xbias.xm1.m_1overf onoise_r.xpump_p.xrp1.r1 onoise_r.xpump_p.xrp1.r1_thermal onoise_spectrum
 1e4 1e4 1 3e-9 1e-9 2.828427e-9 4e-9 4e-9 5e-9
 1e5 1e5 1 3e-9 1e-9 2.828427e-9 4e-9 4e-9 5e-9
"""


def test_read_spectra_finds_devices_and_flicker(tmp_path):
    path = tmp_path / "spectra"
    path.write_text(SPECTRA)
    frequency, total, devices, flicker = noise.read_spectra(path)
    assert list(frequency) == [1e4, 1e5]
    assert set(devices) == {"m.xbias.xm1.m", "r.xpump_p.xrp1.r1"}
    assert np.allclose(sum(value ** 2 for value in devices.values()), total ** 2)
    assert np.allclose(flicker["m.xbias.xm1.m"], 2.828427e-9)


def test_read_spectra_rejects_garbled_or_missing_files(tmp_path):
    path = tmp_path / "spectra"
    with pytest.raises(RuntimeError):
        noise.read_spectra(path)
    path.write_text(SPECTRA.replace("5e-9\n", "five\n", 1))
    with pytest.raises(RuntimeError):
        noise.read_spectra(path)
    path.write_text(SPECTRA.replace("onoise_spectrum", "other"))
    with pytest.raises(RuntimeError):
        noise.read_spectra(path)


def test_integrate_a_flat_density():
    frequency = noise.frequencies()
    value = noise.integrate(frequency, np.full(frequency.size, 4e-30))
    assert value == pytest.approx(4e-30 * (12.5e6 - 10e3), rel=1e-3)


def test_integrate_a_falling_density():
    frequency = noise.frequencies()
    value = noise.integrate(frequency, 1e-20 / frequency ** 2)
    assert value == pytest.approx(1e-20 * (1 / 10e3 - 1 / 12.5e6), rel=1e-3)


def test_phase_noise_of_a_known_timing_density():
    # 1e-30 s^2/Hz at 800 MHz: (2 pi 8e8)^2 * 1e-30 / 2 = 1.263e-11, or -108.99 dBc/Hz
    assert noise.phase_noise_dbc(1e-30, 800e6) == pytest.approx(-108.99, abs=0.01)


def test_exposed_ring_adds_inner_ports():
    text = ".subckt ring VDD VSS OUTP\nXM1 OUTP VR VSS VSS nfet\nXM2 VR P1 VDD VDD pfet\n.ends\n"
    probe = noise.exposed_ring(text, ("VR", "P1"))
    assert probe.startswith(".subckt ring_probe VDD VSS OUTP VR P1\n")
    assert probe.rstrip().endswith(".ends ring_probe")
    with pytest.raises(RuntimeError):
        noise.exposed_ring(text, ("N2",))


def test_groups_by_instance_path():
    assert noise.group_of("r.xpump_p.xrp1.r1", ["XRP1"]) == "Rp"
    assert noise.group_of("m.xpump_p.xm4.m", ["XRP1"]) == "pump_p off"
    assert noise.group_of("m.xbias.xm4.m", []).startswith("bias through IRING")
    assert noise.group_of("m.xring.xm2.m", []) == "ring bias devices"


def test_resistors_between_two_nets():
    text = ".subckt pump_p VDD VP VMID\nXRP1 VMID VP VSS sky130_fd_pr__res_high_po_0p35 L=2\n" \
           "XRD VDD VP VSS sky130_fd_pr__res_high_po_0p35 L=2\nXC VP VMID sky130_fd_pr__cap_mim_m3_1\n.ends\n"
    assert noise.resistors_between(text, "pump_p", "VP", "VMID") == ["XRP1"]


def test_read_transfer_and_its_failures(tmp_path):
    path = tmp_path / "gain"
    path.write_text(" frequency gain\n 1e4 2.5e-3\n 1e5 2.4e-3\n")
    frequency, gain = noise.read_transfer(path)
    assert list(frequency) == [1e4, 1e5] and gain[0] == pytest.approx(2.5e-3)
    path.write_text(" frequency gain\n 1e4 x\n 1e5 2.4e-3\n")
    with pytest.raises(RuntimeError):
        noise.read_transfer(path)
    with pytest.raises(RuntimeError):
        noise.read_transfer(tmp_path / "missing")


MIXED = """ frequency frequency inoise_spectrum onoise.m.xring.xm2.msky130_fd_pr__pfet_01v8_lvt onoise.m.xring.xm2.msky130_fd_pr__pfet_01v8_lvt.1overf onoise.m.xring.xm2.msky130_fd_pr__pfet_01v8_lvt.id onoise_r.xpump_p.xrp1.x0.rbody onoise_r.xpump_p.xrp1.x0.rbody_thermal onoise_spectrum
 1e4 1e4 1 4e-9 3e-9 2.645751e-9 3e-9 3e-9 5e-9
 1e5 1e5 1 4e-9 3e-9 2.645751e-9 3e-9 3e-9 5e-9
"""


def test_read_spectra_takes_both_ways_of_naming_generators(tmp_path):
    path = tmp_path / "spectra"
    path.write_text(MIXED)
    _, total, devices, flicker = noise.read_spectra(path)
    assert set(devices) == {"m.xring.xm2.msky130_fd_pr__pfet_01v8_lvt", "r.xpump_p.xrp1.x0.rbody"}
    assert np.allclose(flicker["m.xring.xm2.msky130_fd_pr__pfet_01v8_lvt"], 3e-9)
    assert noise.group_of("r.xpump_p.xrp1.x0.rbody", ["XRP1"]) == "Rp"

    # a device left out of the columns shows as shares that do not add up
    path.write_text(MIXED.replace(" 5e-9\n", " 6e-9\n"))
    with pytest.raises(RuntimeError):
        noise.read_spectra(path)


PUMP_P = ".subckt pump_p VDD VSS UP UPB DN DNB FUP FDN PCODE3 PCODE2 PCODE1 PCODE0 IPU VMID VP\n.ends\n"
CELLS = (Path(__file__).parent / "cases" / "ring_cells_stub.spice").read_text() + PUMP_P


def test_isf_reference_deck_runs_the_same_transient_without_kicks(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "kit_cells_missing", lambda text, extra=(): "")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    kicked, kicks, step_at = noise.isf_deck("header.spice", netlist, 1.8, 3, 0.9, PERIOD)
    plain, plain_kicks, plain_step = noise.isf_deck("header.spice", netlist, 1.8, 3, 0.9, PERIOD, reference=True)
    assert (kicks, step_at) == (plain_kicks, plain_step)

    # the circuits agree, and each control section runs one transient
    kicked_head, kicked_control = kicked.split(".control\n")
    plain_head, plain_control = plain.split(".control\n")
    assert kicked_head == plain_head
    kicked_lines, plain_lines = kicked_control.split("\n"), plain_control.split("\n")
    tran = [line for line in kicked_lines if line.startswith("tran ")]
    assert len(tran) == 1 and [line for line in plain_lines if line.startswith("tran ")] == tran
    assert any(line.startswith("wrdata isf v(outp)") for line in kicked_lines)
    assert not any("isf_reference" in line or line.startswith("alter") for line in kicked_lines)

    # the plain run sets every kick to zero ahead of its transient
    alter = [line for line in plain_lines if line.startswith("alter @ikick[pwl]")]
    assert len(alter) == 1 and plain_lines.index(alter[0]) < plain_lines.index(tran[0])
    values = alter[0].split("[", 2)[2].strip(" ]").split()[1::2]
    assert len(values) == 1 + 4 * noise.KICKS and set(values) == {"0"}
    assert "wrdata isf_reference v(outp) v(outn)" in plain_lines


def test_noise_decks_load_the_ring_and_bias_as_the_tuning_table_does(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "kit_cells_missing", lambda text, extra=(): "")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    bias = characterise.bias_lines(CELLS)
    kicked, _, _ = noise.isf_deck("header.spice", netlist, 1.8, 3, 0.9, PERIOD)
    levels = {node: [0.9] for node in (*noise.CORE_NODES, noise.SUPPLY_NODE)}
    core = noise.core_deck("header.spice", netlist, 1.8, 3, 0.9, levels)
    for deck in (kicked, core):
        lines = deck.split(".control")[0].split("\n")
        assert all(lines.count(line) == 1 for line in bias)
        assert not any(line.startswith("xipu ") for line in lines)

    # the kicked run also carries the analog top's wire loads on the ring's outputs and control nets
    assert "xwires vss vi vp vmid outp outn divck ring_wires" in kicked
