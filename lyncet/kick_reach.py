"""Upward kick reach bench"""

import os
import re
import sys
from dataclasses import dataclass

import numpy as np

from . import calibrate, characterise, lockmeasure, measure, run_cost, spice

ROOT = characterise.ROOT
TOP = ROOT / "spice" / "lyncet_pll.spice"
PERIOD = calibrate.PERIOD
HALF = calibrate.HALF

# deck timing
EDGE = 0.1e-9
WINDOW_S = 600e-9
TAIL_S = 1e-9
MOST_STEP = 25e-12

# A pin's buffered edge lands within a nanosecond of its source's, or the deck is not the one planned
PIN_TOLERANCE = 1e-9

# 100 periods in the 600 ns interval is 167 MHz, well below band 0 at any VI, so fewer means that the ring
# stalled or the waveform was cut short
LEAST_PERIODS = 100

BENCH_CELLS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__conb_1"]
VECTORS = ["divck", "vi", "hold", "kup", "band0"]
DRIVEN = ["hold", "kup", "band3", "band2", "band1", "band0"]
TRACE = "kick_trace"


def halves_setting():
    """The kick's half cycles from SIGNOFF_KICK_HALVES (a row's at), or the upward limit where it is not set."""
    text = os.environ.get("SIGNOFF_KICK_HALVES")
    if text is None:
        return calibrate.KICK_UP_LIMIT
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"kick_halves {text!r} is not a number") from None
    if not value.is_integer() or value < 1:
        raise ValueError(f"kick_halves {text} is not a whole number of at least 1")
    return int(value)


# Trial timing

@dataclass(frozen=True)
class Schedule:
    """One upward kick trial's pin times in seconds, from REF's first rising edge at zero."""

    halves: int
    hold_end: float
    kick_start: float
    kick_end: float
    band_switch: float
    window_start: float
    window_end: float
    stop: float


def schedule(halves):
    """HOLD for HOLD_CYCLES, KUP from the next falling edge for halves half cycles, the band parked for the kick's
    slot and the counting window SETTLE_CYCLES after the band switch, as lyncet_ctrl runs a trial."""
    if isinstance(halves, bool) or not isinstance(halves, (int, np.integer)) or halves < 1:
        raise ValueError(f"a kick is a whole number of at least one half cycle, not {halves!r}")
    hold_end = calibrate.HOLD_CYCLES * PERIOD
    kick_start = hold_end + HALF
    kick_end = kick_start + halves * HALF
    band_switch = (calibrate.HOLD_CYCLES + calibrate.kick_slot(halves)) * PERIOD
    window_start = band_switch + calibrate.SETTLE_CYCLES * PERIOD
    window_end = window_start + WINDOW_S
    return Schedule(int(halves), hold_end, kick_start, kick_end, band_switch, window_start, window_end,
                    window_end + TAIL_S)


# Deck

def pwl(name, points, vdd):
    """A PWL source from (time, level) points, each level 0 or 1, with EDGE ramps between them."""
    values = [f"0 {points[0][1] * vdd:g}"]
    for (time, level), (_, before) in zip(points[1:], points):
        values += [f"{time:.6e} {before * vdd:g}", f"{time + EDGE:.6e} {level * vdd:g}"]
    return f"v{name} {name}_source 0 pwl(" + " ".join(values) + ")"


def pin_lines(plan, vdd):
    """HOLD, KUP and BAND[3:0] from PWL sources, each through its own kit buffer."""
    waveforms = {"hold": [(0.0, 1), (plan.hold_end, 0)],
                 "kup": [(0.0, 0), (plan.kick_start, 1), (plan.kick_end, 0)],
                 **{f"band{bit}": [(0.0, 1), (plan.band_switch, 0)] for bit in reversed(range(4))}}
    lines = []
    for name in DRIVEN:
        lines.append(pwl(name, waveforms[name], vdd))
        lines.append(f"x{name} {name}_source vss vss vdd vdd {name} sky130_fd_sc_hd__buf_2")
    return lines


def wire_lines(nets, text=None):
    """The analog top's wire capacitors on nets that the bench holds, renamed to the bench's nets."""
    text = TOP.read_text() if text is None else text
    body = re.search(r"(?ims)^\.subckt\s+lyncet_pll\b.*?^\.ends\b", text)
    if not body:
        raise RuntimeError("the analog top has no subcircuit lyncet_pll")
    lines = []
    for name, first, second, value in re.findall(r"(?im)^(c\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", body.group(0)):
        if first.lower() in nets and second.lower() in nets:
            lines.append(f"{name.lower()} {first.lower()} {second.lower()} {value}")
    return lines


def block_nets():
    low = "tie_lo"
    codes = {f"{name}{bit}": low for name in ("PCODE", "ICODE") for bit in range(4)}
    pins = {"UP": "up", "UPB": "upb", "DN": "dn", "DNB": "dnb", "IPU": "ipu", "IIU": "iiu", "VMID": "vmid"}
    return {
        "bias": characterise.bias_nets() | {"VDD": "vdd"},
        "pump_p": {"VDD": "vdd", "VSS": "vss", **pins, "FUP": low, "FDN": low, "VP": "vp", **codes},
        "pump_i": {"VDD": "vdd", "VSS": "vss", **pins, "KUP": "kup", "KDN": low, "HOLD": "hold", "FLAGM": low,
                   "VI": "vi", "VILO": "vilo", "VIHI": "vihi", **codes},
        "ring": characterise.ring_nets() | {"VDD": "vdd"},
        "clkbuf": {"VDD": "vdd", "VSS": "vss", "OUTP": "outp", "OUTN": "outn", "DIVCK": "divck", "CLKOUT": "clkout"},
    }


def deck(header, netlist, vdd, plan):
    """bias, both pumps, ring and clock buffer as the analog top connects them, with the detector's outputs off
    and one upward kick trial on HOLD, KUP and BAND, written to TRACE."""
    lines, text = characterise.head(header, netlist, "Lyncet kick reach bench", BENCH_CELLS)
    nets = block_nets()
    held = {net.lower() for block in nets.values() for net in block.values()}
    lines += [
        # hold the detector's outputs off from tie cells
        "xtie_up vss vss vdd vdd upb up sky130_fd_sc_hd__conb_1",
        "xtie_dn vss vss vdd vdd dnb dn sky130_fd_sc_hd__conb_1",

        # connect the blocks as the analog top does
        *(characterise.instance(text, cell, f"x{cell}", nets[cell]) for cell in nets),

        # load the wires, the clock root, DIVCK with the front end's first gate and the flags with the controller
        f'.include "{characterise.RING_WIRES}"',
        "xwires vss vi vp vmid outp outn divck ring_wires",
        *wire_lines(held),
        "xroot clkout vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
        "xdivn vss divck vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15",
        "xdivp vdd divck vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15",
        "xvilo vilo vss vss vdd vdd vilo_load sky130_fd_sc_hd__buf_2",
        "xvihi vihi vss vss vdd vdd vihi_load sky130_fd_sc_hd__buf_2",

        # drive one kick trial from the HOLD preset
        *pin_lines(plan, vdd),
        f".ic v(outp)=0 v(outn)={vdd:g}",

        "* KLU serves here because the bench runs no .noise, which KLU breaks",
        ".options klu",
        ".control",
        "set num_threads=1",
        "save " + " ".join(f"v({name})" for name in VECTORS),
        f"tran {MOST_STEP * 1e12:g}p {plan.stop * 1e9:.4f}n 0 {MOST_STEP * 1e12:g}p",
        f"wrdata {TRACE} " + " ".join(f"v({name})" for name in VECTORS),
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Measurements

def single_edge(time, value, level, direction, near, what):
    """The one crossing of a pin in the given direction, which must lie within PIN_TOLERANCE after near."""
    edges = measure.crossings(time, value, level, direction)
    if edges.size != 1:
        raise ValueError(f"{what} has {edges.size} {'rising' if direction > 0 else 'falling'} edges, not one")
    if not near <= edges[0] <= near + PIN_TOLERANCE:
        raise ValueError(f"{what} moves at {edges[0] * 1e9:.3f} ns, not within {PIN_TOLERANCE * 1e9:g} ns after "
                         f"{near * 1e9:.3f} ns")
    return float(edges[0])


def pin_edges(traces, vdd, plan):
    """HOLD's fall, KUP's rise and fall, and BAND0's fall at the pins, each checked against the plan."""
    level = vdd / 2
    hold = single_edge(*traces["hold"], level, -1, plan.hold_end, "HOLD")
    rise = single_edge(*traces["kup"], level, 1, plan.kick_start, "KUP")
    fall = single_edge(*traces["kup"], level, -1, plan.kick_end, "KUP")
    band = single_edge(*traces["band0"], level, -1, plan.band_switch, "BAND0")
    return hold, rise, fall, band


def window_frequency(time, clock, level, start, stop, least=LEAST_PERIODS):
    """Frequency from whole periods between the first and last rising crossings inside [start, stop]."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or start < time[0] or stop > time[-1]:
        raise ValueError(f"the waveform does not cover {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    edges = measure.crossings(time, clock, level, 1)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < least + 1:
        raise ValueError(f"{max(edges.size - 1, 0)} whole periods from {start * 1e9:.1f} to {stop * 1e9:.1f} ns, "
                         f"fewer than {least}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def levels_at(time, vi, samples):
    """VI at each of the sample times, which must lie inside the waveform."""
    time = np.asarray(time, dtype=float)
    vi = np.asarray(vi, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if time.ndim != 1 or time.shape != vi.shape or time.size < 2:
        raise ValueError("VI needs equal one-dimensional time and value arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vi))):
        raise ValueError("VI holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("VI's time must not fall")
    if samples.min() < time[0] or samples.max() > time[-1]:
        raise ValueError(f"VI does not cover {samples.min() * 1e9:.1f} to {samples.max() * 1e9:.1f} ns")
    return np.interp(samples, time, vi)


def figures(traces, vdd, plan):
    """The ring frequency in the counting window, VI through the kick and its first and last half cycles' steps.

    The half cycles run from KUP's rising crossing at the pin. pump_i's current takes a few nanoseconds to die
    away after KUP falls, so the kicked level is read half a cycle after the fall, at the next REF edge.
    """
    _, rise, fall, _ = pin_edges(traces, vdd, plan)
    time, vi = traces["vi"]
    held, settled = levels_at(time, vi, [plan.hold_end, fall + HALF])
    levels = levels_at(time, vi, rise + np.arange(plan.halves + 1) * HALF)
    steps = np.diff(levels)
    frequency = window_frequency(*traces["divck"], vdd / 2, plan.window_start, plan.window_end)
    return {"f_reach_mhz": float(frequency) / 1e6, "kick_halves": plan.halves, "vi_preset_v": float(levels[0]),
            "vi_kick_v": float(settled), "half_cycle_first_mv": float(steps[0]) * 1e3,
            "half_cycle_last_mv": float(steps[-1]) * 1e3, "vi_held_v": float(held),
            "kick_width_ns": (fall - rise) * 1e9}


# Run

def main():
    header, netlist = spice.signoff_files()
    folder, vdd = spice.signoff_run()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    temperature = os.environ.get("SIGNOFF_TEMP", "?")
    halves = halves_setting()
    plan = schedule(halves)
    print(f"kick reach: corner {corner}, {temperature} C, {vdd:g} V, ICODE {calibrate.ICODE_MEASURE}, PCODE "
          f"{calibrate.PCODE_MEASURE}, UP and DN off", flush=True)
    print(f"kick reach: HOLD_CYCLES {calibrate.HOLD_CYCLES}, slot {calibrate.kick_slot(halves)}, SETTLE_CYCLES "
          f"{calibrate.SETTLE_CYCLES}, upward limit {calibrate.KICK_UP_LIMIT}, this trial {halves} half cycles", flush=True)
    print(f"kick reach: HOLD falls at {plan.hold_end * 1e9:g} ns, KUP from {plan.kick_start * 1e9:g} to "
          f"{plan.kick_end * 1e9:g} ns, band 15 to 0 at {plan.band_switch * 1e9:g} ns, DIVCK counted from "
          f"{plan.window_start * 1e9:g} to {plan.window_end * 1e9:g} ns", flush=True)

    # run one kick trial on transistors
    log = spice.run(deck(header, netlist, vdd, plan), folder, "kick", outputs=[TRACE])
    points, seconds = lockmeasure.run_cost(log)
    print(f"cost: {plan.stop * 1e9:.1f} ns in {points} time points and {seconds:.1f} s of ngspice analysis "
          "(wall clock)", flush=True)
    traces = spice.read_wrdata(folder / TRACE, VECTORS)

    # read the pins, VI through the kick and the ring in band 0
    result = figures(traces, vdd, plan)
    print(f"kick reach: VI {result['vi_held_v']:.4f} V under HOLD and {result['vi_preset_v']:.4f} V as KUP rises, "
          f"KUP high for {result['kick_width_ns']:.3f} ns at the pin, VI {result['vi_kick_v']:.4f} V after it",
          flush=True)
    print(f"f_reach_mhz = {result['f_reach_mhz']:.3f}")
    print(f"kick_halves = {result['kick_halves']}")
    print(f"vi_preset_v = {result['vi_preset_v']:.5f}")
    print(f"vi_kick_v = {result['vi_kick_v']:.5f}")
    print(f"half_cycle_first_mv = {result['half_cycle_first_mv']:.4f}")
    print(f"half_cycle_last_mv = {result['half_cycle_last_mv']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"kick reach bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        print(run_cost.usage_line(), flush=True)
