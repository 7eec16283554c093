"""Ring bench: tuning figures and the opened band bit"""

import re
from pathlib import Path

import numpy as np
import pytest

from lyncet import ring_post

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
VDD = 1.8


def table_from(function):
    """A full table {(band, VI): MHz} from function(band, vi)."""
    return {(band, level): function(band, level) for band in ring_post.BANDS for level in ring_post.VI_LEVELS}


def geometric(band, level):
    """Bands 10 % apart, each spanning 40 % over VI."""
    return 1000.0 / 1.1 ** band * (1 + 0.5 * (level - 0.45))


def test_overlap_of_even_bands():
    print("checking overlap of bands 10 % apart")
    # f(b + 1, 1.25) / f(b, 0.45) = 1.4 / 1.1
    expected = 100 * (1.4 / 1.1 - 1)
    assert ring_post.overlaps(table_from(geometric)) == pytest.approx([expected] * 15)


def test_gap_gives_negative_overlap():
    print("checking a gap between bands 7 and 8")

    def with_gap(band, level):
        return geometric(band, level) / (1.6 if band >= 8 else 1.0)

    values = ring_post.overlaps(table_from(with_gap))
    expected = 100 * (1.4 / 1.1 / 1.6 - 1)
    assert values[7] == pytest.approx(expected)
    assert values[7] < 0
    assert ring_post.figures(table_from(with_gap))["overlap_min_pct"] == pytest.approx(expected)


@pytest.mark.parametrize("narrow", [2, 12])
def test_least_overlap_is_picked_in_either_place(narrow):
    print(f"checking the narrow pair at band {narrow}")

    def uneven(band, level):
        value = geometric(band, level)
        # squeeze the top of band narrow + 1 so its pair with narrow overlaps least
        if band == narrow + 1 and level == 1.25:
            value *= 0.85
        return value

    result = ring_post.figures(table_from(uneven))
    expected = 100 * (1.4 * 0.85 / 1.1 - 1)
    assert result["overlap_min_pct"] == pytest.approx(expected)
    assert int(np.argmin(ring_post.overlaps(table_from(uneven)))) == narrow


def test_range_figures():
    print("checking the lowest and highest frequency")
    result = ring_post.figures(table_from(geometric))
    assert result["f_max_mhz"] == pytest.approx(1400.0)
    assert result["f_min_mhz"] == pytest.approx(1000.0 / 1.1 ** 15)


def test_range_picks_extremes_anywhere():
    print("checking extremes that are not at the table's corners")
    table = table_from(geometric)
    table[(5, 0.85)] = 2000.0
    table[(3, 0.85)] = 100.0
    result = ring_post.figures(table)
    assert result["f_max_mhz"] == 2000.0
    assert result["f_min_mhz"] == 100.0


def test_missing_run_raises():
    print("checking a missing run")
    table = table_from(geometric)
    del table[(9, 0.85)]
    with pytest.raises(ValueError, match="band 9"):
        ring_post.figures(table)


@pytest.mark.parametrize("bad", [float("nan"), 0.0, -5.0, float("inf")])
def test_garbled_frequency_raises(bad):
    print(f"checking a frequency of {bad}")
    table = table_from(geometric)
    table[(4, 1.25)] = bad
    with pytest.raises(ValueError):
        ring_post.overlaps(table)


def test_settled_frequency_of_a_sine():
    print("checking the frequency of an 800 MHz sine")
    time = np.linspace(0, 45e-9, 20001)
    value = np.sin(2 * np.pi * 800e6 * time)
    assert ring_post.settled_frequency(time, value, 0.0, 15e-9) == pytest.approx(800e6, rel=1e-4)


def test_stopped_ring_raises():
    print("checking a ring that stops")
    time = np.linspace(0, 45e-9, 20001)
    value = np.where(time < 10e-9, np.sin(2 * np.pi * 800e6 * time), 0.3)
    with pytest.raises(RuntimeError, match="does not oscillate"):
        ring_post.settled_frequency(time, value, 0.0, 5e-9)


def test_drifting_ring_raises():
    print("checking a ring still drifting after start-up")
    time = np.linspace(0, 45e-9, 40001)
    value = np.sin(2 * np.pi * (500e6 * time + 5e15 * time ** 2))
    with pytest.raises(RuntimeError, match="not settled"):
        ring_post.settled_frequency(time, value, 0.0, 5e-9)


def test_duty_cycle():
    print("checking a 30 % duty cycle")
    time = np.linspace(0, 45e-9, 45001)
    value = np.where((time * 1e9) % 1.0 < 0.3, 1.8, 0.0)
    assert ring_post.high_share(time, value, 0.9, 15e-9) == pytest.approx(0.3, abs=0.005)


def phase_of(time, frequency):
    """Phase in cycles of a ring whose frequency in Hz is given at every time point."""
    return np.concatenate(([0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))))


def growing_ring(time, frequency, start, amplitude=1.2, growth=0.3e-9, seed=3):
    """OUTP - OUTN of a ring that sits on its balanced point with 1 mV of noise until start, then grows to
    amplitude with the given time constant at frequency (a number or one value a time point), rising from zero
    at start."""
    frequency = np.broadcast_to(np.asarray(frequency, dtype=float), time.shape)
    envelope = np.where(time < start, 0.0, amplitude * (1 - np.exp(-(time - start) / growth)))
    noise = 1e-3 * np.random.default_rng(seed).standard_normal(time.size) * (time < start)
    phase = phase_of(time, frequency)
    return envelope * np.sin(2 * np.pi * (phase - np.interp(start, time, phase))) + noise


@pytest.mark.parametrize("sign", [1, -1])
def test_start_is_where_the_swing_first_passes_the_level_either_way(sign):
    print(f"checking the start of a ring whose first large swing is {'positive' if sign > 0 else 'negative'}")
    time = np.linspace(0, 10e-9, 100001)
    # the envelope passes 0.4 V at 3 ns, and a quarter period later the sine has its first peak
    envelope = np.clip((time - 2e-9) / 2.5e-9, 0, 1)
    difference = sign * envelope * np.sin(2 * np.pi * 250e6 * (time - 2e-9))
    found = ring_post.start_time(time, difference)
    expected = time[np.argmax(np.abs(difference) >= ring_post.SWING_LEVEL)]
    assert found == pytest.approx(expected, abs=1e-15)
    assert 3.0e-9 < found < 3.5e-9


def test_ring_that_never_starts_raises():
    print("checking a ring that stays on its balanced point")
    time = np.linspace(0, 200e-9, 20001)
    difference = 0.3 * np.sin(2 * np.pi * 160e6 * time)
    with pytest.raises(RuntimeError, match="never starts"):
        ring_post.start_time(time, difference)


def test_window_follows_the_skipped_cycles_after_the_start():
    print(f"checking that the window skips {ring_post.START_CYCLES} edges after the start and holds "
          f"{ring_post.CYCLES} periods")
    time = np.linspace(0, 60e-9, 240001)
    start = 13.5e-9
    # 700 MHz for the skipped cycles after the start, 800 MHz from half a period before the ninth edge
    switch = start + (ring_post.START_CYCLES + 0.5) / 700e6
    difference = growing_ring(time, np.where(time < switch, 700e6, 800e6), start, growth=0.05e-9)
    found = ring_post.start_time(time, difference)
    edges = ring_post.window_edges(time, difference, 0.0, found)
    assert edges.size == ring_post.CYCLES + 1
    assert switch < edges[0] < switch + 1 / 700e6
    assert ring_post.settled_frequency(time, difference, 0.0, found) == pytest.approx(800e6, rel=1e-3)

    # a window from the start itself reads the skipped cycles
    assert ring_post.settled_frequency(time, difference, 0.0, found, skip_cycles=0) == pytest.approx(700e6, rel=1e-3)


def test_run_too_short_for_the_window_raises():
    print("checking a run that ends one edge before the window's last")
    period = 1.25e-9
    needed = ring_post.START_CYCLES + ring_post.CYCLES + 1
    time = np.linspace(0, 10e-9 + (needed - 1.5) * period, 20001)
    value = np.sin(2 * np.pi * (time - 10e-9) / period) * (time >= 10e-9)
    with pytest.raises(RuntimeError, match="stopped too early"):
        ring_post.settled_frequency(time, value, 0.0, 10e-9 + 0.1 * period)


# Tuning runs as the deck writes them

def bit_levels(band, time, vdd=VDD):
    return [np.full(time.shape, vdd * ((band >> bit) & 1)) for bit in (3, 2, 1, 0)]


def write_columns(path, time, columns):
    """An ngspice wrdata file: a time and value pair for every column."""
    data = np.empty((time.size, 2 * len(columns)))
    data[:, 0::2] = time[:, None]
    for index, column in enumerate(columns):
        data[:, 2 * index + 1] = column
    np.savetxt(path, data, fmt="%.12e")


def write_run(path, frequency, stop, current_mean=1e-3, vdd=VDD, band=5, vi=0.85, start=None, swing=0.6):
    """A tuning run of a ring at frequency with a supply current that ripples at the ring's frequency; with start,
    the ring sits on its balanced point until then."""
    time = np.arange(0, stop, 1 / frequency / 80)
    if start is None:
        wave = np.sin(2 * np.pi * frequency * time)
    else:
        wave = growing_ring(time, frequency, start, amplitude=1.0)
    outp, outn = 0.9 + swing * wave, 0.9 - swing * wave
    clkout = np.clip(0.9 + 6 * wave, 0, vdd)
    ring = current_mean * (1 + 0.9 * np.sin(2 * np.pi * frequency * time + 1.0))
    clkbuf = 0.2 * current_mean * (1 + 0.9 * np.cos(2 * np.pi * frequency * time))
    columns = [outp, outn, clkout, ring, clkbuf, np.full(time.shape, vi), *bit_levels(band, time, vdd)]
    write_columns(path, time, columns)


@pytest.mark.parametrize("stop", [23.3e-9, 27.9e-9])
def test_powers_are_taken_over_whole_cycles(tmp_path, stop):
    print(f"checking the supply powers of a 700 MHz run that stops at {stop * 1e9:g} ns")
    path = tmp_path / "run_5_1"
    write_run(path, 700e6, stop)
    result = ring_post.measure_run(path, VDD, 5, 0.85)
    assert result["f_mhz"] == pytest.approx(700.0, rel=1e-4)
    assert result["ring_mw"] == pytest.approx(1.8, rel=2e-3)
    assert result["clkbuf_mw"] == pytest.approx(0.36, rel=2e-3)
    assert result["clkout_duty"] == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("band, vi, message", [(6, 0.85, "not band 6"), (5, 1.25, "not 1.25 V")])
def test_run_of_another_band_or_level_raises(tmp_path, band, vi, message):
    print(f"checking that band 5 at 0.85 V is refused where band {band} at {vi} V was asked for")
    path = tmp_path / "run"
    write_run(path, 700e6, 25e-9, band=5, vi=0.85)
    with pytest.raises(RuntimeError, match=message):
        ring_post.measure_run(path, VDD, band, vi)


def test_late_start_gives_the_settled_frequency(tmp_path):
    print("checking band 15 at 161.6 MHz that leaves its balanced point only at 13.5 ns, as at ss_cold")
    path = tmp_path / "run_15_0"
    stop = 13.5e-9 + (ring_post.RUN_EDGES + 1) / 161.6e6
    write_run(path, 161.6e6, stop, band=15, vi=0.45, start=13.5e-9)
    assert ring_post.measure_run(path, VDD, 15, 0.45)["f_mhz"] == pytest.approx(161.6, rel=1e-4)


def test_run_that_never_starts_raises(tmp_path):
    print("checking a run whose ring never leaves its balanced point")
    path = tmp_path / "run_15_0"
    write_run(path, 161.6e6, 240e-9, band=15, vi=0.45, swing=0.1)
    with pytest.raises(RuntimeError, match="never starts"):
        ring_post.measure_run(path, VDD, 15, 0.45)


def test_band_code_reads_every_bit_in_order():
    print("checking the band read from its four bits, 1 and 14")
    time = np.linspace(0, 20e-9, 11)
    for band in (1, 14):
        traces = {f"band{bit}": (time, column) for bit, column in zip((3, 2, 1, 0), bit_levels(band, time))}
        assert ring_post.band_code(traces, VDD, 0.0) == band


def test_band_bit_between_the_rails_raises():
    print("checking a band bit held at half the supply")
    time = np.linspace(0, 20e-9, 11)
    traces = {f"band{bit}": (time, column) for bit, column in zip((3, 2, 1, 0), bit_levels(0, time))}
    traces["band2"] = (time, np.full(time.shape, VDD / 2))
    with pytest.raises(RuntimeError, match="band bit 2"):
        ring_post.band_code(traces, VDD, 0.0)


def test_garbled_run_file_raises(tmp_path):
    print("checking a garbled wrdata file")
    path = tmp_path / "run_0_0"
    path.write_text("0 0.1 0 0.2 0 0.3 0 1e-3\n1e-12 0.1 1e-12 oops 1e-12 0.3 1e-12 1e-3 1e-12 1e-3\n")
    with pytest.raises(RuntimeError):
        ring_post.measure_run(path, VDD)


def test_missing_run_file_raises(tmp_path):
    print("checking a run file that was not written")
    with pytest.raises(RuntimeError, match="not written"):
        ring_post.measure_run(tmp_path / "run_3_1", VDD)


# Opened band bit

def open_bit_run(path, after, before_share=0.75, end=ring_post.OPEN_END, falls=(20.05e-9,), final_band=0,
                 vdd=VDD, points=25):
    """An open_bit file: band 8 until each fall of bit 3, then a ring at after(t) Hz; before, before_share of it."""
    top = 1.3 * after(end)
    time = np.linspace(0, end, int(end * top * points) + 1)
    frequency = np.where(time < falls[0], before_share * after(ring_post.OPEN_AT + 1e-9), after(time))
    phase = np.concatenate(([0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))))
    wave = np.sin(2 * np.pi * phase)
    bit3 = np.full(time.shape, vdd)
    for index, fall in enumerate(falls):
        bit3 = np.where(time >= fall, 0.0 if index % 2 == 0 else vdd, bit3)
    if final_band & 8:
        bit3 = np.full(time.shape, vdd)
    lower = [np.full(time.shape, vdd * ((final_band >> bit) & 1)) for bit in (2, 1, 0)]
    write_columns(path, time, [0.6 + 0.6 * wave, 0.6 - 0.6 * wave, np.full(time.shape, 1.2), bit3, *lower])


def flat(frequency):
    return lambda time: np.full(np.shape(time), frequency, dtype=float)


def test_flat_run_has_no_drift(tmp_path):
    print("checking a run at a steady 1 GHz after the bit opens")
    path = tmp_path / "open_bit"
    open_bit_run(path, flat(1e9))
    assert ring_post.measure_open_bit(path, VDD) == pytest.approx(0.0, abs=1e-3)


def test_slow_creep_reads_its_size_at_the_first_judged_window(tmp_path):
    print("checking a 1 % creep with a 40 ns time constant from the opening")
    path = tmp_path / "open_bit"
    tau, size = 40e-9, 0.01
    open_bit_run(path, lambda time: 1e9 * (1 - size * np.exp(-(time - ring_post.OPEN_AT) / tau)))
    # the first judged window starts within a period after 50 ns and is centred two periods later
    earliest = 100 * size * np.exp(-(ring_post.JUDGED_FROM + 2e-9 - ring_post.OPEN_AT) / tau)
    latest = 100 * size * np.exp(-(ring_post.JUDGED_FROM + 3e-9 - ring_post.OPEN_AT) / tau)
    assert 0.99 * latest <= ring_post.measure_open_bit(path, VDD) <= 1.01 * earliest


def test_creep_over_before_the_judged_windows_is_not_counted(tmp_path):
    print("checking a 1 % creep that settles with 3 ns, long before 50 ns")
    path = tmp_path / "open_bit"
    open_bit_run(path, lambda time: 1e9 * (1 - 0.01 * np.exp(-(time - ring_post.OPEN_AT) / 3e-9)))
    assert ring_post.measure_open_bit(path, VDD) < 1e-3


@pytest.mark.parametrize("step", [0.002, -0.003])
def test_late_step_counts_with_either_sign(tmp_path, step):
    print(f"checking a step of {100 * step:+g} % at 300 ns")
    path = tmp_path / "open_bit"
    open_bit_run(path, lambda time: 1e9 * (1 + step * (np.asarray(time) >= 300e-9)))
    assert ring_post.measure_open_bit(path, VDD) == pytest.approx(100 * abs(step) / (1 + step), rel=0.02)


@pytest.mark.parametrize("first, second", [(0.0015, -0.0025), (-0.0025, 0.0015)])
def test_largest_of_two_excursions_in_either_order(tmp_path, first, second):
    print(f"checking excursions of {100 * first:+g} % at 100 ns and {100 * second:+g} % at 250 ns")
    path = tmp_path / "open_bit"

    def bumps(time):
        time = np.asarray(time)
        return 1e9 * (1 + first * ((time >= 100e-9) & (time < 150e-9)) + second * ((time >= 250e-9) & (time < 300e-9)))

    open_bit_run(path, bumps)
    assert ring_post.measure_open_bit(path, VDD) == pytest.approx(0.25, rel=0.02)


@pytest.mark.parametrize("case, options, message", [
    ("an opened-bit run that stops at 300 ns", {"end": 300e-9}, "ends at"),
    ("a run that stays in band 8", {"final_band": 8}, "falls 0 times"),
    ("a run from band 9 to band 1, bit 0 held high", {"final_band": 1}, "start in band 8"),
    ("bit 3 falling, rising and falling again", {"falls": (20.05e-9, 24e-9, 26e-9)}, "falls 2 times"),
    ("a bit that opens but leaves the ring where it was", {"before_share": 1.0}, "did not change"),
])
def test_wrong_opened_bit_run_raises(tmp_path, case, options, message):
    print(f"checking {case}")
    path = tmp_path / "open_bit"
    open_bit_run(path, flat(1e9), **options)
    with pytest.raises(RuntimeError, match=message):
        ring_post.measure_open_bit(path, VDD)


def test_garbled_open_bit_file_raises():
    print("checking the garbled case file")
    with pytest.raises(RuntimeError):
        ring_post.measure_open_bit(CASES / "ring_open_bit_garbled.dat", VDD)


def test_missing_open_bit_file_raises(tmp_path):
    print("checking an opened-bit run that was not written")
    with pytest.raises(RuntimeError, match="not written"):
        ring_post.measure_open_bit(tmp_path / "open_bit", VDD)


# Decks against the post's constants

def deck(name):
    return (ROOT / "benches" / name).read_text()


def written(text, run):
    """Vector names of the wrdata line that writes run, as the post names them."""
    line = next(line for line in text.split("\n") if line.strip().startswith(f"wrdata {run} "))
    return [re.sub(r"^v\((\w+)\)$", r"\1", word) for word in line.split()[2:]]


def counting_block(text):
    """The lines that run a deck's transient to its count of edges, without their indent."""
    lines = [line.strip() for line in text.split("\n")]
    first = lines.index("* run to the count of edges after the start")
    last = next(index for index in range(first, len(lines)) if "did not start" in lines[index]) + 1
    return lines[first:last + 1]


def run_settings(text):
    """The start level, edge count and bound that a deck sets."""
    return {name: float(re.search(rf"(?m)^let {name} = (\S+)$", text).group(1))
            for name in ("swing_level", "run_edges", "bound_cycles")}


def test_ring_deck_matches_the_post():
    print("checking benches/ring.sp against the post's levels, start, count and runs")
    text = deck("ring.sp")
    assert "compose vi_levels values " + " ".join(f"{level:g}" for level in ring_post.VI_LEVELS) + "\n" in text
    assert f"let vi_level = {ring_post.TOP_VI}\n" in text
    settings = run_settings(text)
    assert settings["swing_level"] == ring_post.SWING_LEVEL
    assert settings["run_edges"] == ring_post.RUN_EDGES == ring_post.START_CYCLES + ring_post.CYCLES + 2
    assert written(text, "run_{$&band}_{$&index}") == ring_post.VECTORS
    assert written(text, "run_top") == ring_post.VECTORS
    assert written(text, "open_bit") == ring_post.OPEN_BIT_VECTORS
    at = f"{ring_post.OPEN_AT * 1e9:g}n"
    assert f"alter @vband3[pwl] = [ 0 $&level {at} $&level {ring_post.OPEN_AT * 1e9 + 0.1:g}n 0 ]" in text
    assert f" {ring_post.OPEN_END * 1e9:g}n 0 " in text


def test_floor_deck_matches_the_post():
    print("checking benches/ring_floor.sp: band 15 at the lowest VI, run and written as the bench's first run")
    text = deck("ring_floor.sp")
    assert written(text, "run_15_0") == ring_post.VECTORS
    assert f"let vi_level = {min(ring_post.VI_LEVELS)}\n" in text
    assert all(f"alter @vband{bit}[pwl] = [ 0 $&level 1u $&level ]" in text for bit in range(4))

    # the same start, count, bound, first guess and step as the whole bench's band 15
    whole = deck("ring.sp")
    assert run_settings(text) == run_settings(whole)
    assert counting_block(text) == counting_block(whole)
    assert re.findall(r"(?m)^let guess = \d\S*$", text) == re.findall(r"(?m)^let guess = \d\S*$", whole)
    assert "let step = 31p\n" in text and "let step = 13p + 1.2p * band\n" in whole


# The post as signoff runs it

def test_floor_post_prints_the_floor(tmp_path, monkeypatch, capsys):
    print("checking the floor post on a 260 MHz run of band 15 at 0.45 V")
    write_run(tmp_path / "run_15_0", 260e6, 70e-9, band=15, vi=0.45)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setattr("sys.argv", ["ring_post", "--floor"])
    ring_post.main()
    assert "f_floor_mhz = 260.00\n" in capsys.readouterr().out


def test_floor_post_refuses_another_band(tmp_path, monkeypatch):
    print("checking that the floor post refuses a run of band 14")
    write_run(tmp_path / "run_15_0", 270e6, 60e-9, band=14, vi=0.45)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setattr("sys.argv", ["ring_post", "--floor"])
    with pytest.raises(RuntimeError, match="not band 15"):
        ring_post.main()


def test_post_needs_the_signoff_folder(monkeypatch):
    print("checking the post outside signoff")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(RuntimeError, match="SIGNOFF_DIR"):
        ring_post.main()
