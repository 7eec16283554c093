"""Pump code-step bench tests"""

import numpy as np
import pytest

from lyncet import pump_codes

CODES = np.arange(16)


def geometric(first, factor):
    return first * factor ** CODES


def pump_log(currents, mangle=None):
    """A pump deck log: echo lines of the forced senses, up negative, as ngspice prints them."""
    lines = ["leak_p = -6.2E-13", "leak_i = -2.1E-11"]
    for pin, sign, part in (("fup", -1, 0), ("fdn", 1, 1)):
        for code in CODES:
            for pump in ("p", "i"):
                lines.append(f"{pin}_{code}_{pump} = {sign * currents[pump][part][code]:.6g}")
    text = "\n".join(lines) + "\n"
    return mangle(text) if mangle else text


def both(values):
    return values, values


def test_geometric_codes_give_their_factor():
    print("checking codes 7.18 % apart in pump_p and 7.5 % in pump_i")
    currents = {"p": both(geometric(100e-6, 1.0718)), "i": both(geometric(25e-6, 1.075))}
    result = pump_codes.figures(pump_codes.code_currents(pump_log(currents)))
    assert result["pump_p_step_min_pct"] == pytest.approx(7.18, abs=1e-3)
    assert result["pump_i_step_min_pct"] == pytest.approx(7.5, abs=1e-3)
    assert result["code_step_min_pct"] == pytest.approx(7.18, abs=1e-3)


def test_mean_of_up_and_down_is_stepped():
    print("checking up 10 % and down 4 % a code, which give a mean between them")
    up, down = geometric(20e-6, 1.10), geometric(20e-6, 1.04)
    currents = {"p": both(geometric(100e-6, 1.0718)), "i": (up, down)}
    result = pump_codes.figures(pump_codes.code_currents(pump_log(currents)))
    mean = (up + down) / 2
    assert result["pump_i_step_min_pct"] == pytest.approx(100 * (mean[1] / mean[0] - 1), rel=1e-4)
    assert result["pump_i_up_step_min_pct"] == pytest.approx(10.0, abs=1e-3)
    assert result["pump_i_down_step_min_pct"] == pytest.approx(4.0, abs=1e-3)


def test_falling_code_prints_a_negative_step():
    print("checking pump_i's code 8 1 % below code 7")
    values = geometric(25e-6, 1.0718)
    values[8:] = values[8:] * values[7] * 0.99 / values[8]
    currents = {"p": both(geometric(100e-6, 1.0718)), "i": both(values)}
    result = pump_codes.figures(pump_codes.code_currents(pump_log(currents)))
    assert result["code_step_min_pct"] == pytest.approx(-1.0, abs=1e-3)
    assert result["pump_i_step_min_from_code"] == 7
    assert result["pump_p_step_min_pct"] == pytest.approx(7.18, abs=1e-3)


@pytest.mark.parametrize("thin, thick", [("p", "i"), ("i", "p")])
def test_least_step_found_in_either_pump(thin, thick):
    print(f"checking a 1.5 % step in pump_{thin} at code 3 and 3 % in pump_{thick} at code 11")
    currents = {}
    for pump, size, code in ((thin, 1.015, 3), (thick, 1.03, 11)):
        steps = np.full(15, 1.0718)
        steps[code] = size
        currents[pump] = both(np.concatenate(([30e-6], 30e-6 * np.cumprod(steps))))
    result = pump_codes.figures(pump_codes.code_currents(pump_log(currents)))
    assert result["code_step_min_pct"] == pytest.approx(1.5, abs=1e-3)
    assert result[f"pump_{thin}_step_min_from_code"] == 3
    assert result[f"pump_{thick}_step_min_from_code"] == 11
    assert result[f"pump_{thick}_step_min_pct"] == pytest.approx(3.0, abs=1e-3)


@pytest.mark.parametrize("first, second", [(2, 12), (12, 2)])
def test_least_of_two_thin_steps_in_either_order(first, second):
    print(f"checking a 0.5 % step at code {first} and a 2.5 % step at code {second}")
    steps = np.full(15, 1.0718)
    steps[first], steps[second] = 1.005, 1.025
    values = np.concatenate(([30e-6], 30e-6 * np.cumprod(steps)))
    assert pump_codes.least_step(values) == (pytest.approx(0.5, abs=1e-6), first)


def normal():
    return {"p": both(geometric(100e-6, 1.0718)), "i": both(geometric(25e-6, 1.0718))}


@pytest.mark.parametrize("case, mangle, message", [
    ("a missing line", lambda text: text.replace("fdn_9_i", "fdn_9_x"), "0 lines for fdn_9_i"),
    ("a garbled number", lambda text: text.replace("fup_4_p = -", "fup_4_p = -x"), "not a number"),
    ("an empty value", lambda text: "\n".join(line.split("=")[0] + "= " if line.startswith("fdn_0_p") else line
                                              for line in text.split("\n")), "not a finite number"),
    ("a line printed twice", lambda text: text + "fup_3_i = -2e-05\n", "2 lines for fup_3_i"),
    ("an empty log", lambda text: "", "0 lines"),
])
def test_garbled_log_raises(case, mangle, message):
    print(f"checking {case}")
    with pytest.raises(RuntimeError, match=message):
        pump_codes.code_currents(pump_log(normal(), mangle))


def test_wrong_sign_raises():
    print("checking pump_p forced down reading the wrong way at code 5")
    currents = normal()
    down = currents["p"][1].copy()
    down[5] = -down[5]
    currents["p"] = (currents["p"][0], down)
    with pytest.raises(RuntimeError, match="pump_p .* code 5"):
        pump_codes.code_currents(pump_log(currents))


@pytest.mark.parametrize("bad", [[1e-6], [1e-6, float("nan")], [1e-6, 0.0]])
def test_steps_refuse_garbled_currents(bad):
    print(f"checking currents {bad}")
    with pytest.raises(ValueError):
        pump_codes.steps_pct(bad)


def test_main_needs_signoff(monkeypatch):
    print("checking the bench outside signoff")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(RuntimeError, match="SIGNOFF_HEADER"):
        pump_codes.main()


def test_main_prints_a_falling_code_as_a_figure(tmp_path, monkeypatch, capsys):
    print("checking that the bench prints a -1 % step rather than stopping")
    values = geometric(25e-6, 1.0718)
    values[8:] = values[8:] * values[7] * 0.99 / values[8]
    log = pump_log({"p": both(geometric(100e-6, 1.0718)), "i": both(values)})
    monkeypatch.setattr(pump_codes.spice, "signoff_files", lambda: ("header", "netlist"))
    monkeypatch.setattr(pump_codes.characterise, "pump_deck", lambda header, netlist, vdd: "deck")
    monkeypatch.setattr(pump_codes.spice, "run", lambda deck, folder, name: log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.89")
    pump_codes.main()
    out = capsys.readouterr().out
    assert "code_step_min_pct = -1.000\n" in out
    assert "pump_i_step_min_from_code = 7\n" in out
    assert "pump_p_step_min_pct = 7.180\n" in out
