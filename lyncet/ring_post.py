"""Ring bench: tuning range, band overlap and the opened band bit"""

import csv
import sys

import numpy as np

from . import measure, spice

# Runs of benches/ring.sp: run_BAND_INDEX for each band and VI level, run_top and open_bit
BANDS = range(16)
VI_LEVELS = (0.45, 0.85, 1.25)
TOP_BAND = 0
TOP_VI = 1.2
VECTORS = ["outp", "outn", "clkout", "ring_current", "clkbuf_current", "vi", "band3", "band2", "band1", "band0"]

# Each run starts where OUTP - OUTN first swings SWING_LEVEL either way, since the ring can sit on its balanced
# operating point for over 13 ns at ss and -40 C. It is read over CYCLES periods from the rising edge that
# follows START_CYCLES edges after the start, when band 0's bias tail has settled within 0.05 %; settled means
# the two halves of the window agree within SETTLE_TOLERANCE. The deck runs to RUN_EDGES edges after the start.
SWING_LEVEL = 0.4
START_CYCLES = 8
CYCLES = 7
RUN_EDGES = START_CYCLES + CYCLES + 2
SETTLE_TOLERANCE = 0.01

# Opened band bit: bit 3 falls at OPEN_AT (band 8 to band 0) and the run ends at OPEN_END. Every window of
# DRIFT_CYCLES periods that starts at JUDGED_FROM or later is held against the run's last window.
OPEN_BIT_VECTORS = ["outp", "outn", "vi", "band3", "band2", "band1", "band0"]
OPEN_FROM_BAND = 8
OPEN_TO_BAND = 0
OPEN_AT = 20e-9
OPEN_END = 420e-9
JUDGED_FROM = 50e-9
DRIFT_CYCLES = 4

# The band before the bit opens must run this much slower than the band after it, or the bit did not act
OPEN_STEP_LEAST = 0.05


def start_time(time, difference, level=SWING_LEVEL):
    """First time at which the swing of a differential output reaches level either way; no such time raises."""
    time = np.asarray(time, dtype=float)
    swinging = np.abs(np.asarray(difference, dtype=float)) >= level
    if not np.any(swinging):
        raise RuntimeError(f"the ring never starts: OUTP - OUTN stays within +-{level:g} V over the whole "
                           f"{time[-1] * 1e9:.1f} ns run")
    return float(time[np.argmax(swinging)])


def window_edges(time, value, level, start, skip_cycles=START_CYCLES, cycles=CYCLES):
    """The cycles + 1 rising crossings that follow the first skip_cycles after start; the halves must agree."""
    edges = measure.crossings(time, value, level, 1)
    edges = edges[edges >= start]
    if edges.size < 7:
        raise RuntimeError(f"{edges.size} rising edges after {start * 1e9:.2f} ns: the ring does not oscillate")
    if edges.size < skip_cycles + cycles + 1:
        raise RuntimeError(f"{edges.size} rising edges after {start * 1e9:.2f} ns, fewer than the "
                           f"{skip_cycles} skipped and {cycles + 1} of the window: the run stopped too early")
    edges = edges[skip_cycles:skip_cycles + cycles + 1]
    half = edges.size // 2
    first = (half - 1) / (edges[half - 1] - edges[0])
    second = (edges.size - half - 1) / (edges[-1] - edges[half])
    if abs(first - second) > SETTLE_TOLERANCE * second:
        raise RuntimeError(f"ring not settled: {first / 1e6:.1f} then {second / 1e6:.1f} MHz")
    return edges


def settled_frequency(time, value, level, start, skip_cycles=START_CYCLES, cycles=CYCLES):
    """Frequency over the cycles periods that follow the first skip_cycles rising edges after start."""
    edges = window_edges(time, value, level, start, skip_cycles, cycles)
    return cycles / (edges[-1] - edges[0])


def high_share(time, value, level, skip):
    """Share of each period that value spends above level, averaged after skip."""
    rising = measure.crossings(time, value, level, 1)
    falling = measure.crossings(time, value, level, -1)
    rising = rising[rising >= skip]
    if rising.size < 3:
        raise RuntimeError("too few edges for a duty cycle")
    falling = falling[(falling > rising[0]) & (falling < rising[-1])]
    if falling.size != rising.size - 1:
        raise RuntimeError("rising and falling edges do not alternate")
    return float(np.mean((falling - rising[:-1]) / np.diff(rising)))


def band_code(traces, vdd, start, stop=None):
    """Band number from the bit levels between start and stop; a bit between the rails or moving raises."""
    band = 0
    for bit in range(4):
        time, value = traces[f"band{bit}"]
        inside = value[(time >= start) & (time <= (time[-1] if stop is None else stop))]
        if inside.size == 0:
            raise RuntimeError(f"no samples of band bit {bit} between {start * 1e9:g} and the run's end")
        high = inside > 0.9 * vdd
        if not (np.all(high) or np.all(inside < 0.1 * vdd)):
            raise RuntimeError(f"band bit {bit} is not held at a rail ({inside.min():.2f} to {inside.max():.2f} V)")
        band |= int(high[0]) << bit
    return band


def vi_level(traces):
    """VI held through the run; a level that moves raises."""
    value = traces["vi"][1]
    if np.ptp(value) > 1e-3:
        raise RuntimeError(f"VI moves from {value.min():.3f} to {value.max():.3f} V during the run")
    return float(np.mean(value))


def measure_run(path, vdd, band=None, vi=None):
    """Frequency, buffer check and supply powers of one run; band and vi, where given, must match the run's."""
    traces = spice.read_wrdata(path, VECTORS)
    time, outp = traces["outp"]
    difference = outp - traces["outn"][1]
    try:
        start = start_time(time, difference)
    except RuntimeError as error:
        raise RuntimeError(f"{path}: {error}") from None

    # the run must be the one asked for
    if band is not None and band_code(traces, vdd, start) != band:
        raise RuntimeError(f"{path}: ran band {band_code(traces, vdd, start)}, not band {band}")
    if vi is not None and abs(vi_level(traces) - vi) > 1e-3:
        raise RuntimeError(f"{path}: ran at VI {vi_level(traces):.3f} V, not {vi} V")

    edges = window_edges(time, difference, 0.0, start)
    frequency = CYCLES / (edges[-1] - edges[0])

    # the buffer must give a full swing at the ring's frequency; CLKOUT lags, so its window is a cycle shorter
    clock = traces["clkout"][1]
    window = time >= edges[0]
    if clock[window].min() > 0.1 * vdd or clock[window].max() < 0.9 * vdd:
        raise RuntimeError(f"{path}: CLKOUT swings only {clock[window].min():.2f} to {clock[window].max():.2f} V")
    clock_frequency = settled_frequency(time, clock, vdd / 2, edges[0], 0, CYCLES - 1)
    if abs(clock_frequency - frequency) > 0.01 * frequency:
        raise RuntimeError(f"{path}: CLKOUT at {clock_frequency / 1e6:.1f} MHz, ring at {frequency / 1e6:.1f} MHz")

    # powers over the window's whole cycles
    return {
        "f_mhz": frequency / 1e6,
        "ring_mw": 1e3 * measure.average_power(time, traces["ring_current"][1], vdd, edges[0], edges[-1]),
        "clkbuf_mw": 1e3 * measure.average_power(time, traces["clkbuf_current"][1], vdd, edges[0], edges[-1]),
        "clkout_duty": high_share(time, clock, vdd / 2, edges[0]),
    }


def check_table(table):
    """A frequency in Hz or MHz for every band and VI level, all finite and positive."""
    missing = [(band, level) for band in BANDS for level in VI_LEVELS if (band, level) not in table]
    if missing:
        raise ValueError(f"no frequency for {len(missing)} runs, first band {missing[0][0]} at VI {missing[0][1]} V")
    values = np.array([table[(band, level)] for band in BANDS for level in VI_LEVELS], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("a frequency is not a positive number")


def overlaps(table):
    """Overlap of each pair of adjacent bands, in percent.

    Band b + 1 is the slower one. The overlap is f(b + 1, VI high) - f(b, VI low) as a share of f(b, VI low),
    the room that VI has on both sides of a band switch; it is negative where the bands leave a gap.
    """
    check_table(table)
    low, high = min(VI_LEVELS), max(VI_LEVELS)
    return [100.0 * (table[(band + 1, high)] - table[(band, low)]) / table[(band, low)] for band in BANDS[:-1]]


def figures(table):
    """f_min_mhz, f_max_mhz and overlap_min_pct of a table {(band, VI): frequency in MHz}."""
    check_table(table)
    values = [table[key] for key in table]
    return {"f_min_mhz": min(values), "f_max_mhz": max(values), "overlap_min_pct": min(overlaps(table))}


def write_table(path, rows):
    fields = ["band", "vi_v", "f_mhz", "ring_mw", "clkbuf_mw", "clkout_duty"]
    with open(path, "w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=fields)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{row[key]:.4g}" if isinstance(row[key], float) else row[key]) for key in fields})


def window_frequencies(edges, cycles):
    """Start time and frequency of every window of cycles periods, one starting at each edge."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < cycles + 1:
        raise RuntimeError(f"{edges.size} rising edges, fewer than the {cycles + 1} of one window")
    return edges[:-cycles], cycles / (edges[cycles:] - edges[:-cycles])


def drift_pct(time, value, judged_from=JUDGED_FROM, cycles=DRIFT_CYCLES):
    """Largest deviation of a window's frequency from the last window's, over windows from judged_from on."""
    edges = measure.crossings(time, value, 0.0, 1)
    starts, frequencies = window_frequencies(edges, cycles)
    judged = frequencies[starts >= judged_from]
    if judged.size < 2:
        raise RuntimeError(f"{judged.size} windows of {cycles} periods after {judged_from * 1e9:g} ns: "
                           "the run is too short or the ring stopped")
    return float(100 * np.max(np.abs(judged / frequencies[-1] - 1)))


def measure_open_bit(path, vdd):
    """Drift of the run that opens bit 3, in percent, after checking that the bit opened when and as planned."""
    traces = spice.read_wrdata(path, OPEN_BIT_VECTORS)
    time, outp = traces["outp"]
    if time[-1] < OPEN_END * (1 - 1e-6):
        raise RuntimeError(f"{path}: the run ends at {time[-1] * 1e9:.1f} ns, before {OPEN_END * 1e9:g} ns")

    # bit 3 must fall once, through its buffer just after OPEN_AT, taking band OPEN_FROM_BAND to OPEN_TO_BAND
    falls = measure.crossings(*traces["band3"], vdd / 2, -1)
    if falls.size != 1 or not OPEN_AT <= falls[0] <= OPEN_AT + 1e-9:
        raise RuntimeError(f"{path}: band bit 3 falls {falls.size} times, not once just after "
                           f"{OPEN_AT * 1e9:g} ns")
    if band_code(traces, vdd, 0.0, 0.9 * OPEN_AT) != OPEN_FROM_BAND:
        raise RuntimeError(f"{path}: the run does not start in band {OPEN_FROM_BAND}")
    if band_code(traces, vdd, OPEN_AT + 2e-9) != OPEN_TO_BAND:
        raise RuntimeError(f"{path}: the run does not end in band {OPEN_TO_BAND}")

    # the opened bit must speed the ring up, or the case judged no band change
    difference = outp - traces["outn"][1]
    try:
        start = start_time(time, difference)
    except RuntimeError as error:
        raise RuntimeError(f"{path}: {error}") from None
    edges = measure.crossings(time, difference, 0.0, 1)
    before = edges[(edges >= start) & (edges <= OPEN_AT)]
    if before.size < 3:
        raise RuntimeError(f"{path}: {before.size} rising edges between the start at {start * 1e9:.2f} ns and "
                           f"{OPEN_AT * 1e9:g} ns")
    slower = (before.size - 1) / (before[-1] - before[0])
    starts, frequencies = window_frequencies(edges, DRIFT_CYCLES)
    if slower > (1 - OPEN_STEP_LEAST) * frequencies[-1]:
        raise RuntimeError(f"{path}: {slower / 1e6:.1f} MHz before the bit opens and {frequencies[-1] / 1e6:.1f} "
                           "MHz at the end: the band did not change")
    return drift_pct(time, difference)


def floor(folder, vdd):
    """The slowest band at the lowest VI only, for a short check of the range's low end."""
    band, level = BANDS[-1], VI_LEVELS[0]
    frequency = measure_run(folder / f"run_{band}_0", vdd, band, level)["f_mhz"]
    print(f"ring floor: band {band} at VI {level} V runs at {frequency:.1f} MHz", flush=True)
    print(f"f_floor_mhz = {frequency:.2f}", flush=True)


def main():
    folder, vdd = spice.signoff_run()

    # the low end alone
    if sys.argv[1:] == ["--floor"]:
        floor(folder, vdd)
        return
    if sys.argv[1:]:
        raise ValueError(f"unknown arguments {sys.argv[1:]}; the only option is --floor")

    # measure each run after start-up
    print(f"ring: reading 16 bands x {len(VI_LEVELS)} VI levels in {folder}", flush=True)
    table, rows = {}, []
    for band in BANDS:
        for index, level in enumerate(VI_LEVELS):
            row = {"band": band, "vi_v": level} | measure_run(folder / f"run_{band}_{index}", vdd, band, level)
            table[(band, level)] = row["f_mhz"]
            rows.append(row)
        print(f"ring: band {band:2d}: " + ", ".join(f"{table[(band, level)]:.0f}" for level in VI_LEVELS)
              + " MHz", flush=True)
    write_table(folder / "tuning.csv", rows)

    # VI must raise the frequency in every band
    falling = [band for band in BANDS if not table[(band, VI_LEVELS[0])] < table[(band, VI_LEVELS[1])]
               < table[(band, VI_LEVELS[2])]]
    if falling:
        raise RuntimeError(f"frequency does not rise with VI in bands {falling}")

    result = figures(table)
    result["f_lock_top_mhz"] = measure_run(folder / "run_top", vdd, TOP_BAND, TOP_VI)["f_mhz"]
    print(f"ring: band {TOP_BAND} at VI {TOP_VI} V runs at {result['f_lock_top_mhz']:.1f} MHz", flush=True)

    # the opened band bit
    result["open_bit_drift_pct"] = measure_open_bit(folder / "open_bit", vdd)
    print(f"ring: band {OPEN_FROM_BAND} to {OPEN_TO_BAND} at {OPEN_AT * 1e9:g} ns, largest drift from "
          f"{JUDGED_FROM * 1e9:g} ns on {result['open_bit_drift_pct']:.4f} %", flush=True)

    for name in ("f_min_mhz", "f_max_mhz", "overlap_min_pct", "f_lock_top_mhz"):
        print(f"{name} = {result[name]:.2f}", flush=True)
    print(f"open_bit_drift_pct = {result['open_bit_drift_pct']:.4f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
