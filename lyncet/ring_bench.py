"""Ring tuning bench"""

import csv
import os
import sys
from pathlib import Path

import numpy as np

from . import measure, spice

BANDS = range(16)
VI_LEVELS = (0.45, 0.85, 1.25)
VP_LEVEL = 0.85

# top of the lock range: the fastest band at the highest VI a lock point may use
TOP_BAND = 0
TOP_VI = 1.2

# Each run starts from its operating point and is measured over CYCLES periods after SKIP. By then the ring
# is within 1 % of its settled period at every corner, and within 0.2 % a cycle later (low VI at ss_hot is
# slowest), so the window's mean is within 0.01 % of a settled one. The fast bands still creep up by about
# 0.01 % a nanosecond while their open band capacitors charge, so they read up to 0.17 % below a window
# reaching 60 ns.
# The bands run from the slowest up, so each run's stop comes from a run already made: the first stops at
# STOP, a band's first level at its slower neighbour's period times BAND_MARGIN, and every later level at the
# previous level's period, since VI raises the frequency.
SKIP = 10e-9
CYCLES = 7
STOP = 60e-9
BAND_MARGIN = 1.1
KIT_CELLS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__conb_1"]
VECTORS = ["outp", "outn", "clkout", "ring_current", "clkbuf_current"]

# Settled means the two halves of the window agree this closely
SETTLE_TOLERANCE = 0.01


def kit_cells_missing(netlist):
    """Kit cells this bench needs that the cells' netlist does not define already."""
    text = Path(netlist).read_text(errors="replace").lower()
    defined = {line.split()[1] for line in text.split("\n") if line.startswith(".subckt") and len(line.split()) > 1}
    return spice.kit_cells([name for name in KIT_CELLS if name not in defined])


def deck(header, netlist, vdd, bands=BANDS, levels=VI_LEVELS, top=True):
    """One deck that runs the bands at the VI levels, each run written to run_BAND_INDEX."""
    first, last = bands[0], bands[-1]
    if top and (TOP_BAND not in bands or top_index(levels) < 0):
        raise ValueError(f"the top run needs band {TOP_BAND} at a VI level at or below {TOP_VI} V")
    level_list = " ".join(f"{level}" for level in levels)
    lines = [
        "* Lyncet ring tuning bench",
        f'.include "{header}"',
        f'.include "{netlist}"',
        kit_cells_missing(netlist),

        # supplies, separate for the ring and the buffer to split the power
        "vdd_bench vdd_bench 0 {vdd}",
        "vring_supply vdd_ring 0 {vdd}",
        "vclkbuf_supply vdd_clkbuf 0 {vdd}",
        "vss vss 0 0",

        # bias enabled by a kit tie cell; pump diodes stand in on IPU and IIU
        "xtie vss vss vdd_bench vdd_bench tie_hi tie_lo sky130_fd_sc_hd__conb_1",
        "xbias vdd_bench vss tie_hi iring ipu iiu vmid bias",
        "xipu ipu ipu vdd_bench vdd_bench sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5",
        "xiiu iiu iiu vdd_bench vdd_bench sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5",

        # band bits through kit buffers, control voltages through 1 kOhm
        *(f"vband{bit} band{bit}_source 0 0\n"
          f"xband{bit} band{bit}_source vss vss vdd_bench vdd_bench band{bit} sky130_fd_sc_hd__buf_1"
          for bit in range(4)),
        f"vvi vi_source 0 {levels[0]}",
        "rvi vi_source vi 1k",
        f"vvp vp_source 0 {VP_LEVEL}",
        "rvp vp_source vp 1k",

        # ring, buffer and their loads
        "xring vdd_ring vss vi vp band3 band2 band1 band0 iring outp outn ring",
        "xclkbuf vdd_clkbuf vss outp outn divck clkout clkbuf",
        "xroot clkout vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
        "xdivn vss divck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15",
        "xdivp vdd_bench divck vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=1 l=0.15",
        "cdivck divck vss 3f",

        # every band and VI level in one process; the step grows with the band, about 60 points a cycle
        ".control",
        "set num_threads=1",
        f"let skip = {SKIP * 1e9:g}n",
        f"let stop = {STOP * 1e9:g}n",
        "let period = 0",
        "let band_period = 0",
        "let top_period = 0",
        f"let band = {last}",
        f"while band > {first - 1}",
        "  alter vband0 dc = {vdd} * (band % 2)",
        "  alter vband1 dc = {vdd} * (floor(band / 2) % 2)",
        "  alter vband2 dc = {vdd} * (floor(band / 4) % 2)",
        "  alter vband3 dc = {vdd} * (floor(band / 8) % 2)",
        "  let step = 13p + 1.2p * band",
        "  let index = 0",
        f"  foreach level {level_list}",
        "    alter vvi dc = $level",
        "    tran $&step $&stop 0 $&step",
        "    let ring_current = -i(vring_supply)",
        "    let clkbuf_current = -i(vclkbuf_supply)",
        "    wrdata run_{$&band}_{$&index} v(outp) v(outn) v(clkout) ring_current clkbuf_current",

        # window period, which sets the next stop; a run too short for the window fails here
        "    let difference = v(outp) - v(outn)",
        "    meas tran cycles_after_skip trig difference val=0 td=$&skip rise=1"
        f" targ difference val=0 td=$&skip rise={CYCLES + 1}",
        f"    let period = cycles_after_skip / {CYCLES}",
        "    if index = 0",
        "      let band_period = period",
        "    end",
        f"    if band = {TOP_BAND} & index = {top_index(levels)}",
        "      let top_period = period",
        "    end",
        f"    let stop = skip + {CYCLES + 1} * period",
        "    echo finished band $&band level $level",
        "    let index = index + 1",
        "  end",
        f"  let stop = skip + {CYCLES + 1} * {BAND_MARGIN} * band_period",
        "  let band = band - 1",
        "end",

        # fastest band at the top of the lock range
        *(top_lines(vdd) if top else []),
        ".endc",
        ".end",
    ]
    return "\n".join(lines).replace("{vdd}", f"{vdd}") + "\n"


def top_index(levels):
    """Index of the highest VI level at or below TOP_VI, whose period bounds the top run's."""
    below = [index for index, level in enumerate(levels) if level <= TOP_VI]
    return max(below) if below else -1


def top_lines(vdd):
    return [*(f"alter vband{bit} dc = {vdd * ((TOP_BAND >> bit) & 1):g}" for bit in range(4)),
            f"alter vvi dc = {TOP_VI}",
            f"let stop = skip + {CYCLES + 1} * top_period",
            "tran 13p $&stop 0 13p",
            "let ring_current = -i(vring_supply)",
            "let clkbuf_current = -i(vclkbuf_supply)",
            "wrdata run_top v(outp) v(outn) v(clkout) ring_current clkbuf_current",
            "echo finished the top of the lock range"]


def window_edges(time, value, level, skip, cycles=CYCLES):
    """The first cycles + 1 rising crossings after skip; the two halves of the window must agree."""
    edges = measure.crossings(time, value, level, 1)
    edges = edges[edges >= skip]
    if edges.size < 7:
        raise RuntimeError(f"{edges.size} rising edges after {skip * 1e9:g} ns: the ring does not oscillate")
    if edges.size < cycles + 1:
        raise RuntimeError(f"{edges.size} rising edges after {skip * 1e9:g} ns, fewer than the {cycles + 1} "
                           "of the window: the run stopped too early")
    edges = edges[:cycles + 1]
    half = edges.size // 2
    first = (half - 1) / (edges[half - 1] - edges[0])
    second = (edges.size - half - 1) / (edges[-1] - edges[half])
    if abs(first - second) > SETTLE_TOLERANCE * second:
        raise RuntimeError(f"ring not settled: {first / 1e6:.1f} then {second / 1e6:.1f} MHz")
    return edges


def settled_frequency(time, value, level, skip, cycles=CYCLES):
    """Frequency over the first cycles periods after skip."""
    edges = window_edges(time, value, level, skip, cycles)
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


def measure_run(path, vdd):
    """Frequency, buffer check and supply powers of one run."""
    traces = spice.read_wrdata(path, VECTORS)
    time, outp = traces["outp"]
    difference = outp - traces["outn"][1]
    edges = window_edges(time, difference, 0.0, SKIP)
    frequency = CYCLES / (edges[-1] - edges[0])

    # the buffer must give a full swing at the ring's frequency; CLKOUT lags, so its window is a cycle shorter
    clock = traces["clkout"][1]
    window = time >= SKIP
    if clock[window].min() > 0.1 * vdd or clock[window].max() < 0.9 * vdd:
        raise RuntimeError(f"{path}: CLKOUT swings only {clock[window].min():.2f} to {clock[window].max():.2f} V")
    clock_frequency = settled_frequency(time, clock, vdd / 2, SKIP, CYCLES - 1)
    if abs(clock_frequency - frequency) > 0.01 * frequency:
        raise RuntimeError(f"{path}: CLKOUT at {clock_frequency / 1e6:.1f} MHz, ring at {frequency / 1e6:.1f} MHz")

    # powers over the window's whole cycles
    return {
        "f_mhz": frequency / 1e6,
        "ring_mw": 1e3 * measure.average_power(time, traces["ring_current"][1], vdd, edges[0], edges[-1]),
        "clkbuf_mw": 1e3 * measure.average_power(time, traces["clkbuf_current"][1], vdd, edges[0], edges[-1]),
        "clkout_duty": high_share(time, clock, vdd / 2, SKIP),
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


def floor(header, netlist, folder, vdd):
    """The slowest band at the lowest VI only, for a short check of the range's low end."""
    band, level = BANDS[-1], VI_LEVELS[0]
    print(f"ring floor: band {band} at VI {level} V and {vdd} V", flush=True)
    spice.run(deck(header, netlist, vdd, bands=[band], levels=[level], top=False), folder, "ring_floor",
              outputs=[f"run_{band}_0"])
    frequency = measure_run(folder / f"run_{band}_0", vdd)["f_mhz"]
    print(f"f_floor_mhz = {frequency:.2f}", flush=True)


def main():
    header, netlist = spice.signoff_files()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise RuntimeError(f"{missing.args[0]} is not set: run the bench through signoff") from None

    # the low end alone
    if sys.argv[1:] == ["--floor"]:
        floor(header, netlist, folder, vdd)
        return
    if sys.argv[1:]:
        raise ValueError(f"unknown arguments {sys.argv[1:]}; the only option is --floor")

    # run every band and VI level in one ngspice process
    outputs = [f"run_{band}_{index}" for band in BANDS for index in range(len(VI_LEVELS))] + ["run_top"]
    print(f"ring: 16 bands x {len(VI_LEVELS)} VI levels at {vdd} V in one ngspice run", flush=True)
    spice.run(deck(header, netlist, vdd), folder, "ring", outputs=outputs)

    # measure each run after start-up
    table, rows = {}, []
    for band in BANDS:
        for index, level in enumerate(VI_LEVELS):
            row = {"band": band, "vi_v": level} | measure_run(folder / f"run_{band}_{index}", vdd)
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
    result["f_lock_top_mhz"] = measure_run(folder / "run_top", vdd)["f_mhz"]
    print(f"ring: band {TOP_BAND} at VI {TOP_VI} V runs at {result['f_lock_top_mhz']:.1f} MHz", flush=True)
    for name in ("f_min_mhz", "f_max_mhz", "overlap_min_pct", "f_lock_top_mhz"):
        print(f"{name} = {result[name]:.2f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
