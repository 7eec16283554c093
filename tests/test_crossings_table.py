"""Table of the crossing runs"""

from pathlib import Path

import pytest

from lyncet import crossings_table

ROOT = Path(__file__).resolve().parents[1]
CASES = Path("tests/cases/crossings")


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def rows_by_name():
    return {row.name: row for row in crossings_table.read_config(CASES / "config.toml")}


def test_config_rows_follow_the_include():
    print("rows of the configuration and of its included limits")
    rows = rows_by_name()
    assert set(rows) == {"range_high", "spur", "spur_mismatch", "phase_error", "iring", "miscounts", "overspeed"}
    assert rows["range_high"].low == 800 and rows["range_high"].high is None
    assert rows["spur"].high == -35 and rows["spur"].low is None
    assert rows["iring"].limit() == "recorded"


def test_expected_rows_leave_out_samples_and_other_settings():
    print("rows with samples, and rows at another input frequency, are not expected")
    rows = list(rows_by_name().values())
    pump = crossings_table.parse_run(f"blocks={CASES}/config.toml:pump")
    assert [row.name for row in crossings_table.expected_rows(rows, pump)] == ["spur", "phase_error"]
    divider = crossings_table.parse_run(f"divider={CASES}/config.toml:divider:fin_mhz=800")
    assert divider.at == {"fin_mhz": "800"}
    assert [row.name for row in crossings_table.expected_rows(rows, divider)] == ["miscounts"]
    overspeed = crossings_table.parse_run(f"divider={CASES}/config.toml:divider:fin_mhz=1000")
    assert [row.name for row in crossings_table.expected_rows(rows, overspeed)] == ["miscounts", "overspeed"]


def test_known_values_are_judged_against_their_limits():
    print("a 760.5 MHz top against >= 800, a -17.6 dBc spur against <= -35, -120 ps against +-100 ps")
    rows = rows_by_name()
    cold = crossings_table.read_values(CASES / "root/ss_cold/blocks/spec/values.csv")
    hot = crossings_table.read_values(CASES / "root/ff_hot_low/blocks/spec/values.csv")
    assert crossings_table.judge(rows["range_high"], cold, "ss_cold").status == "missed"
    assert crossings_table.judge(rows["range_high"], hot, "ff_hot_low").status == "met"
    assert crossings_table.judge(rows["spur"], cold, "ss_cold").status == "met"
    assert crossings_table.judge(rows["spur"], hot, "ff_hot_low").status == "missed"
    assert crossings_table.judge(rows["phase_error"], cold, "ss_cold").status == "missed"
    assert crossings_table.judge(rows["phase_error"], hot, "ff_hot_low").status == "met"
    cell = crossings_table.judge(rows["iring"], cold, "ss_cold")
    assert (cell.value, cell.status) == (pytest.approx(89.351), "recorded")
    assert crossings_table.judge(rows["miscounts"], cold, "ss_cold").text() == "0 (X), met"


def test_a_value_of_another_crossing_is_not_taken():
    print("the ss_cold file read for ff_hot_low gives no value")
    rows = rows_by_name()
    cold = crossings_table.read_values(CASES / "root/ss_cold/blocks/spec/values.csv")
    cell = crossings_table.judge(rows["spur"], cold, "ff_hot_low")
    assert cell.value is None and cell.status == "missed"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_value_is_picked_in_either_order(order):
    print(f"two values at one crossing, order {order}")
    rows = rows_by_name()
    spur = [{"row": "spur", "where": "tt", "value": text, "unit": "dBc", "netlist": "schematic"}
            for text in ("-47.0", "-36.0")][::order]
    assert crossings_table.judge(rows["spur"], spur, "tt").value == -36.0
    error = [{"row": "phase_error", "where": "tt", "value": text, "unit": "ps", "netlist": "schematic"}
             for text in ("-80.0", "+95.0")][::order]
    cell = crossings_table.judge(rows["phase_error"], error, "tt")
    assert (cell.value, cell.status) == (95.0, "met")


def test_garbled_and_missing_values_are_misses():
    print("an unparsed value, a nan, a missing row and a missing file all count as misses")
    rows = rows_by_name()
    garbled = crossings_table.read_values(CASES / "root/ss_cold/garbled/spec/values.csv")
    for name in ("range_high", "spur", "phase_error"):
        cell = crossings_table.judge(rows[name], garbled, "ss_cold")
        assert cell.value is None and cell.status == "missed"
    with pytest.raises(FileNotFoundError):
        crossings_table.read_values(CASES / "root/ff_hot_low/garbled/spec/values.csv")
    with pytest.raises(ValueError):
        crossings_table.read_values(CASES / "limits.toml")
    with pytest.raises(ValueError):
        crossings_table.parse_run("blocks")


def test_table_counts_every_miss(tmp_path):
    print("the whole table over both crossings, with one crossing's divider run absent")
    output = tmp_path / "table.md"
    status = crossings_table.main([str(CASES / "root"), "--crossings", "ss_cold,ff_hot_low",
                                   "--run", f"blocks={CASES}/config.toml:ring,pump,bias",
                                   "--run", f"garbled={CASES}/config.toml:divider:fin_mhz=800",
                                   "--output", str(output)])
    text = output.read_text()
    assert status == 1
    assert "| range_high | >= 800 MHz | ring | 760.5 MHz (S), missed | 1600 MHz (S), met |" in text
    assert "| iring | recorded | bias | 89.35 uA (S), recorded | 120.2 uA (S), recorded |" in text
    assert "| miscounts | <= 0 | divider (fin_mhz 800) | missing (no value) | missing (run gave no values.csv) |" in text
    # range_high, spur and phase_error missed once each, and the divider run has no value at either crossing
    assert text.count("missed") == 3 and text.count("missing") == 2
