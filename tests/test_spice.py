"""ngspice runner and kit cell tests"""

import os
import subprocess
import sys

import numpy as np
import pytest

from lyncet import spice
from lyncet.spice import kit_cells, read_wrdata, run

RC_DECK = """rc step
V1 in 0 PULSE(0 1 1n 1p 1p 50n 100n)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
tran 5p 6n
wrdata rc.dat v(out) v(in)
.endc
.end
"""


# Kit cells

def subcircuit_names(text):
    return [line.split()[1] for line in text.split("\n") if line.lower().startswith(".subckt")]


def test_kit_cells_give_the_named_cell():
    text = kit_cells(["sky130_fd_sc_hd__buf_1"])
    assert subcircuit_names(text) == ["sky130_fd_sc_hd__buf_1"]
    assert text.split("\n")[0].split()[2:] == ["A", "VGND", "VNB", "VPB", "VPWR", "X"]
    assert text.rstrip().split("\n")[-1].lower() == ".ends"


def test_kit_cells_keep_the_order_and_drop_repeats():
    names = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__inv_1"]
    assert subcircuit_names(kit_cells(names)) == names[:2]
    assert subcircuit_names(kit_cells(names[1::-1])) == names[1::-1]


def test_kit_cells_bring_the_cells_a_cell_instantiates():
    names = subcircuit_names(kit_cells(["sky130_fd_sc_hd__macro_sparecell"]))
    assert names[-1] == "sky130_fd_sc_hd__macro_sparecell"
    assert set(names[:-1]) == {"sky130_fd_sc_hd__nand2_2", "sky130_fd_sc_hd__nor2_2", "sky130_fd_sc_hd__inv_2",
                               "sky130_fd_sc_hd__conb_1"}


@pytest.mark.parametrize("names", [["sky130_fd_sc_hd__nokit_1"], ["sky130_fd_sc_hd__buf_1", "nokit__buf_1"], ["buf_1"]])
def test_kit_cells_reject_unknown_names(names):
    with pytest.raises(ValueError):
        kit_cells(names)


def test_kit_cells_of_no_names_are_empty():
    assert kit_cells([]) == ""


def test_kit_cells_need_the_kit(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError):
        kit_cells(["sky130_fd_sc_hd__buf_1"])
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuntimeError):
        kit_cells(["sky130_fd_sc_hd__buf_1"])


# Runner on a real ngspice

def test_run_simulates_an_rc_step(tmp_path):
    log = run(RC_DECK, tmp_path, "rc", outputs=["rc.dat"])
    assert "No. of Data Rows" in log
    waves = read_wrdata(tmp_path / "rc.dat", ["out", "in"])
    time, out = waves["out"]
    _, source = waves["in"]
    assert source[-1] == pytest.approx(1.0)

    # one and three time constants after the step
    assert np.interp(2e-9, time, out) == pytest.approx(1 - np.exp(-1), abs=5e-3)
    assert np.interp(4e-9, time, out) == pytest.approx(1 - np.exp(-3), abs=5e-3)


# Runner on logs from failed ngspice runs

FAILED_LOGS = {
    "unknown subcircuit": "Error: unknown subckt: x1 in out nosuch\n    Simulation interrupted due to error!\n",
    "failed control measure": "Error: measure  tr  trig(TRIG) : out of interval\nError: &tr: no such variable.\n",
    "failed deck measure": " .meas tran tr trig v(out) val=2 rise=1 targ v(out) val=3 rise=1 failed!\n",
    "missing vector": "Error: no such vector nonode\n  in term: v(nonode)\n",
    "dropped device": "Warning: 'r1 in out' is not a valid resistor instance line, ignored!\n",
    "missing include": "Error: Could not find include file nosuchfile.spice\n",
    "model bin": "Error on line 3 or its substitute:\ncould not find a valid modelname\n",
    "missing model": "warning, can't find model 'nosuchmodel' from line\n",
    "undefined parameter": "Netlist line no. 2:\nUndefined parameter [vdd]\n",
    "time step": "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1e-22\n",
    "aborted": "run simulation(s) aborted\n",
}


def fake_ngspice(monkeypatch, text, code=0, writes=()):
    def fake(command, cwd, stdout, **options):
        stdout.write(text)
        for name in writes:
            (cwd / name).write_text("0 0\n")
        return subprocess.CompletedProcess(command, code)

    monkeypatch.setattr(spice.subprocess, "run", fake)


@pytest.mark.parametrize("case", FAILED_LOGS)
def test_run_raises_on_error_lines(monkeypatch, tmp_path, case):
    fake_ngspice(monkeypatch, "Circuit: bench\n" + FAILED_LOGS[case] + "Note: done\n")
    with pytest.raises(RuntimeError):
        run("bench\n.end\n", tmp_path, "bench")


def test_run_passes_a_clean_log(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "Circuit: bench\nNo. of Data Rows : 3044\nerrors = 0\nNote: done\n")
    assert "Data Rows" in run("bench\n.end\n", tmp_path, "bench")


def test_run_raises_on_an_exit_code(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "Circuit: bench\n", code=1)
    with pytest.raises(RuntimeError):
        run("bench\n.end\n", tmp_path, "bench")


def test_run_lets_allowed_lines_through(monkeypatch, tmp_path):
    text = "Error: measure  tcross  when : out of interval\n .meas tran tcross when v(a)=0.9 failed!\n"
    fake_ngspice(monkeypatch, text)
    run("bench\n.end\n", tmp_path, "bench", allow=[r"\btcross\b"])
    with pytest.raises(RuntimeError):
        run("bench\n.end\n", tmp_path, "bench", allow=[r"\btdelay\b"])


def test_run_raises_on_a_missing_output(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "Circuit: bench\n", writes=["a.dat"])
    run("bench\n.end\n", tmp_path, "bench", outputs=["a.dat"])
    with pytest.raises(RuntimeError):
        run("bench\n.end\n", tmp_path, "bench", outputs=["a.dat", "b.dat"])


def test_run_removes_old_outputs(monkeypatch, tmp_path):
    (tmp_path / "a.dat").write_text("0 1\n")
    fake_ngspice(monkeypatch, "Circuit: bench\n")
    with pytest.raises(RuntimeError):
        run("bench\n.end\n", tmp_path, "bench", outputs=["a.dat"])
    assert not (tmp_path / "a.dat").exists()


def test_run_sets_no_clock_on_ngspice(monkeypatch, tmp_path):
    seen = {}

    def record(command, **options):
        seen.update(options)
        raise FileNotFoundError(command[0])

    monkeypatch.setattr(spice.subprocess, "run", record)
    with pytest.raises(RuntimeError):
        run("bench\n.end\n", tmp_path, "bench")
    assert "timeout" not in seen


def test_run_raises_without_ngspice(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError):
        run("bench\n.end\n", tmp_path, "bench")


# Reading wrdata files

def write(tmp_path, text):
    path = tmp_path / "wave.dat"
    path.write_text(text)
    return path


def test_read_wrdata_pairs_columns_with_names(tmp_path):
    path = write(tmp_path, " 0.0 0.1 0.0 1.5\n 1e-9 0.2 1e-9 1.6\n 2e-9 0.3 2e-9 1.7\n")
    waves = read_wrdata(path, ["ref", "fb"])
    assert waves["ref"][0] == pytest.approx([0.0, 1e-9, 2e-9])
    assert waves["ref"][1] == pytest.approx([0.1, 0.2, 0.3])
    assert waves["fb"][1] == pytest.approx([1.5, 1.6, 1.7])
    swapped = read_wrdata(path, ["fb", "ref"])
    assert swapped["fb"][1] == pytest.approx([0.1, 0.2, 0.3])


def test_read_wrdata_skips_a_header(tmp_path):
    path = write(tmp_path, " time v(ref) time v(fb)\n 0.0 0.1 0.0 1.5\n 1e-9 0.2 1e-9 1.6\n")
    assert read_wrdata(path, ["ref", "fb"])["fb"][1] == pytest.approx([1.5, 1.6])


GARBLED_FILES = {
    "too few columns": " 0.0 0.1 0.0\n 1e-9 0.2 1e-9\n",
    "too many columns": " 0.0 0.1 0.0 1.5 0.0 2.0\n 1e-9 0.2 1e-9 1.6 1e-9 2.1\n",
    "short row": " 0.0 0.1 0.0 1.5\n 1e-9 0.2 1e-9\n",
    "empty": "",
    "header only": " time v(ref) time v(fb)\n",
    "text in a row": " 0.0 0.1 0.0 1.5\n 1e-9 0.2 1e-9 oops\n",
    "nan": " 0.0 0.1 0.0 1.5\n 1e-9 nan 1e-9 1.6\n",
    "unequal scales": " 0.0 0.1 0.0 1.5\n 1e-9 0.2 2e-9 1.6\n",
    "falling time": " 0.0 0.1 0.0 1.5\n 2e-9 0.2 2e-9 1.6\n 1e-9 0.3 1e-9 1.7\n",
}


@pytest.mark.parametrize("case", GARBLED_FILES)
def test_read_wrdata_rejects_garbled_files(tmp_path, case):
    with pytest.raises(RuntimeError):
        read_wrdata(write(tmp_path, GARBLED_FILES[case]), ["ref", "fb"])


def test_read_wrdata_rejects_a_missing_file_or_no_names(tmp_path):
    with pytest.raises(RuntimeError):
        read_wrdata(tmp_path / "none.dat", ["ref"])
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path, " 0.0 0.1\n"), [])


def test_signoff_run_reads_folder_and_supply(monkeypatch, tmp_path):
    print("signoff's run folder and supply come back as a path and a number")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    folder, vdd = spice.signoff_run()
    assert folder == tmp_path and vdd == 1.71


@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_VDD"])
def test_signoff_run_needs_both(monkeypatch, tmp_path, missing):
    print(f"without {missing} the run stops with an error naming it")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.delenv(missing)
    with pytest.raises(RuntimeError, match=missing):
        spice.signoff_run()


def test_signoff_run_garbled_supply(monkeypatch, tmp_path):
    print("a supply that is not a number fails")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8V")
    with pytest.raises(ValueError):
        spice.signoff_run()


def test_post_script_without_signoff_exits_with_error():
    print("a deck's post run by hand, outside signoff, exits non-zero and names the missing variable")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "lyncet.pump_i_post"], env=environment, capture_output=True,
                            text=True, check=False)
    assert result.returncode != 0 and "SIGNOFF_DIR is not set" in result.stderr
