"""Detector and pump bench"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, run_cost, spice

REFERENCE_HZ = 25e6
PERIOD = 1 / REFERENCE_HZ
TARGET_HZ = 800e6
VI_START = 0.85
VI_RANGE = (0.45, 1.25)
STEP_V = 0.05
PCODE = 8
ICODE = 8
BANDS = range(16)

# pump runs: first REF edge, cycles left out while the detector and pumps settle after the enable
FIRST_EDGE = 10e-9
SETTLE_CYCLES = 3
SAMPLE_LEAD = 3e-9
EDGE = 100e-12
PRESET_END = 3e-9
ENABLE_AT = 5e-9
PUMP_MAX_STEP = 100e-12

# search: the opening sweep of offsets, the spread that each later run places about its guess, how far the root may
# lie outside a run's cycles, and a bound on the runs
OPENING_PS = (-39.0, -13.0, 13.0, 39.0)
SPREAD_PS = (-2.0, 0.0, 2.0)
TOLERANCE_PS = 1.0
MOST_RUNS = 6

# ring runs; the band search starts from the band that runs nearest 800 MHz at tt
NOMINAL_BAND = 1
RING_STOP = 24e-9
RING_SKIP = 8e-9
SWEEP_STOP = 20e-9
SWEEP_SKIP = 6e-9
RING_STEP = 12e-12

# detector input paths as in the loop: REF through two kit buffers, FB from the divider's output flip-flop
MUXOUT_PERIOD = 5e-9
FB_HIGH_CYCLES = 1
RESET_END = 2e-9
SKEW_CYCLES = 2
SKEW_TAIL = 2e-9

BENCH_CELLS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__conb_1",
               "sky130_fd_sc_hd__dfrtp_2", "sky130_fd_sc_hd__inv_1"]
PUMP_VECTORS = ["vp", "vi", "vmid", "pump_p_current", "pump_i_current", "ref", "fb"]
SKEW_VECTORS = ["ref", "fb"]
RING_VECTORS = ["clkout"]


def kit_cells_missing(netlist):
    """Kit cells that the bench or the cells use and the cells' netlist does not define."""
    text = Path(netlist).read_text(errors="replace").lower()
    defined = set(re.findall(r"(?m)^\.subckt\s+(\S+)", text))
    used = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)\s*(?:\n|$)", text)) | {name.lower() for name in BENCH_CELLS}
    missing = sorted(used - defined)
    return spice.kit_cells(missing) if missing else ""


def static_bits(prefix, value, width=4):
    """DC sources into kit buffers for a static code, MSB first."""
    lines = []
    for bit in reversed(range(width)):
        level = "{vdd}" if (value >> bit) & 1 else "0"
        lines.append(f"v{prefix}{bit} {prefix}{bit}_source 0 {level}")
        lines.append(f"x{prefix}{bit} {prefix}{bit}_source vss vss vdd vdd {prefix}{bit} sky130_fd_sc_hd__buf_1")
    return lines


def common_lines(header, netlist):
    return [
        f'.include "{header}"',
        f'.include "{netlist}"',
        kit_cells_missing(netlist),
        "vdd_bench vdd 0 {vdd}",
        "vss vss 0 0",

        # bias enabled through a kit tie cell
        "xtie vss vss vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1",
        "xbias vdd vss tie_hi iring ipu iiu vmid bias",
    ]


# Ring: band, lock point and gains

def ring_deck(header, netlist, vdd, settings, stop):
    """One ngspice run per (band, vi, vp step) setting, each written to ring_INDEX."""
    lines = ["* Lyncet pump bench: ring gain", *common_lines(header, netlist)]
    lines += [
        # pump diodes stand in on IPU and IIU
        "xipu ipu ipu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1",
        "xiiu iiu iiu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=1",

        # band bits through kit buffers; VI from a source, VP from VMID plus a step
        *(f"vband{bit} band{bit}_source 0 0\n"
          f"xband{bit} band{bit}_source vss vss vdd vdd band{bit} sky130_fd_sc_hd__buf_1" for bit in range(4)),
        f"vvi vi_source 0 {VI_START}",
        "rvi vi_source vi 100",
        "evp vp_level 0 vmid 0 1",
        "vstep vp_source vp_level 0",
        "rvp vp_source vp 100",

        # ring, buffer and loads: 200 fF clock root and a divider input stand-in
        "xring vdd vss vi vp band3 band2 band1 band0 iring outp outn ring",
        "xclkbuf vdd vss outp outn divck clkout clkbuf",
        "xroot clkout vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
        "xdivn vss divck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15",
        "xdivp vdd divck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15",
        ".control",
        "set num_threads=1",
    ]
    for index, (band, vi, step) in enumerate(settings):
        lines += [f"alter vband{bit} dc = {vdd * ((band >> bit) & 1):g}" for bit in range(4)]
        lines += [
            f"alter vvi dc = {vi:.6f}",
            f"alter vstep dc = {step:.6f}",
            f"tran {RING_STEP * 1e12:g}p {stop * 1e9:g}n 0 {RING_STEP * 1e12:g}p",
            f"wrdata ring_{index} v(clkout)",
            f"echo ring run {index}: band {band} vi {vi:.4f} vp step {step:+.3f}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_frequencies(header, netlist, folder, vdd, settings, name, stop=RING_STOP, skip=RING_SKIP):
    """Frequency in Hz of each setting's CLKOUT after start-up."""
    deck = ring_deck(header, netlist, vdd, settings, stop)
    outputs = [f"ring_{index}" for index in range(len(settings))]
    spice.run(deck, folder, name, outputs=outputs)
    result = []
    for index, output in enumerate(outputs):
        time, clock = spice.read_wrdata(folder / output, RING_VECTORS)["clkout"]
        if clock[time >= skip].max() < 0.9 * vdd or clock[time >= skip].min() > 0.1 * vdd:
            raise RuntimeError(f"{output}: CLKOUT does not swing, the ring does not run")
        result.append(measure.frequency(time, clock, vdd / 2, skip))
    return result


def pick_band(frequencies, target=TARGET_HZ):
    """The band whose frequency at VI_START lies nearest the target."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.size == 0 or not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise ValueError("band frequencies must be positive numbers")
    return int(np.argmin(np.abs(np.log(frequencies / target))))


def find_band(frequencies_of, target=TARGET_HZ, start=NOMINAL_BAND, bands=BANDS):
    """The band nearest the target, from ring runs at start and its neighbours, stepping outward while needed.

    frequencies_of takes a list of bands and returns their frequencies. The ring slows down as the band rises, so
    once the lowest band run is faster than the target (or is the first band) and the highest is slower (or is the
    last), no band left out can lie nearer. Returns the band and the frequencies of the bands run, by band.
    """
    bands = list(bands)
    known = {}
    wanted = [band for band in (start - 1, start, start + 1) if band in bands]
    if not wanted:
        raise ValueError(f"band {start} is not among bands {bands[0]} to {bands[-1]}")
    while wanted:
        found = np.asarray(frequencies_of(wanted), dtype=float)
        if found.shape != (len(wanted),) or not np.all(np.isfinite(found)) or np.any(found <= 0):
            raise ValueError(f"the ring runs gave {found} for bands {wanted}")
        known.update(zip(wanted, found.tolist()))
        low, high = min(known), max(known)
        wanted = []
        if low != bands[0] and known[low] <= target:
            wanted.append(low - 1)
        if high != bands[-1] and known[high] >= target:
            wanted.append(high + 1)

    # the step rule holds only while the frequency falls with the band
    run = sorted(known)
    ordered = [known[band] for band in run]
    if any(later >= earlier for earlier, later in zip(ordered, ordered[1:])):
        raise RuntimeError("the ring does not slow down as the band rises: "
                           + ", ".join(f"band {band} {known[band] / 1e6:.1f} MHz" for band in run))
    return run[pick_band(ordered, target)], known


def lock_point(vi_low, f_low, vi_high, f_high, target=TARGET_HZ):
    """VI at the target frequency, by a straight line through two runs; outside the VI range raises."""
    if not (vi_high > vi_low and f_high > f_low):
        raise ValueError(f"the ring does not speed up with VI ({f_low / 1e6:.1f} MHz at {vi_low} V, "
                         f"{f_high / 1e6:.1f} MHz at {vi_high} V)")
    vi = vi_low + (target - f_low) * (vi_high - vi_low) / (f_high - f_low)
    if not VI_RANGE[0] <= vi <= VI_RANGE[1]:
        raise ValueError(f"{target / 1e6:g} MHz needs VI = {vi:.3f} V, outside {VI_RANGE[0]} to {VI_RANGE[1]} V")
    return vi


# Detector and pumps

def cycle_offsets(offsets_ps):
    """FB offset of every reference cycle in one run: settling cycles at the middle offset, then each offset once."""
    offsets = [float(value) for value in offsets_ps]
    if not offsets or not all(np.isfinite(offsets)):
        raise ValueError(f"offsets must be finite numbers, not {offsets_ps}")
    return [float(np.median(offsets))] * SETTLE_CYCLES + offsets


def clock_source(name, node, edges):
    """A PWL clock with 100 ps edges and a half-period high time, rising at each of edges."""
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.6e} 0", f"{edge + EDGE:.6e} {{vdd}}", f"{edge + PERIOD / 2:.6e} {{vdd}}",
                   f"{edge + PERIOD / 2 + EDGE:.6e} 0"]
    return f"v{name} {node} 0 pwl(" + " ".join(points) + ")"


def pulse_source(name, node, edges, high):
    """A PWL source with 100 ps edges that is high for the given time from each of edges."""
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.6e} 0", f"{edge + EDGE:.6e} {{vdd}}", f"{edge + high:.6e} {{vdd}}",
                   f"{edge + high + EDGE:.6e} 0"]
    return f"v{name} {node} 0 pwl(" + " ".join(points) + ")"


def input_paths(ref_edges, fb_edges, skew):
    """REF and FB as the loop drives them, with each FB edge leaving the flip-flop skew seconds after its clock.

    REF goes through 100 Ohm and kit buffers buf_2 and buf_4, as the lock bench drives it. FB comes from a
    dfrtp_2 clocked at MUXOUT, as the divider's output flip-flop is, with the FB wire and the controller's input
    on it. MUXOUT carries two clock edges a reference cycle, one divider cycle apart, so FB is high for one
    divider cycle as in the loop.
    """
    clocks = sorted(edge - skew + cycle * MUXOUT_PERIOD for edge in fb_edges for cycle in (0, FB_HIGH_CYCLES))
    data = [edge - skew - MUXOUT_PERIOD / 2 for edge in fb_edges]
    return [
        # reference through its kit buffers
        clock_source("ref", "ref_source", ref_edges),
        "rref ref_source ref_r 100",
        "xrefa ref_r vss vss vdd vdd ref_a sky130_fd_sc_hd__buf_2",
        "xrefb ref_a vss vss vdd vdd ref sky130_fd_sc_hd__buf_4",

        # divider output flip-flop: MUXOUT driver, its wire and the clock pins of the other seven flip-flops
        pulse_source("muxout", "muxout_source", clocks, MUXOUT_PERIOD / 2),
        "rmuxout muxout_source muxout_r 100",
        "xmuxout muxout_r vss vss vdd vdd muxout sky130_fd_sc_hd__buf_2",
        "cmuxout_wire muxout vss 5f",
        "cmuxout_pins muxout vss 13f",
        pulse_source("tc", "tc_source", data, MUXOUT_PERIOD),
        "xtc tc_source vss vss vdd vdd tc sky130_fd_sc_hd__buf_1",
        f"vrstb rstb_source 0 pwl(0 0 {RESET_END:.6e} 0 {RESET_END + EDGE:.6e} {{vdd}})",
        "xrstb rstb_source vss vss vdd vdd rstb sky130_fd_sc_hd__buf_1",
        "xfb muxout tc rstb vss vss vdd vdd fb sky130_fd_sc_hd__dfrtp_2",

        # FB wire and the controller's counter input
        "cfb_wire fb vss 8f",
        "xfb_load fb vss vss vdd vdd fb_load sky130_fd_sc_hd__buf_2",
    ]


def skew_deck(header, netlist):
    """REF and FB paths into the detector alone, FB clocked on the REF source edges, written to skew_trace."""
    ref_edges = [FIRST_EDGE + index * PERIOD for index in range(SKEW_CYCLES)]
    lines = ["* Lyncet pump bench: detector input path skew", *common_lines(header, netlist)]
    lines += [
        *input_paths(ref_edges, ref_edges, 0.0),
        "xpfd vdd vss ref fb tie_hi up upb dn dnb pfd",
        *(f"c{node}_load {node} vss 40f" for node in ("up", "upb", "dn", "dnb")),
        ".control",
        "set num_threads=1",
        f"tran 10p {(ref_edges[-1] + SKEW_TAIL) * 1e9:.4f}n 0 20p",
        "wrdata skew_trace v(ref) v(fb)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pin_offsets(time, ref, fb, level, starts):
    """FB minus REF rising crossing at the detector pins, in seconds, for the reference cycle that starts at each
    time in starts; a cycle without exactly one edge of each raises."""
    time = np.asarray(time, dtype=float)
    result = []
    ref_edges = measure.crossings(time, np.asarray(ref, dtype=float), level, 1)
    fb_edges = measure.crossings(time, np.asarray(fb, dtype=float), level, 1)
    for start in starts:
        window = (start - PERIOD / 4, start + PERIOD / 4)
        ref_here = ref_edges[(ref_edges > window[0]) & (ref_edges < window[1])]
        fb_here = fb_edges[(fb_edges > window[0]) & (fb_edges < window[1])]
        if ref_here.size != 1 or fb_here.size != 1:
            raise ValueError(f"the cycle at {start * 1e9:.1f} ns has {ref_here.size} REF and {fb_here.size} FB edges")
        result.append(float(fb_here[0] - ref_here[0]))
    return np.array(result)


def pump_deck(header, netlist, vi_lock, offsets_ps, skew=0.0, pcode=PCODE, icode=ICODE):
    """Detector, both pumps and bias in one transient, FB offset changed cycle by cycle, written to pump_trace.

    The offsets are meant at the detector pins; skew is the FB path's delay beyond the REF path's, which the
    FB clock is moved ahead by.
    """
    cycles = cycle_offsets(offsets_ps)
    ref_edges = [FIRST_EDGE + index * PERIOD for index in range(len(cycles) + 1)]
    fb_edges = [edge + offset * 1e-12 for edge, offset in zip(ref_edges, cycles + cycles[-1:])]
    stop = ref_edges[-1] - SAMPLE_LEAD + 1e-9
    lines = ["* Lyncet pump bench: detector and pumps", *common_lines(header, netlist)]
    lines += [
        ".options reltol=1e-4",

        # pump supplies apart, to split the power
        "vpump_p vdd_pump_p 0 {vdd}",
        "vpump_i vdd_pump_i 0 {vdd}",

        # ring bias stand-in on IRING
        "xiring iring iring vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1",

        # REF and FB through the loop's input paths
        *input_paths(ref_edges, fb_edges, skew),

        # detector enabled after the operating point, as the controller enables it, so no pump starts forced on
        f"vpfden pfden_source 0 pwl(0 0 {ENABLE_AT:.6e} 0 {ENABLE_AT + EDGE:.6e} {{vdd}})",
        "xpfden pfden_source vss vss vdd vdd pfden sky130_fd_sc_hd__buf_1",
        "xpfd vdd vss ref fb pfden up upb dn dnb pfd",

        # static codes; force, hold and FLAGM inputs low
        *static_bits("pcode", pcode),
        *static_bits("icode", icode),
        "xpump_p vdd_pump_p vss up upb dn dnb tie_lo tie_lo pcode3 pcode2 pcode1 pcode0 ipu vmid vp pump_p",
        "xpump_i vdd_pump_i vss up upb dn dnb tie_lo tie_lo tie_lo tie_lo icode3 icode2 icode1 icode0 iiu vmid vi vilo "
        "vihi pump_i",

        # ring input stand-ins on VP and VI, flag loads
        "xvp_load vss vp vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5",
        "xvi_load vss vi vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5",
        "xvilo_load vilo vss vss vdd vdd vilo_buffered sky130_fd_sc_hd__buf_1",
        "xvihi_load vihi vss vss vdd vdd vihi_buffered sky130_fd_sc_hd__buf_1",

        # preset VI to the lock point through a switch that opens before the first edge; an .ic on VI once led the
        # operating point to a false solution
        f"vvi_preset vi_preset 0 {vi_lock:.6f}",
        "spreset vi_preset vi preset_control 0 preset_switch",
        f"vpreset_control preset_control 0 pwl(0 1 {PRESET_END * 1e9:g}n 1 {PRESET_END * 1e9 + 0.1:g}n 0)",
        ".model preset_switch sw vt=0.5 vh=0.1 ron=10 roff=1e14",
        ".control",
        "set num_threads=1",
        f"tran 20p {stop * 1e9:.4f}n 0 {PUMP_MAX_STEP * 1e12:g}p",
        "let pump_p_current = -i(vpump_p)",
        "let pump_i_current = -i(vpump_i)",
        "wrdata pump_trace v(vp) v(vi) v(vmid) pump_p_current pump_i_current v(ref) v(fb)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def cycle_drifts(time, vi, cycles):
    """Change of VI over each measured cycle (those after the settling cycles), sampled ahead of the REF edges."""
    time = np.asarray(time, dtype=float)
    vi = np.asarray(vi, dtype=float)
    samples = FIRST_EDGE + np.arange(SETTLE_CYCLES, cycles + 1) * PERIOD - SAMPLE_LEAD
    if cycles <= SETTLE_CYCLES or samples[0] < time[0] or samples[-1] > time[-1]:
        raise ValueError("the waveform does not cover the measured cycles")
    return np.diff(np.interp(samples, time, vi))


def charge_line(pins, charges):
    """Slope and root of a straight line through charge against pin offset, by least squares."""
    slope, intercept = np.polyfit(pins, charges, 1)
    return float(slope), float(-intercept / slope) if slope != 0 else float("nan")


def median_line(pins, values, slope=None):
    """Slope and intercept of a straight line through real values against pin offset that one stray cycle of three
    can't tilt: the median of the slopes between pairs of cycles (or the slope given), and the median intercept."""
    pins = np.asarray(pins, dtype=float)
    values = np.asarray(values, dtype=float)
    if slope is None:
        pairs = [(values[j] - values[i]) / (pins[j] - pins[i])
                 for i in range(pins.size) for j in range(i + 1, pins.size) if pins[j] != pins[i]]
        slope = float(np.median(pairs)) if pairs else 0.0
    return slope, float(np.median(values - slope * pins))


def value_at(pins, values, offset):
    """A figure at offset from a median line through its values against pin offset; values may be complex."""
    pins = np.asarray(pins, dtype=float)
    values = np.asarray(values)
    if pins.ndim != 1 or pins.shape != values.shape or pins.size == 0:
        raise ValueError("pin offsets and values must be equal one-dimensional lists")
    if not (np.all(np.isfinite(pins)) and np.all(np.isfinite(values)) and np.isfinite(offset)):
        raise ValueError("pin offsets, values and offset must be finite")
    parts = [median_line(pins, part) for part in (values.real, values.imag)]
    found = [slope * offset + intercept for slope, intercept in parts]
    return complex(*found) if np.iscomplexobj(values) else found[0]


def zero_charge_offset(evaluate, opening=OPENING_PS, spread=SPREAD_PS, tolerance=TOLERANCE_PS, most_runs=MOST_RUNS):
    """Offset in ps at the detector pins at which the net charge per cycle is zero.

    evaluate takes a list of FB offsets to ask for and returns two lists: the offset each cycle showed at the
    detector pins, and its net charge (or VI drift). The search works on what the pins showed, because with the
    bench's time step the FB edge at the pins wanders by a picosecond or two from cycle to cycle and from run to
    run.

    The first call sweeps the opening offsets, and a straight line through charge against pin offset gives the
    slope and a first root. Each later call asks for the spread about that root, moved by the offset between what
    was asked and what the pins showed in the run before, and a median line through its own cycles gives the root
    again, because a single cycle can be several uV off. Its slope stands in for the sweep's only within a factor
    of two of it. The search ends when the root lies among the run's pin offsets or within tolerance of them. The
    charge must rise with the offset, since a later FB edge leaves UP on longer. Returns (offset, slope, runs),
    with the last call's cycles around the offset; raises when the search does not converge within most_runs
    calls.
    """
    def call(asked):
        result = evaluate(asked)
        if len(result) != 2:
            raise ValueError(f"the charge function gave {result!r}, not pin offsets and charges")
        pins, charges = (np.asarray(values, dtype=float) for values in result)
        if pins.shape != (len(asked),) or charges.shape != (len(asked),) or not (
                np.all(np.isfinite(pins)) and np.all(np.isfinite(charges))):
            raise ValueError(f"the charge function gave pins {pins} and charges {charges} for {len(asked)} offsets")
        return pins, charges, float(np.mean(np.asarray(asked) - pins))

    opening = [float(value) for value in opening]
    spread = [float(value) for value in spread]
    if len(opening) < 2 or len(spread) < 2:
        raise ValueError("the opening sweep and the spread need at least two offsets each")
    pins, charges, shift = call(opening)
    slope, root = charge_line(pins, charges)
    if not slope > 0:
        raise RuntimeError(f"net charge does not rise with the FB delay (slope {slope:.3g} per ps): "
                           "detector or pump sense is wrong")
    runs = 1
    while runs < most_runs:
        pins, charges, shift = call([root + shift + step for step in spread])
        runs += 1

        # root through the run's own cycles, with the sweep's slope where theirs strays
        local = median_line(pins, charges)[0]
        local, intercept = median_line(pins, charges, local if slope / 2 <= local <= 2 * slope else slope)
        root = -intercept / local
        if pins.min() - tolerance <= root <= pins.max() + tolerance:
            return root, slope, runs
    raise RuntimeError(f"the zero-charge search did not converge in {most_runs} runs (last root {root:.2f} ps)")


def phasor(time, value, frequency, start):
    """Complex amplitude of the component at frequency over one period from start, after removing a straight line.

    The line through both ends takes out the drift of a node that integrates, so only the periodic ripple is left.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    stop = start + 1 / frequency
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("a waveform needs two equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds a value that is not finite")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"the period from {start} s lies outside the waveform")

    # resample one period on a uniform grid
    points = 4096
    grid = start + np.arange(points + 1) * (stop - start) / points
    uniform = np.interp(grid, time, value)
    uniform = uniform - (uniform[0] + (uniform[-1] - uniform[0]) * (grid - start) / (stop - start))
    uniform = uniform[:-1] - np.mean(uniform[:-1])
    return 2 * np.mean(uniform * np.exp(-2j * np.pi * frequency * (grid[:-1] - start)))


def spur_dbc(kvp_hz_per_v, vp_phasor, kvi_hz_per_v, vi_phasor, reference_hz=REFERENCE_HZ):
    """Reference sideband from the ripple on both control inputs, added with their phases, in dBc.

    The frequency deviation at the reference rate is kvp*VP1 + kvi*VI1; narrowband FM puts each sideband at
    beta/2 with beta the peak deviation over the reference frequency.
    """
    values = [kvp_hz_per_v, vp_phasor, kvi_hz_per_v, vi_phasor, reference_hz]
    if not all(np.isfinite(value) for value in values):
        raise ValueError("spur inputs must be finite")
    if not (kvp_hz_per_v > 0 and kvi_hz_per_v > 0 and reference_hz > 0):
        raise ValueError("gains and reference frequency must be positive")
    deviation = abs(kvp_hz_per_v * vp_phasor + kvi_hz_per_v * vi_phasor)
    if deviation <= 0:
        raise ValueError("no ripple at the reference frequency: the run did not switch the pumps")
    return 20 * np.log10(deviation / (2 * reference_hz))


def code_setting(name, default):
    """A pump code from SIGNOFF_NAME (a row's at), or the default where it is not set; it must be 0 to 15."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        return default
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{name} {text!r} is not a number") from None
    if not value.is_integer() or not 0 <= value <= 15:
        raise ValueError(f"{name} {text} is not a whole number from 0 to 15")
    return int(value)


def main():
    header, netlist = spice.signoff_files()
    pcode, icode = code_setting("pcode", PCODE), code_setting("icode", ICODE)
    folder, vdd = spice.signoff_run()

    # pick the band for 800 MHz at VI = 0.85 V
    decks = []

    def band_frequencies(bands):
        decks.append(bands)
        print(f"pump: ring runs at VI = {VI_START} V in bands {', '.join(map(str, bands))}", flush=True)
        return ring_frequencies(header, netlist, folder, vdd, [(band, VI_START, 0.0) for band in bands],
                                f"ring_bands_{len(decks) - 1}", SWEEP_STOP, SWEEP_SKIP)

    band, sweep = find_band(band_frequencies)
    print(f"pump: band {band} runs at {sweep[band] / 1e6:.1f} MHz", flush=True)

    # find the lock point, then both gains there
    low, high = VI_START - STEP_V, VI_START + STEP_V
    f_low, f_high = ring_frequencies(header, netlist, folder, vdd, [(band, low, 0.0), (band, high, 0.0)], "ring_vi")
    vi_lock = lock_point(low, f_low, high, f_high)
    settings = [(band, vi_lock, -STEP_V), (band, vi_lock, STEP_V),
                (band, vi_lock - STEP_V, 0.0), (band, vi_lock + STEP_V, 0.0)]
    vp_low, vp_high, vi_low, vi_high = ring_frequencies(header, netlist, folder, vdd, settings, "ring_gain")
    kvp = (vp_high - vp_low) / (2 * STEP_V)
    kvi = (vi_high - vi_low) / (2 * STEP_V)
    print(f"pump: lock at VI = {vi_lock:.4f} V, Kvp {kvp / 1e6:.1f} MHz/V, Kvi {kvi / 1e6:.1f} MHz/V", flush=True)
    if not (kvp > 0 and kvi > 0):
        raise RuntimeError("a ring gain is not positive")

    # measure how much later the FB path reaches the detector than the REF path
    spice.run(skew_deck(header, netlist), folder, "skew", outputs=["skew_trace"])
    skew_traces = spice.read_wrdata(folder / "skew_trace", SKEW_VECTORS)
    time, ref = skew_traces["ref"]
    starts = [FIRST_EDGE + index * PERIOD for index in range(1, SKEW_CYCLES)]
    skew = float(np.mean(pin_offsets(time, ref, skew_traces["fb"][1], vdd / 2, starts)))
    print(f"pump: FB path {skew * 1e12:.1f} ps slower than the REF path to the detector pins", flush=True)

    # search the zero-charge offset at the detector pins
    print(f"pump: pumps at PCODE {pcode} and ICODE {icode}", flush=True)
    runs = []

    def evaluate(offsets):
        cycles = len(cycle_offsets(offsets))
        run_folder = folder / f"pump_{len(runs)}"
        spice.run(pump_deck(header, netlist, vi_lock, offsets, skew, pcode, icode), run_folder, "pump",
                  outputs=["pump_trace"])
        traces = spice.read_wrdata(run_folder / "pump_trace", PUMP_VECTORS)
        drifts = cycle_drifts(*traces["vi"], cycles)
        time, ref = traces["ref"]
        pins = pin_offsets(time, ref, traces["fb"][1], vdd / 2,
                           FIRST_EDGE + np.arange(SETTLE_CYCLES, cycles) * PERIOD) * 1e12
        for offset, pin, drift in zip(offsets, pins, drifts):
            print(f"pump: offset {offset:+.3f} ps asked, {pin:+.3f} ps at the pins, VI drift {drift * 1e6:+.3f} uV "
                  "per cycle", flush=True)
        runs.append((pins, traces))
        return pins, drifts

    offset, slope, count = zero_charge_offset(evaluate)
    pins, traces = runs[-1]
    print(f"pump: zero net charge at {offset:.2f} ps at the pins after {count} ngspice runs, "
          f"{slope * 1e6:.3f} uV per cycle per ps", flush=True)

    # ripple and pump supply power of each cycle of the last run, taken to the root along a line
    time, vp = traces["vp"]
    vi_time, vi = traces["vi"]
    cycles = {name: [] for name in ("vp_phasor", "vi_phasor", "ripple", "pump_p", "pump_i")}
    for index in range(len(pins)):
        start = FIRST_EDGE + (SETTLE_CYCLES + index) * PERIOD - SAMPLE_LEAD
        window = (time >= start) & (time <= start + PERIOD)
        cycles["vp_phasor"].append(phasor(time, vp, REFERENCE_HZ, start))
        cycles["vi_phasor"].append(phasor(vi_time, vi, REFERENCE_HZ, start))
        cycles["ripple"].append(vp[window].max() - vp[window].min())
        for name in ("pump_p", "pump_i"):
            cycles[name].append(measure.average_power(time, traces[f"{name}_current"][1], vdd, start, start + PERIOD))
    figures = {name: value_at(pins, values, offset) for name, values in cycles.items()}
    vp_phasor, vi_phasor, ripple = figures["vp_phasor"], figures["vi_phasor"], figures["ripple"]
    powers = {name: figures[name] for name in ("pump_p", "pump_i")}
    spur = spur_dbc(kvp, vp_phasor, kvi, vi_phasor)

    print(f"pcode = {pcode}")
    print(f"icode = {icode}")
    print(f"band = {band}")
    print(f"vi_lock_v = {vi_lock:.4f}")
    print(f"kvp_mhz_per_v = {kvp / 1e6:.2f}")
    print(f"kvi_mhz_per_v = {kvi / 1e6:.2f}")
    print(f"vp_ripple_mv = {ripple * 1e3:.4f}")
    print(f"vp_ripple_25mhz_mv = {abs(vp_phasor) * 1e3:.5f}")
    print(f"vi_ripple_25mhz_mv = {abs(vi_phasor) * 1e3:.5f}")
    print(f"pump_p_mw = {powers['pump_p'] * 1e3:.4f}")
    print(f"pump_i_mw = {powers['pump_i'] * 1e3:.4f}")
    print(f"fb_path_skew_ps = {skew * 1e12:.2f}")
    print(f"static_phase_error_ps = {offset:.3f}")
    print(f"ref_spur_dbc = {spur:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        print(run_cost.usage_line(), flush=True)
