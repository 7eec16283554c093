"""Block characterisation for the phase-domain model"""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure, model, run_cost, spice

ROOT = Path(__file__).resolve().parent.parent
RING_WIRES = ROOT / "spice" / "ring_wires.spice"

BANDS = range(16)
VI_GRID = np.round(np.linspace(0.45, 1.25, 9), 4)
VP_GRID = (-0.1, 0.0, 0.1)
VP_AT_VI = (0.75, 1.15)
KIT_CELLS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__conb_1"]

# Ring schedule: settled dwells, each measured over its last periods
# The ring follows a step of VI or VP through the pole of its transconductors' mirror, 0.6 ns at tt and 0.8 ns at
# ss_hot once it moves. A dwell then reads within about 0.02 % of the settled frequency 3.6 ns after a 0.1 V step
# of VI, and 4.4 ns after a step of VP, which moves the ring three times as far.
START_S = 3e-9
SETTLE_S = 3.6e-9
VP_SETTLE_S = 4.4e-9
MEASURE_PERIODS = 1.6
VP_DOWN_SLOWING = 1.35
LOW_VI_SLOWING = 0.6
SETTLED = 0.01
FLAT = 0.005

# Trapezoidal steps slow the simulated ring with the square of the step (0.06 % from 25 to 31 ps at ss_hot), so
# the table takes about the step of the whole loop's runs at 800 MHz (25 ps)
POINTS_PER_CYCLE = 50

# First guess of the ring period at tt, VI 0.85 V, for the short run that measures it at the corner
PERIOD_AT_BAND0_S = 1.185e-9
PERIOD_PER_BAND_S = 0.123e-9
SPEED_CYCLES = 9
SPEED_SKIP_CYCLES = 5

# ngspice processes at once, and the ring bands of each run
# Each run costs a second or two to load the models, so there are few of them, largest first so that they end
# close together beside the pump run.
PROCESSES = 3
RUN_BANDS = (6, 5, 3, 2)

# Pumps and filter, measured with VI held at 0.85 V
HELD_VI = 0.85
IDLE_CODE = 8
CODES = range(16)
RESISTANCE_HZ = 1e3
CAPACITANCE_HZ = 10e6
RESET_DELAY_S = model.RESET_DELAY_S

# VI's hold resistor, closed for the pump currents and open for pump_i's own HOLD preset, which must lie inside
# the lock range
HOLD_CLOSED_OHM = 1e-3
HOLD_OPEN_OHM = 1e12
PRESET_RANGE_V = (0.5, 1.2)


# Deck helpers

def ports(netlist_text, cell):
    """Port names of a subcircuit in the cells' netlist, upper case, in order."""
    text = re.sub(r"\n\+", " ", netlist_text)
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text)
    if not found:
        raise RuntimeError(f"the cells' netlist has no subcircuit {cell}")
    return [word.upper() for word in found.group(1).split() if "=" not in word]


def instance(netlist_text, cell, name, nets):
    """An instance line that connects every port of cell by name; a port missing from nets raises."""
    names = ports(netlist_text, cell)
    nets = {key.upper(): value for key, value in nets.items()}
    missing = [port for port in names if port not in nets]
    if missing:
        raise RuntimeError(f"no bench net for port {', '.join(missing)} of {cell}")
    return f"{name} " + " ".join(nets[port] for port in names) + f" {cell}"


def kit_cells_missing(netlist_text, extra=()):
    defined = set(re.findall(r"(?im)^\.subckt\s+(\S+)", netlist_text))
    defined = {name.lower() for name in defined}
    used = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)\s*(?:\n|$)", netlist_text.lower()))
    wanted = sorted((used | {name.lower() for name in [*KIT_CELLS, *extra]}) - defined)
    return spice.kit_cells(wanted) if wanted else ""


def head(header, netlist, title, extra_cells=()):
    text = Path(netlist).read_text(errors="replace")
    return [
        f"* {title}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        kit_cells_missing(text, extra_cells),
        "vdd_bench vdd 0 {vdd}",
        "vss vss 0 0",
        "xtie vss vss vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1",
    ], text


def bias_nets():
    return {"VDD": "vdd", "VSS": "vss", "EN": "tie_hi", "IRING": "iring", "IPU": "ipu", "IIU": "iiu",
            "VMID": "vmid"}


def ring_nets():
    return {"VDD": "vdd_ring", "VSS": "vss", "VI": "vi", "VP": "vp", "VMID": "vmid", "IRING": "iring",
            "OUTP": "outp", "OUTN": "outn", **{f"BAND{bit}": f"band{bit}" for bit in range(4)}}


def ring_load_lines(text):
    """Clock buffer with its 200 fF root, a divider input on DIVCK, and the analog top's wire loads."""
    return [
        instance(text, "clkbuf", "xclkbuf", {"VDD": "vdd", "VSS": "vss", "OUTP": "outp", "OUTN": "outn",
                                             "DIVCK": "divck", "CLKOUT": "clkout"}),
        "xroot clkout vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
        "xdivn vss divck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15",
        "xdivp vdd divck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15",
        f'.include "{RING_WIRES}"',
        "xwires vss vi vp vmid outp outn divck ring_wires",
    ]


def bias_lines(text):
    """The bias with the loop's pumps on its outputs.

    pump_p sits idle at IDLE_CODE with its own VP node, and its idle sources dump into VMID as they do in the
    loop, which sets VMID's level (about 2 mV over the codes at tt). pump_i loads the bias with its reference
    diode alone, so that diode stands in for it.
    """
    idle = {"VDD": "vdd", "VSS": "vss", "UP": "tie_lo", "UPB": "tie_hi", "DN": "tie_lo", "DNB": "tie_hi",
            "FUP": "tie_lo", "FDN": "tie_lo", "IPU": "ipu", "VMID": "vmid", "VP": "vp_pump",
            **{f"PCODE{bit}": "tie_hi" if (IDLE_CODE >> bit) & 1 else "tie_lo" for bit in range(4)}}
    return [
        instance(text, "bias", "xbias", bias_nets()),
        instance(text, "pump_p", "xpump_p", idle),
        "xiiu iiu iiu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=1",
    ]


def band_lines(vdd):
    return [f"vband{bit} band{bit}_source 0 0\n"
            f"xband{bit} band{bit}_source vss vss vdd vdd band{bit} sky130_fd_sc_hd__buf_1" for bit in range(4)]


def band_alters(band, vdd):
    return [f"alter vband{bit} dc = {vdd * ((band >> bit) & 1):g}" for bit in range(4)]


# Ring tuning table

def nominal_period(band, speed=(PERIOD_AT_BAND0_S, PERIOD_PER_BAND_S)):
    """Ring period of a band at VI 0.85 V, VP at VMID, from a straight line in the band number."""
    return speed[0] + speed[1] * band


def ring_schedule(band, period=None):
    """Dwells (start, stop, vi, vp, start of measurement) of one band's transient.

    VI climbs through its points with VP at VMID, and at each point of VP_AT_VI VP steps to its other points.
    Every dwell is measured once settled. A ramp would be cheaper, but the ring follows VI through a pole that is
    slow at low current, and the lag, a few tenths of a volt on a fast ramp, cannot be taken out reliably.
    """
    period = nominal_period(band) if period is None else period
    slower = max(1.0, (period - PERIOD_PER_BAND_S * band) / PERIOD_AT_BAND0_S)
    steps = []
    for level in VI_GRID:
        after_vp = bool(steps) and steps[-1][1] != 0.0
        steps.append((level, 0.0, START_S if not steps else VP_SETTLE_S if after_vp else SETTLE_S))
        if any(abs(level - anchor) < 1e-9 for anchor in VP_AT_VI):
            steps += [(level, vp, VP_SETTLE_S) for vp in VP_GRID if vp != 0.0]
    segments, time = [], 0.0
    for index, (level, vp, settle) in enumerate(steps):
        # the ring is slower at low VI and with VP below VMID, so those windows are longer
        slowing = 1 / min(1.0, 1 + LOW_VI_SLOWING * (level - 0.85)) * (VP_DOWN_SLOWING if vp < 0 else 1.0)
        window = MEASURE_PERIODS * period * slowing
        settle *= slower
        length = settle + window
        segments.append((time, time + length, float(level), vp, time + settle))
        time += length
    return segments


def pwl(points):
    """ngspice PWL text from (time, value) points."""
    return "pwl(" + " ".join(f"{time:.5e} {value:.5f}" for time, value in points) + ")"


def schedule_waveforms(segments):
    """PWL points of VI and of VP - VMID for a schedule; each step takes 20 ps at the start of its dwell."""
    vi, vp = [], []
    for start, stop, level, offset, _ in segments:
        for points, value in ((vi, level), (vp, offset)):
            if not points:
                points.append((0.0, value))
            elif points[-1][1] != value:
                points.append((start + 20e-12, value))
            points.append((stop, value))
    return vi, vp


def ring_deck(header, netlist, vdd, schedules, name="ring"):
    """One transient for each band's schedule {band: (segments, period)}, each written to NAME_BAND."""
    lines, text = head(header, netlist, "Lyncet ring tuning table")
    lines += [
        "vring_supply vdd_ring 0 {vdd}",

        # bias with the idle pumps on its outputs
        *bias_lines(text),

        # band bits through kit buffers; VI and VP through 1 kOhm, VP referred to VMID
        *band_lines(vdd),
        "vvi vi_source 0 {vi_waveform}",
        "rvi vi_source vi 1k",
        "evp vp_level 0 vmid 0 1",
        "vstep vp_source vp_level {vp_waveform}",
        "rvp vp_source vp 1k",

        # ring and its load
        instance(text, "ring", "xring", ring_nets()),
        *ring_load_lines(text),
        ".ic v(outp)=0 v(outn)={vdd}",

        # KLU gives the same frequencies about 13 % faster; these runs hold no .noise, which KLU breaks
        ".options klu",
        ".control",
        "set num_threads=1",
    ]
    for band, (segments, period) in schedules.items():
        vi, vp = schedule_waveforms(segments)
        step = period / POINTS_PER_CYCLE
        lines += band_alters(band, vdd)
        lines += [
            f"alter @vvi[pwl] = [ {' '.join(f'{t:.5e} {v:.5f}' for t, v in vi)} ]",
            f"alter @vstep[pwl] = [ {' '.join(f'{t:.5e} {v:.5f}' for t, v in vp)} ]",
            f"tran {step * 1e12:.3f}p {segments[-1][1] * 1e9:.4f}n 0 {step * 1e12:.3f}p",
            f"wrdata {name}_{band} v(outp) v(outn)",
            f"echo {name} band {band} done",
        ]
    lines += [".endc", ".end"]

    # the sources need a PWL of the same length in the netlist for alter to reach
    vi, vp = schedule_waveforms(next(iter(schedules.values()))[0])
    return "\n".join(lines).replace("{vdd}", f"{vdd}").replace("{vi_waveform}", pwl(vi)) \
        .replace("{vp_waveform}", pwl(vp)) + "\n"


def cycle_frequencies(time, difference):
    """Frequency of every ring cycle at its mid-time, from rising and falling crossings of OUTP - OUTN."""
    samples = []
    for direction in (1, -1):
        edges = measure.crossings(time, difference, 0.0, direction)
        if edges.size >= 2:
            samples += list(zip((edges[1:] + edges[:-1]) / 2, 1 / np.diff(edges)))
    samples.sort()
    return np.array([sample[0] for sample in samples]), np.array([sample[1] for sample in samples])


def band_points(segments, middles, frequencies):
    """Settled frequency {(vi, vp): Hz} of every dwell, from the whole cycles inside its window."""
    first, last = middles - 0.5 / frequencies, middles + 0.5 / frequencies
    points = {}
    for start, stop, level, vp, begin in segments:
        inside = (first >= begin) & (last <= stop)
        if np.count_nonzero(inside) < 1:
            raise RuntimeError(f"no whole ring cycle in the dwell at VI {level} V, VP {vp:+.2f} V")
        values = frequencies[inside]
        if np.ptp(values) > SETTLED * np.mean(values):
            raise RuntimeError(f"the ring is not settled at VI {level} V, VP {vp:+.2f} V: "
                               f"{values.min() / 1e6:.1f} to {values.max() / 1e6:.1f} MHz")
        points[(level, vp)] = float(np.mean(values))
    return points


def extended(levels, anchors, values):
    """Piecewise-linear interpolation that continues the end segments beyond the anchors."""
    levels = np.asarray(levels, dtype=float)
    if len(anchors) == 1:
        return np.full(levels.shape, float(values[0]))
    result = np.interp(levels, anchors, values)
    low = levels < anchors[0]
    high = levels > anchors[-1]
    result[low] = values[0] + (levels[low] - anchors[0]) * (values[1] - values[0]) / (anchors[1] - anchors[0])
    result[high] = values[-1] + (levels[high] - anchors[-1]) * (values[-1] - values[-2]) / (anchors[-1] - anchors[-2])
    return result


def band_table(points, vi_grid=VI_GRID, vp_grid=VP_GRID):
    """Frequencies on the grid [vi, vp] of one band.

    The VMID column is measured at every VI point; the change with VP is measured at VP_AT_VI and interpolated
    in VI, and beyond them extended along the end segments. The anchors span the lock points. The bottom of the VI
    range is left out because with VP below VMID both inputs are nearly cut off and the ring takes too long to
    settle. VP moves by 0.1 V, about the excursion of a locked loop's correction, so the table's Kvp at VMID is the
    small-signal one; over 0.2 V the ring's response bends and the slope read 4 to 6.5 % low.
    """
    grid = np.full((len(vi_grid), len(vp_grid)), np.nan)
    zero = list(vp_grid).index(0.0)
    missing = [level for level in vi_grid if (float(level), 0.0) not in points]
    if missing:
        raise RuntimeError(f"no frequency at VI {missing[0]} V with VP at VMID")
    column = np.array([points[(float(level), 0.0)] for level in vi_grid])

    # the VI input is cut off at the bottom of the range, so allow a flat start but no real fall
    if np.any(np.diff(column) < -FLAT * column[1:]) or not column[-1] > column[0]:
        raise RuntimeError("the ring frequency does not rise with VI")
    grid[:, zero] = column
    anchors = sorted({level for level, vp in points if vp != 0.0})
    for j, vp in enumerate(vp_grid):
        if j == zero:
            continue
        if not anchors or any((level, vp) not in points for level in anchors):
            raise RuntimeError(f"no frequency with VP - VMID at {vp:+.2f} V")
        shifts = [points[(level, vp)] - points[(level, 0.0)] for level in anchors]
        if any((shift > 0) != (vp > 0) for shift in shifts):
            raise RuntimeError(f"the ring does not speed up with VP (at {vp:+.2f} V)")
        grid[:, j] = column + extended(vi_grid, anchors, shifts)
    return grid


def speed_schedule(period):
    return [(0.0, SPEED_CYCLES * period, 0.85, 0.0, SPEED_SKIP_CYCLES * period)]


def ring_speed(header, netlist, folder, vdd):
    """Period at VI 0.85 V, VP at VMID, of the first and last bands, as a straight line in the band number."""
    ends = (BANDS[0], BANDS[-1])
    schedules = {band: (speed_schedule(nominal_period(band)), nominal_period(band)) for band in ends}
    spice.run(ring_deck(header, netlist, vdd, schedules, "speed"), folder, "ring_speed",
              outputs=[f"speed_{band}" for band in ends])
    periods = []
    for band in ends:
        traces = spice.read_wrdata(Path(folder) / f"speed_{band}", ["outp", "outn"])
        time, outp = traces["outp"]
        middles, values = cycle_frequencies(time, outp - traces["outn"][1])
        settled = values[middles >= SPEED_SKIP_CYCLES * nominal_period(band)]
        if settled.size < 2:
            raise RuntimeError(f"the ring does not run in band {band}")
        periods.append(1 / float(np.mean(settled)))
    slope = (periods[1] - periods[0]) / (ends[1] - ends[0])
    return periods[0] - slope * ends[0], slope


def band_groups(bands, sizes=RUN_BANDS):
    """Bands in order, in runs of the given sizes; the sizes must add up to the number of bands."""
    bands = list(bands)
    if sum(sizes) != len(bands) or any(size < 1 for size in sizes):
        raise ValueError(f"runs of {', '.join(str(size) for size in sizes)} bands do not hold {len(bands)} bands")
    starts = np.cumsum([0, *sizes])
    return [bands[start:stop] for start, stop in zip(starts[:-1], starts[1:])]


def results(futures):
    """Results of the futures in order; on the first failure the runs not yet started are cancelled."""
    try:
        return [future.result() for future in futures]
    except BaseException:
        for future in futures:
            future.cancel()
        raise


def ring_table(header, netlist, folder, vdd, pool=None):
    """Tuning table of every band, from one transient per band, in runs of RUN_BANDS bands.

    The runs go to pool, or to a pool of PROCESSES of their own. Each band's transient is the same whichever
    process it runs in.
    """
    if pool is None:
        with ThreadPoolExecutor(max_workers=PROCESSES) as own:
            return ring_table(header, netlist, folder, vdd, own)
    folder = Path(folder)

    # a short run of the end bands sets every band's step and schedule
    speed = ring_speed(header, netlist, folder, vdd)
    print(f"characterise: ring period {speed[0] * 1e9:.3f} ns in band 0, {speed[1] * 1e12:.1f} ps more a band",
          flush=True)
    schedules = {band: (ring_schedule(band, nominal_period(band, speed)), nominal_period(band, speed))
                 for band in BANDS}

    # bands in parallel runs
    groups = band_groups(BANDS)
    print(f"characterise: ring tuning, 16 bands in {len(groups)} runs, VI {VI_GRID[0]} to {VI_GRID[-1]} V, "
          f"VP - VMID {', '.join(f'{vp:+.1f}' for vp in VP_GRID)} V", flush=True)
    futures = [pool.submit(spice.run, ring_deck(header, netlist, vdd, {band: schedules[band] for band in group}),
                           folder, f"ring_table_{index}", outputs=[f"ring_{band}" for band in group])
               for index, group in enumerate(groups)]
    results(futures)

    # read every band
    frequencies = np.zeros((len(BANDS), len(VI_GRID), len(VP_GRID)))
    for index, band in enumerate(BANDS):
        traces = spice.read_wrdata(folder / f"ring_{band}", ["outp", "outn"])
        time, outp = traces["outp"]
        middles, values = cycle_frequencies(time, outp - traces["outn"][1])
        frequencies[index] = band_table(band_points(schedules[band][0], middles, values))
        print(f"characterise: band {band:2d}: {frequencies[index, 0, 1] / 1e6:.1f} to "
              f"{frequencies[index, -1, 1] / 1e6:.1f} MHz over VI at VMID", flush=True)
    return model.TuningTable(VI_GRID.copy(), np.array(VP_GRID), frequencies)


# Pumps and loop filter

def pump_deck(header, netlist, vdd):
    """Both pumps at DC with VP held at VMID and VI at 0.85 V: currents at every code, forced up and down, then
    the impedances at VP and VI with the pumps off, and last the level at which pump_i holds VI with HOLD high
    and VI's hold opened."""
    lines, text = head(header, netlist, "Lyncet pump currents and loop filter")
    forced = ("FUP", "FDN")
    lines += [
        instance(text, "bias", "xbias", bias_nets()),

        # codes, forcing pins and HOLD through kit buffers
        *(f"v{pin.lower()} {pin.lower()}_source 0 0\n"
          f"x{pin.lower()} {pin.lower()}_source vss vss vdd vdd {pin.lower()} sky130_fd_sc_hd__buf_1"
          for pin in [*(f"CODE{bit}" for bit in range(4)), *forced, "HOLD"]),

        # VP held at VMID and VI at 0.85 V, through zero-volt senses and VI's hold resistor
        "evp vp_level 0 vmid 0 1",
        "vsense_p vp_level vp dc 0 ac 0",
        "vsense_i vi_level vi dc 0 ac 0",
        f"rvi_hold vi_held vi_level {HOLD_CLOSED_OHM:g}",
        f"vvi vi_held 0 {HELD_VI}",
        instance(text, "pump_p", "xpump_p", {
            "VDD": "vdd", "VSS": "vss", "UP": "tie_lo", "UPB": "tie_hi", "DN": "tie_lo", "DNB": "tie_hi",
            "FUP": "fup", "FDN": "fdn", "IPU": "ipu", "VMID": "vmid", "VP": "vp",
            **{f"PCODE{bit}": f"code{bit}" for bit in range(4)}}),
        instance(text, "pump_i", "xpump_i", {
            "VDD": "vdd", "VSS": "vss", "UP": "tie_lo", "UPB": "tie_hi", "DN": "tie_lo", "DNB": "tie_hi",
            "KUP": "fup", "KDN": "fdn", "HOLD": "hold", "FLAGM": "tie_lo", "IIU": "iiu", "VMID": "vmid", "VI": "vi",
            "VILO": "vilo", "VIHI": "vihi", **{f"ICODE{bit}": f"code{bit}" for bit in range(4)}}),
        "xvilo vilo vss vss vdd vdd vilo_load sky130_fd_sc_hd__buf_1",
        "xvihi vihi vss vss vdd vdd vihi_load sky130_fd_sc_hd__buf_1",

        # VGN held where the replica-bias amplifier left it
        "rgn_hold xpump_i.vgn vgn_level 1e9",
        "vgn_hold vgn_level 0 0",

        # the ring is the load on VP and VI
        "vring_supply vdd_ring 0 {vdd}",
        *(f"xband{bit} tie_lo vss vss vdd vdd band{bit} sky130_fd_sc_hd__buf_1" for bit in range(4)),
        instance(text, "ring", "xring", ring_nets()),
        *ring_load_lines(text),
        ".control",
        "set num_threads=1",
    ]

    def currents(name):
        return ["op", "let sense_p = i(vsense_p)", "let sense_i = i(vsense_i)",
                f"echo {name}_p = $&sense_p", f"echo {name}_i = $&sense_i", "destroy all"]

    # pumps off: the currents left are leakage
    lines += currents("leak")

    # Set VGN from an unforced point at each code first. A force freezes the replica-bias amplifier, so at DC
    # VGN would float and pump_i's down sources would read zero.
    for pin in forced:
        for code in CODES:
            lines += [f"alter vcode{bit} dc = {vdd * ((code >> bit) & 1):g}" for bit in range(4)]
            lines += ["op", "let vgn_settled = v(xpump_i.vgn)", "alter vgn_hold dc = $&vgn_settled", "destroy all",
                      f"alter v{pin.lower()} dc = {vdd}"]
            lines += currents(f"{pin.lower()}_{code}")
            lines.append(f"alter v{pin.lower()} dc = 0")

    # impedances at VP and VI, pumps off
    for node in ("p", "i"):
        lines.append(f"alter @vsense_{node}[acmag] = 1")
        for name, frequency in (("low", RESISTANCE_HZ), ("high", CAPACITANCE_HZ)):
            lines += [f"ac lin 1 {frequency:g} {frequency:g}", f"let admittance = i(vsense_{node})",
                      "let conductance = real(admittance)", "let susceptance = imag(admittance)",
                      f"echo y_{node}_{name} = $&conductance $&susceptance", "destroy all"]
        lines.append(f"alter @vsense_{node}[acmag] = 0")

    # Open VI's hold and raise HOLD last, so the runs above stay as they were
    lines += [f"alter vhold dc = {vdd}", f"alter rvi_hold = {HOLD_OPEN_OHM:g}", "op", "let preset = v(vi)",
              "echo preset_vi = $&preset", "destroy all", "alter vhold dc = 0",
              f"alter rvi_hold = {HOLD_CLOSED_OHM:g}"]
    lines += [".endc", ".end"]
    return "\n".join(lines).replace("{vdd}", f"{vdd}") + "\n"


def echoed(log, name):
    """Numbers that an echo line NAME = ... printed in the log; a missing or garbled line raises."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (.*)$", log)
    if len(found) != 1:
        raise RuntimeError(f"the log holds {len(found)} lines for {name}")
    try:
        values = [float(word) for word in found[0].split()]
    except ValueError:
        raise RuntimeError(f"{name} is not a number: {found[0]}") from None
    if not values or not all(math.isfinite(value) for value in values):
        raise RuntimeError(f"{name} is not a finite number: {found[0]}")
    return values


def pump_figures(log):
    """Pumps from the pump deck's log.

    The current into the VP sense is the proportional pump's output less nothing (VP sits at VMID, so Rp carries
    none), and into the VI sense the integral pump's. A forced-up pump drives its sense negative.
    """
    currents = {}
    for pump in ("p", "i"):
        up = np.array([-echoed(log, f"fup_{code}_{pump}")[0] for code in CODES])
        down = np.array([echoed(log, f"fdn_{code}_{pump}")[0] for code in CODES])
        if np.any(up <= 0) or np.any(down <= 0):
            raise RuntimeError(f"a forced pump_{pump} current has the wrong sign: up {up}, down {down}")
        if np.any(np.diff(up) <= 0) or np.any(np.diff(down) <= 0):
            raise RuntimeError(f"pump_{pump} currents do not rise with the code")
        currents[pump] = (up, down)

    # Rp from the real part at low frequency, Cp and Ci from the imaginary parts
    g_low, _ = echoed(log, "y_p_low")
    _, b_high = echoed(log, "y_p_high")
    _, b_ci = echoed(log, "y_i_high")
    # the sense runs from the held level into the node, so the node's admittance shows as a negative current
    rp = -1 / g_low
    cp = -b_high / (2 * np.pi * CAPACITANCE_HZ)
    ci = -b_ci / (2 * np.pi * CAPACITANCE_HZ)
    if not (rp > 0 and cp > 0 and ci > 0):
        raise RuntimeError(f"loop filter out of sense: Rp {rp:.4g} Ohm, Cp {cp:.4g} F, Ci {ci:.4g} F")

    # leakage drawn from Ci, positive pulling VI down; the sense sees the held level feeding it
    leakage = echoed(log, "leak_i")[0]
    return currents, rp, cp, ci, leakage


def preset_level(log):
    """pump_i's HOLD preset from the pump deck's log; a missing, garbled or implausible level raises."""
    values = echoed(log, "preset_vi")
    if len(values) != 1:
        raise RuntimeError(f"preset_vi holds {len(values)} numbers, not one")
    if not PRESET_RANGE_V[0] <= values[0] <= PRESET_RANGE_V[1]:
        raise RuntimeError(f"pump_i presets VI to {values[0]:.4f} V, outside {PRESET_RANGE_V[0]} to "
                           f"{PRESET_RANGE_V[1]} V")
    return values[0]


def pump_start(header, netlist, folder, vdd, pool):
    """The pump run, started in pool; its future gives the log."""
    print("characterise: pump currents at 16 codes, forced up and down, the loop filter and pump_i's preset",
          flush=True)
    return pool.submit(spice.run, pump_deck(header, netlist, vdd), folder, "pumps")


def pump_model(log):
    """Pump currents at every code (the mean of forced up and down), Rp, Cp, Ci, leakage and pump_i's VI preset
    from the pump log."""
    currents, rp, cp, ci, leakage = pump_figures(log)
    (up_p, down_p), (up_i, down_i) = currents["p"], currents["i"]
    result = model.Pumps.from_forced(up_p, down_p, up_i, down_i, rp, cp, ci, leakage, preset_level(log),
                                     reset_delay_s=RESET_DELAY_S)
    print(f"characterise: Ip {result.ip(0) * 1e6:.1f} to {result.ip(15) * 1e6:.1f} uA, "
          f"Ii {result.ii(0) * 1e6:.1f} to {result.ii(15) * 1e6:.1f} uA, Rp {rp:.0f} Ohm, Cp {cp * 1e12:.3f} pF, "
          f"Ci {ci * 1e12:.2f} pF, leakage {leakage * 1e9:+.2f} nA, offset {result.offset_s * 1e12:+.2f} ps, "
          f"VI preset {result.vi_preset_v:.4f} V", flush=True)
    return result


def parameters(header, netlist, folder, vdd, corner):
    """Model parameters of the corner; the pump run goes beside the ring runs, PROCESSES at once."""
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        log = pump_start(header, netlist, folder, vdd, pool)
        table = ring_table(header, netlist, folder, vdd, pool)
        pumps = pump_model(log.result())

    # VI flags from pump_i's ladder at this supply
    low, high = model.vi_flags(vdd)
    print(f"characterise: VI flags at {low:.3f} and {high:.3f} V", flush=True)
    return model.Parameters(table, pumps, vi_preset=pumps.vi_preset_v, vi_low=low, vi_high=high, corner=corner)


# Command line: tuning tables for tests/cases

def environment():
    header, netlist = spice.signoff_files()
    try:
        return header, netlist, Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]), \
            os.environ.get("SIGNOFF_CORNER", "")
    except KeyError as missing:
        raise RuntimeError(f"{missing.args[0]} is not set: run through signoff") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ring tuning table and pump currents of one corner, from "
                                                 "signoff's cells")
    parser.add_argument("--table", help="write the tuning table to this CSV file ({corner} is the corner's name)")
    parser.add_argument("--pumps", help="also run the pump deck and write its currents and loop filter to this "
                                        "CSV file ({corner} is the corner's name)")
    parser.add_argument("--command", default="", help="the command that made the files, for their comment line")
    options = parser.parse_args(argv)
    header, netlist, folder, vdd, corner = environment()

    # pump run beside the ring runs
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        log = pump_start(header, netlist, folder, vdd, pool) if options.pumps else None
        table = ring_table(header, netlist, folder, vdd, pool)
        pumps = pump_model(log.result()) if log else None

    # files with their generator
    comment = (f"generated by lyncet.characterise from the schematic at corner {corner} "
               f"({os.environ.get('SIGNOFF_TEMP', '?')} C, {vdd} V); command: {options.command}")
    for path, written in ((options.table, table), (options.pumps, pumps)):
        if path:
            path = Path(path.replace("{corner}", corner))
            path.parent.mkdir(parents=True, exist_ok=True)
            written.write_csv(path, comment=comment)
            print(f"characterise: wrote {path}", flush=True)

    vmid = list(table.vp).index(0.0)
    print(f"f_min_mhz = {table.frequency_hz[:, 0, vmid].min() / 1e6:.2f}")
    print(f"f_max_mhz = {table.frequency_hz[:, -1, vmid].max() / 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"characterise failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        print(run_cost.usage_line(), flush=True)
