"""pump_i flag read margin post"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lyncet import pump_i_flags_post

VDD = 1.71
RAMP = 40e-6
WIDTH = 2e-3
ROOT = Path(__file__).resolve().parent.parent


def ramp_run(vilo_trip, vihi_trip, flagm, points=4601):
    """One ramp as the deck writes it: VI from 0.3 to 1.45 V, VILO falling and VIHI rising at their trips."""
    vi = np.linspace(0.3, 1.45, points)
    time = (vi - 0.3) / 1.15 * RAMP
    values = {
        "vi": vi,
        "flagm": np.full_like(vi, VDD if flagm else 0.0),
        "vilo": VDD / 2 * (1 - np.tanh((vi - vilo_trip) / WIDTH)),
        "vihi": VDD / 2 * (1 + np.tanh((vi - vihi_trip) / WIDTH)),
    }
    return {name: (time, value) for name, value in values.items()}


def write_run(path, waves):
    """Write waves as ngspice's wrdata does, a time and value pair per vector."""
    columns = []
    for name in pump_i_flags_post.NAMES:
        columns += list(waves[name])
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")


def write_folder(folder, flag=(0.4275, 1.1875), read=(0.4821, 1.1329)):
    write_run(folder / "flagm_low", ramp_run(*flag, flagm=False))
    write_run(folder / "flagm_high", ramp_run(*read, flagm=True))


def test_trips_of_a_known_ramp():
    print("VILO falls at 0.4275 V and VIHI rises at 1.1875 V")
    found = pump_i_flags_post.trips(ramp_run(0.4275, 1.1875, False), VDD)
    assert found["vilo"] == pytest.approx(0.4275, abs=1e-5)
    assert found["vihi"] == pytest.approx(1.1875, abs=1e-5)


@pytest.mark.parametrize("low, high", [(0.055, 0.060), (0.060, 0.055)])
def test_margins_take_the_lesser_side_in_either_order(low, high):
    print(f"read taps {low * 1e3:g} mV above VILO's trip and {high * 1e3:g} mV below VIHI's")
    flag = {"vilo": 0.4275, "vihi": 1.1875}
    read = {"vilo": 0.4275 + low, "vihi": 1.1875 - high}
    result = pump_i_flags_post.margins(flag, read)
    assert result["low"] == pytest.approx(low, abs=1e-9)
    assert result["high"] == pytest.approx(high, abs=1e-9)
    assert result["least"] == pytest.approx(0.055, abs=1e-9)


def test_read_trips_outside_the_flags_give_negative_margins():
    print("FLAGM's two trips swapped: both margins turn negative")
    flag = {"vilo": 0.4821, "vihi": 1.1329}
    read = {"vilo": 0.4275, "vihi": 1.1875}
    result = pump_i_flags_post.margins(flag, read)
    assert result["low"] == pytest.approx(-0.0546, abs=1e-9)
    assert result["high"] == pytest.approx(-0.0546, abs=1e-9)


def test_a_flag_of_the_wrong_direction_fails():
    print("VILO rising with VI is a swapped edge")
    waves = ramp_run(0.4275, 1.1875, False)
    time, vilo = waves["vilo"]
    waves["vilo"] = (time, VDD - vilo)
    with pytest.raises(ValueError, match="VILO"):
        pump_i_flags_post.trips(waves, VDD)


def test_a_flag_that_does_not_move_or_chatters_fails():
    print("VIHI stuck low, then VIHI crossing three times")
    waves = ramp_run(0.4275, 1.1875, False)
    time, vihi = waves["vihi"]
    waves["vihi"] = (time, np.zeros_like(vihi))
    with pytest.raises(ValueError, match="VIHI"):
        pump_i_flags_post.trips(waves, VDD)
    vi = waves["vi"][1]
    glitch = VDD * ((vi > 1.0) & (vi < 1.01))
    waves["vihi"] = (time, np.maximum(vihi, glitch))
    with pytest.raises(ValueError, match="3 times"):
        pump_i_flags_post.trips(waves, VDD)


def test_a_run_at_the_wrong_flagm_level_fails():
    print("a run named for FLAGM low with FLAGM high, and the reverse")
    with pytest.raises(ValueError, match="FLAGM low"):
        pump_i_flags_post.check_select(ramp_run(0.4275, 1.1875, True), VDD, False)
    with pytest.raises(ValueError, match="FLAGM high"):
        pump_i_flags_post.check_select(ramp_run(0.4275, 1.1875, False), VDD, True)


def test_run_trips_read_both_files(tmp_path):
    print("a folder with both ramps, read taps 54.6 mV inside")
    write_folder(tmp_path)
    flag, read = pump_i_flags_post.run_trips(tmp_path, VDD)
    assert (flag["vilo"], flag["vihi"]) == (pytest.approx(0.4275, abs=1e-5), pytest.approx(1.1875, abs=1e-5))
    assert (read["vilo"], read["vihi"]) == (pytest.approx(0.4821, abs=1e-5), pytest.approx(1.1329, abs=1e-5))


def test_swapped_files_fail(tmp_path):
    print("the FLAGM high ramp written under the FLAGM low name")
    write_run(tmp_path / "flagm_low", ramp_run(0.4821, 1.1329, True))
    write_run(tmp_path / "flagm_high", ramp_run(0.4275, 1.1875, False))
    with pytest.raises(ValueError, match="FLAGM"):
        pump_i_flags_post.run_trips(tmp_path, VDD)


def test_missing_and_garbled_files_fail(tmp_path):
    print("no run files, a garbled row, then a file with a vector short")
    with pytest.raises(RuntimeError, match="flagm_low"):
        pump_i_flags_post.run_trips(tmp_path, VDD)
    write_folder(tmp_path)
    lines = (tmp_path / "flagm_high").read_text().split("\n")
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "flagm_high").write_text("\n".join(lines))
    with pytest.raises(RuntimeError, match="not a number"):
        pump_i_flags_post.run_trips(tmp_path, VDD)
    waves = ramp_run(0.4275, 1.1875, False)
    np.savetxt(tmp_path / "flagm_low", np.column_stack([*waves["vi"], *waves["flagm"], *waves["vilo"]]))
    with pytest.raises(RuntimeError, match="columns"):
        pump_i_flags_post.run_trips(tmp_path, VDD)


def run_post(folder, vdd=VDD):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("SIGNOFF_DIR", None)
    environment.pop("SIGNOFF_VDD", None)
    if folder is not None:
        environment |= {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(vdd)}
    return subprocess.run([sys.executable, "-m", "lyncet.pump_i_flags_post"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_post_prints_the_figures(tmp_path):
    print("the whole post on a folder with margins of 54.6 and 60 mV")
    write_folder(tmp_path, read=(0.4821, 1.1275))
    done = run_post(tmp_path)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    lines = done.stdout.split("\n")
    assert "vilo_trip_v = 0.42750" in lines
    assert "vilo_read_trip_v = 0.48210" in lines
    assert "vihi_trip_v = 1.18750" in lines
    assert "vihi_read_trip_v = 1.12750" in lines
    assert "low_read_margin_mv = 54.600" in lines
    assert "high_read_margin_mv = 60.000" in lines
    assert "read_margin_mv = 54.600" in lines


def test_post_fails_without_a_run(tmp_path):
    print("the post on an empty folder and outside signoff")
    done = run_post(tmp_path)
    assert done.returncode != 0 and "flagm_low" in done.stderr
    done = run_post(None)
    assert done.returncode != 0 and "SIGNOFF_DIR" in done.stderr


def test_a_falling_ramp_fails():
    print("VI run from 1.45 down to 0.3 V")
    waves = {name: (time, value[::-1]) for name, (time, value) in ramp_run(0.4275, 1.1875, False).items()}
    with pytest.raises(ValueError, match="VI must rise"):
        pump_i_flags_post.trips(waves, VDD)
