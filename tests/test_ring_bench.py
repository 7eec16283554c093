"""Ring bench figures"""

import numpy as np
import pytest

from lyncet import ring_bench

KIT_STUBS = (".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\n.ends\n"
             ".subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO\n.ends\n")


def table_from(function):
    """A full table {(band, VI): MHz} from function(band, vi)."""
    return {(band, level): function(band, level) for band in ring_bench.BANDS for level in ring_bench.VI_LEVELS}


def geometric(band, level):
    """Bands 10 % apart, each spanning 40 % over VI."""
    return 1000.0 / 1.1 ** band * (1 + 0.5 * (level - 0.45))


def test_overlap_of_even_bands():
    print("checking overlap of bands 10 % apart")
    # f(b + 1, 1.25) / f(b, 0.45) = 1.4 / 1.1
    expected = 100 * (1.4 / 1.1 - 1)
    assert ring_bench.overlaps(table_from(geometric)) == pytest.approx([expected] * 15)


def test_gap_gives_negative_overlap():
    print("checking a gap between bands 7 and 8")

    def with_gap(band, level):
        return geometric(band, level) / (1.6 if band >= 8 else 1.0)

    values = ring_bench.overlaps(table_from(with_gap))
    expected = 100 * (1.4 / 1.1 / 1.6 - 1)
    assert values[7] == pytest.approx(expected)
    assert values[7] < 0
    assert ring_bench.figures(table_from(with_gap))["overlap_min_pct"] == pytest.approx(expected)


@pytest.mark.parametrize("narrow", [2, 12])
def test_least_overlap_is_picked_in_either_place(narrow):
    print(f"checking the narrow pair at band {narrow}")

    def uneven(band, level):
        value = geometric(band, level)
        # squeeze the top of band narrow + 1 so its pair with narrow overlaps least
        if band == narrow + 1 and level == 1.25:
            value *= 0.85
        return value

    result = ring_bench.figures(table_from(uneven))
    expected = 100 * (1.4 * 0.85 / 1.1 - 1)
    assert result["overlap_min_pct"] == pytest.approx(expected)
    assert int(np.argmin(ring_bench.overlaps(table_from(uneven)))) == narrow


def test_range_figures():
    print("checking the lowest and highest frequency")
    result = ring_bench.figures(table_from(geometric))
    assert result["f_max_mhz"] == pytest.approx(1400.0)
    assert result["f_min_mhz"] == pytest.approx(1000.0 / 1.1 ** 15)


def test_range_picks_extremes_anywhere():
    print("checking extremes that are not at the table's corners")
    table = table_from(geometric)
    table[(5, 0.85)] = 2000.0
    table[(3, 0.85)] = 100.0
    result = ring_bench.figures(table)
    assert result["f_max_mhz"] == 2000.0
    assert result["f_min_mhz"] == 100.0


def test_missing_run_raises():
    print("checking a missing run")
    table = table_from(geometric)
    del table[(9, 0.85)]
    with pytest.raises(ValueError, match="band 9"):
        ring_bench.figures(table)


@pytest.mark.parametrize("bad", [float("nan"), 0.0, -5.0, float("inf")])
def test_garbled_frequency_raises(bad):
    print(f"checking a frequency of {bad}")
    table = table_from(geometric)
    table[(4, 1.25)] = bad
    with pytest.raises(ValueError):
        ring_bench.overlaps(table)


def test_settled_frequency_of_a_sine():
    print("checking the frequency of an 800 MHz sine")
    time = np.linspace(0, 45e-9, 20001)
    value = np.sin(2 * np.pi * 800e6 * time)
    assert ring_bench.settled_frequency(time, value, 0.0, 15e-9) == pytest.approx(800e6, rel=1e-4)


def test_stopped_ring_raises():
    print("checking a ring that stops")
    time = np.linspace(0, 45e-9, 20001)
    value = np.where(time < 10e-9, np.sin(2 * np.pi * 800e6 * time), 0.3)
    with pytest.raises(RuntimeError, match="does not oscillate"):
        ring_bench.settled_frequency(time, value, 0.0, 15e-9)


def test_drifting_ring_raises():
    print("checking a ring still drifting after start-up")
    time = np.linspace(0, 45e-9, 40001)
    value = np.sin(2 * np.pi * (500e6 * time + 5e15 * time ** 2))
    with pytest.raises(RuntimeError, match="not settled"):
        ring_bench.settled_frequency(time, value, 0.0, 15e-9)


def test_duty_cycle():
    print("checking a 30 % duty cycle")
    time = np.linspace(0, 45e-9, 45001)
    value = np.where((time * 1e9) % 1.0 < 0.3, 1.8, 0.0)
    assert ring_bench.high_share(time, value, 0.9, 15e-9) == pytest.approx(0.3, abs=0.005)


def test_garbled_run_file_raises(tmp_path):
    print("checking a garbled wrdata file")
    path = tmp_path / "run_0_0"
    path.write_text("0 0.1 0 0.2 0 0.3 0 1e-3\n1e-12 0.1 1e-12 oops 1e-12 0.3 1e-12 1e-3 1e-12 1e-3\n")
    with pytest.raises(RuntimeError):
        ring_bench.measure_run(path, 1.8)


def test_missing_run_file_raises(tmp_path):
    print("checking a run file that was not written")
    with pytest.raises(RuntimeError, match="not written"):
        ring_bench.measure_run(tmp_path / "run_3_1", 1.8)


def test_deck_runs_the_top_of_the_lock_range_last(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(KIT_STUBS)
    text = ring_bench.deck(tmp_path / "header.spice", netlist, 1.71)
    tail = text[text.index("end\n", text.index("while band")):]
    assert f"alter vvi dc = {ring_bench.TOP_VI}" in tail
    assert all(f"alter vband{bit} dc = 0" in tail for bit in range(4))
    assert tail.index("tran") < tail.index("wrdata run_top")


def test_floor_deck_runs_one_band_at_one_level(tmp_path):
    print("checking the floor deck: band 15 at the lowest VI, no top run")
    cells = tmp_path / "cells.spice"
    cells.write_text(KIT_STUBS)
    text = ring_bench.deck("header.spice", cells, 1.8, bands=[15], levels=[0.45], top=False)
    assert "let band = 15\n" in text and "while band > 14\n" in text
    assert "foreach level 0.45\n" in text
    assert "run_top" not in text
    full = ring_bench.deck("header.spice", cells, 1.8)
    assert "let band = 15\n" in full and "while band > -1\n" in full and "let band = band - 1\n" in full
    assert "foreach level 0.45 0.85 1.25\n" in full and "run_top" in full


def test_window_is_the_first_cycles_after_the_skip():
    print(f"checking that the window holds the first {ring_bench.CYCLES} periods after the skip")
    time = np.linspace(0, 60e-9, 60001)
    # 800 MHz until 22 ns, then 900 MHz
    phase = np.where(time < 22e-9, 800e6 * time, 800e6 * 22e-9 + 900e6 * (time - 22e-9))
    value = np.sin(2 * np.pi * phase)
    edges = ring_bench.window_edges(time, value, 0.0, 10e-9)
    assert edges.size == ring_bench.CYCLES + 1
    assert edges[0] >= 10e-9 and edges[0] - 10e-9 < 1.25e-9
    assert ring_bench.settled_frequency(time, value, 0.0, 10e-9) == pytest.approx(800e6, rel=1e-4)
    assert ring_bench.settled_frequency(time, value, 0.0, 30e-9) == pytest.approx(900e6, rel=1e-4)


def test_run_too_short_for_the_window_raises():
    print("checking a run that ends before the window's last edge")
    # CYCLES edges after 10 ns: enough to oscillate, one too few for the window
    time = np.linspace(0, 10e-9 + (ring_bench.CYCLES - 0.5) * 1.25e-9, 20001)
    value = np.sin(2 * np.pi * 800e6 * time)
    with pytest.raises(RuntimeError, match="stopped too early"):
        ring_bench.settled_frequency(time, value, 0.0, 10e-9)


def write_run(path, frequency, stop, current_mean=1e-3, vdd=1.8):
    """A wrdata file of a ring at frequency with a supply current that ripples at the ring's frequency."""
    time = np.arange(0, stop, 1 / frequency / 80)
    wave = np.sin(2 * np.pi * frequency * time)
    outp, outn = 0.9 + 0.6 * wave, 0.9 - 0.6 * wave
    clkout = np.clip(0.9 + 6 * wave, 0, vdd)
    ring = current_mean * (1 + 0.9 * np.sin(2 * np.pi * frequency * time + 1.0))
    clkbuf = 0.2 * current_mean * (1 + 0.9 * np.cos(2 * np.pi * frequency * time))
    columns = [outp, outn, clkout, ring, clkbuf]
    rows = [" ".join(f"{t:.12e} {column[index]:.12e}" for column in columns) for index, t in enumerate(time)]
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("stop", [23.3e-9, 27.9e-9])
def test_powers_are_taken_over_whole_cycles(tmp_path, stop):
    print(f"checking the supply powers of a 700 MHz run that stops at {stop * 1e9:g} ns")
    path = tmp_path / "run_0_0"
    write_run(path, 700e6, stop)
    result = ring_bench.measure_run(path, 1.8)
    assert result["f_mhz"] == pytest.approx(700.0, rel=1e-4)
    assert result["ring_mw"] == pytest.approx(1.8, rel=2e-3)
    assert result["clkbuf_mw"] == pytest.approx(0.36, rel=2e-3)
    assert result["clkout_duty"] == pytest.approx(0.5, abs=0.01)


def test_deck_carries_the_period_to_the_next_stop(tmp_path):
    print("checking the deck's stop times: first run fixed, later runs from the last window")
    cells = tmp_path / "cells.spice"
    cells.write_text(KIT_STUBS)
    text = ring_bench.deck("header.spice", cells, 1.8)
    cycles = ring_bench.CYCLES
    assert f"let stop = {ring_bench.STOP * 1e9:g}n\n" in text
    assert text.count("tran $&step $&stop 0 $&step") == 1
    assert f"td=$&skip rise=1 targ difference val=0 td=$&skip rise={cycles + 1}\n" in text
    assert f"let stop = skip + {cycles + 1} * period\n" in text
    assert f"let stop = skip + {cycles + 1} * {ring_bench.BAND_MARGIN} * band_period\n" in text
    # the top run's bound is band 0 at 0.85 V, the highest level under 1.2 V
    assert "if band = 0 & index = 1\n" in text
    tail = text[text.index("end\n", text.index("while band")):]
    assert f"let stop = skip + {cycles + 1} * top_period" in tail and "tran 13p $&stop 0 13p" in tail
    assert tail.index("let stop") < tail.index("tran 13p")


def test_top_run_needs_its_band(tmp_path):
    print("checking that a deck with the top run but without band 0 is refused")
    cells = tmp_path / "cells.spice"
    cells.write_text(KIT_STUBS)
    with pytest.raises(ValueError, match="top run"):
        ring_bench.deck("header.spice", cells, 1.8, bands=[3, 4])
    assert ring_bench.top_index([0.45, 0.85, 1.25]) == 1
    assert ring_bench.top_index([1.25, 0.45]) == 1
