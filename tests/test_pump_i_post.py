"""Integral pump bench post"""

import numpy as np
import pytest

from lyncet import pump_i_post

VDD = 1.8
STEP = 5e-12
EDGE = 50e-12
STOP = 900e-9

UP_PULSES = [(20e-9, 250e-12), (100e-9, 325e-12), (180e-9, 400e-12), (260e-9, 250e-12)]
DOWN_PULSES = [(60e-9, 250e-12), (140e-9, 325e-12), (220e-9, 400e-12), (260e-9, 250e-12)]
KUP = (300e-9, 80e-9)
KDN = (540e-9, 80e-9)
HOLD = (800e-9, 40e-9)


def pulse_train(time, pulses):
    """A logic waveform with straight EDGE-long edges, high for each (start, width) at VDD / 2."""
    value = np.zeros_like(time)
    for start, width in pulses:
        rise = np.clip((time - start + EDGE / 2) / EDGE, 0, 1)
        fall = np.clip((time - start - width + EDGE / 2) / EDGE, 0, 1)
        value += VDD * (rise - fall)
    return value


def bench_run(up_current=40e-6, down_current=44e-6, kup_current=40e-6, kdn_current=42e-6, leakage=1e-9,
              vi=0.85, preset=0.84, tau=4e-9):
    """Waveforms of one VI level as the deck writes them, with currents that follow the logic inputs."""
    time = np.arange(0, STOP + STEP / 2, STEP)
    waves = {
        "up": pulse_train(time, UP_PULSES),
        "dn": pulse_train(time, DOWN_PULSES),
        "kup": pulse_train(time, [KUP]),
        "kdn": pulse_train(time, [KDN]),
        "hold": pulse_train(time, [HOLD]),
    }
    current = leakage + (up_current * waves["up"] - down_current * waves["dn"]
                         + kup_current * waves["kup"] - kdn_current * waves["kdn"]) / VDD
    settled = np.where(time < HOLD[0], vi, preset + (vi - preset) * np.exp(-(time - HOLD[0]) / tau))
    waves["pump_current"] = current
    waves["supply_current"] = np.full_like(time, 130e-6)
    waves["vi"] = settled
    return {name: (time, value) for name, value in waves.items()}


def test_charges_of_a_known_run():
    print("up 40 uA, down 44 uA, KUP 40 uA, KDN 42 uA over the bench's slots")
    figures = pump_i_post.level_figures(bench_run(), VDD / 2)
    widths = [row[0] for row in figures["rows"]]
    assert widths == pytest.approx([250e-12, 325e-12, 400e-12], abs=2e-12)
    for width, up_charge, down_charge, mismatch in figures["rows"]:
        assert up_charge == pytest.approx(40e-6 * width, rel=0.01)
        assert down_charge == pytest.approx(44e-6 * width, rel=0.01)
        assert mismatch == pytest.approx(10.0, abs=0.2)
    assert figures["up_current"] == pytest.approx(40e-6, rel=0.01)
    assert figures["forced_mismatch_pct"] == pytest.approx(5.0, abs=0.1)
    assert figures["kup_charge"] == pytest.approx(40e-6 * 80e-9, rel=0.01)
    assert figures["leakage"] == pytest.approx(1e-9, rel=0.01)

    # the pair's net charge is 4 uA over 250 ps, 25 ps of the up current, with the down side ahead
    assert figures["offset_ps"] == pytest.approx(-25.0, abs=0.5)


def test_mismatch_sign_follows_the_larger_side():
    print("down 36 uA against up 40 uA gives -10 % and a positive offset")
    figures = pump_i_post.level_figures(bench_run(down_current=36e-6, kdn_current=38e-6), VDD / 2)
    assert figures["rows"][0][3] == pytest.approx(-10.0, abs=0.2)
    assert figures["offset_ps"] == pytest.approx(25.0, abs=0.5)
    assert figures["forced_mismatch_pct"] == pytest.approx(-5.0, abs=0.1)


def test_a_pulse_of_the_wrong_sign_fails():
    print("an up pulse that takes charge from VI is a sign error")
    with pytest.raises(ValueError, match="sign"):
        pump_i_post.level_figures(bench_run(up_current=-40e-6), VDD / 2)


def test_missing_slot_fails():
    print("a run without its pair slot is not measured")
    waves = bench_run()
    time, down = waves["dn"]
    waves["dn"] = (time, np.where(time > 250e-9, 0.0, down))
    with pytest.raises(ValueError):
        pump_i_post.level_figures(waves, VDD / 2)


def test_preset_error_and_release_step():
    print("VI from 0.85 V to a 0.84 V preset with 4 ns: 0.07 mV left after 20 ns")
    preset, error, step = pump_i_post.preset_figures(bench_run(tau=4e-9), VDD / 2)
    assert preset == pytest.approx(0.84, abs=1e-4)
    assert error == pytest.approx(0.01 * np.exp(-5), abs=2e-5)
    assert step == pytest.approx(0.0, abs=1e-5)
    print("with 8 ns it is 0.75 mV off the level that VI reaches just before HOLD falls")
    _, error, _ = pump_i_post.preset_figures(bench_run(tau=8e-9), VDD / 2)
    assert error == pytest.approx(0.01 * (np.exp(-20 / 8) - np.exp(-39.5 / 8)), rel=0.02)


def test_worst_keeps_the_sign_in_either_order():
    print("the largest magnitude, -3 against 2, in both orders")
    assert pump_i_post.worst([-3.0, 2.0]) == -3.0
    assert pump_i_post.worst([2.0, -3.0]) == -3.0
    with pytest.raises(ValueError):
        pump_i_post.worst([])


def test_missing_and_garbled_files_fail(tmp_path):
    print("a folder without every VI level, and a garbled run file")
    with pytest.raises(RuntimeError, match="no run file"):
        pump_i_post.run_files(tmp_path)
    for level in pump_i_post.VI_LEVELS:
        (tmp_path / f"pump_i_{level}").write_text("0 0 0 x\n")
    paths = pump_i_post.run_files(tmp_path)
    with pytest.raises(RuntimeError):
        pump_i_post.read_wrdata(paths[0], pump_i_post.NAMES)
