"""Lock bench"""

import csv
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import characterise
from . import calibrate as calibration
from . import lockmeasure, measure, model, spice

ROOT = Path(__file__).resolve().parent.parent
FREF = model.FREF
PERIOD = model.PERIOD
KIT_CELLS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__conb_1"]
REMOVED_BLOCKS = ("ring", "clkbuf", "divider")

# phase steps: the settling and whole runs start 1 ns out, the ten-cycle run near lock
STEP = 1e-9
TEN_CYCLE_STEP = 300e-12
TEN_CYCLES = 10
MODEL_CYCLES = 250
SPARE_CYCLES = 2

# run choice: a corner whose whole transistor run would pass this many CPU minutes takes the two-run substitute
SUBSTITUTE_MINUTES = 30

# timing of the decks
RSTB_TIME = 5e-9
ENABLE_LEAD = 8e-9
REF_DELAY = 0.25e-9
FB_DELAY = 0.35e-9
EDGE = 200e-12
TAIL = 3e-9
TRANSISTOR_STEP = 25e-12
SETTLING_STEP = 50e-12
SETTLING_START = 20e-9
CLOCK_EDGE = 80e-12

TRANSISTOR_VECTORS = ["ref", "fb", "divck", "vi", "vp", "vmid", "idd"]
SETTLING_VECTORS = ["ref", "fb", "vi", "vp", "vmid"]


def ratio_codes(ratio):
    """DIVN and DIVK bits for a ratio 4N + K, with K = 0 at N = 8."""
    if not 16 <= ratio <= 32:
        raise ValueError(f"ratio {ratio} is outside 16 to 32")
    n, k = divmod(ratio, 4)
    return {"DIVN2": (n - 1) >> 2 & 1, "DIVN1": (n - 1) >> 1 & 1, "DIVN0": (n - 1) & 1, "DIVK1": k >> 1 & 1, "DIVK0": k & 1}


def bits(name, value, width):
    return {f"{name}{index}": value >> index & 1 for index in range(width)}


def tie(level):
    """The kit tie cell's output for a static level."""
    return "tie_hi" if level else "tie_lo"


def defined_subcircuits(text):
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}


def kit_cells_missing(netlist, names=KIT_CELLS):
    """The named kit cells that the cells' netlist does not already define."""
    defined = defined_subcircuits(Path(netlist).read_text(errors="replace"))
    return spice.kit_cells([name for name in names if name.lower() not in defined])


def joined_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def subcircuit(text, name):
    """The joined lines of one .subckt block, from its .subckt line to its .ends line."""
    lines = joined_lines(text)
    starts = [index for index, line in enumerate(lines)
              if line.lower().startswith(".subckt") and len(line.split()) > 1 and line.split()[1].lower() == name.lower()]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} definitions of subcircuit {name}, not one")
    for index in range(starts[0] + 1, len(lines)):
        if lines[index].lower().startswith(".ends"):
            return lines[starts[0]:index + 1]
    raise ValueError(f"subcircuit {name} has no .ends")


# Presets

def presets(header, netlist, folder, vdd, corner, ratio):
    """Parameters of the corner, the calibrated codes of the ratio, and VI at its lock point."""
    parameters = characterise.parameters(header, netlist, folder, vdd, corner)
    table = calibration.calibrate(parameters, ratios=[ratio])
    entry = table[ratio]
    if not entry.valid:
        raise RuntimeError(f"calibration marks ratio {ratio} invalid at {corner} (band {entry.band}, PCODE "
                           f"{entry.pcode}, ICODE {entry.icode}), so the loop has no preset")
    vi = parameters.table.lock_vi(entry.band, ratio * FREF)
    if not math.isfinite(vi):
        raise RuntimeError(f"band {entry.band} does not reach {ratio * FREF / 1e6:.0f} MHz within its VI range")
    return parameters, entry, vi


def controls_of(entry, ratio):
    return model.Controls(ratio=ratio, band=entry.band, pcode=entry.pcode, icode=entry.icode)


def model_record(parameters, controls, vi, step, cycles=MODEL_CYCLES):
    """The model's REF edge times and FB-to-REF errors from a phase step, one a reference cycle."""
    loop = model.Loop(parameters, controls, vi=vi, phase_error_s=step)
    ref, fb = [], []
    for _ in range(cycles):
        seen = loop.cycle(controls)
        ref += seen.ref_edges
        fb += seen.fb_edges
    return measure.phase_errors(ref, fb)


def model_start(parameters, controls, vi, first_error, tolerance=0.1e-12, tries=12):
    """The model's phase step whose first FB edge comes first_error after REF, as the circuit's did.

    The first UP pulse speeds the ring before FB arrives, so the step is a little larger than the first error.
    """
    def first(step):
        return model_record(parameters, controls, vi, step, cycles=2)[1][0]

    low, high = first_error, first_error
    while first(high) < first_error:
        high = 2 * high - first_error * 0.9
        if high > 0.9 * PERIOD:
            raise RuntimeError(f"no model step gives a first error of {first_error * 1e12:.1f} ps")
    for _ in range(tries):
        middle = (low + high) / 2
        if first(middle) < first_error:
            low = middle
        else:
            high = middle
        if high - low < tolerance:
            break
    return (low + high) / 2


# Behavioural ring and divider of the settling run

def tuning_expression(table, band, vi_node="v(VI)", vp_node="(v(VP) - v(VMID))"):
    """The band's ring frequency in Hz as a B-source expression, bilinear in VI and VP as the model reads it.

    ngspice's pwl() extends its end segments, as the model's table does.
    """
    columns = []
    for column in range(table.vp.size):
        pairs = ", ".join(f"{level:.6g}, {table.frequency_hz[band, row, column]:.9e}" for row, level in enumerate(table.vi))
        columns.append(f"pwl({vi_node}, {pairs})")
    if table.vp.size == 1:
        return columns[0]
    pieces = []
    for segment in range(table.vp.size - 1):
        low, high = table.vp[segment], table.vp[segment + 1]
        pieces.append(f"({columns[segment]} + ({columns[segment + 1]} - {columns[segment]}) * "
                      f"({vp_node} - ({low:.6g})) / {high - low:.6g})")
    expression = pieces[-1]
    for segment in reversed(range(table.vp.size - 2)):
        expression = f"({vp_node} < {table.vp[segment + 1]:.6g} ? {pieces[segment]} : {expression})"
    return expression


def fb_flop(divn_lines, cell_ports):
    """divn's FB flip-flop, with its clock and data pins renamed CK and TC for the behavioural divider."""
    found = [line.split() for line in divn_lines if line[:1].lower() == "x" and len(line.split()) > 2
             and line.split()[-2] == "FB" and line.split()[-1].lower().startswith("sky130_fd_sc_hd__df")]
    if len(found) != 1:
        raise ValueError(f"{len(found)} kit flip-flops drive FB in divn, not one")
    words = found[0]
    cell = words[-1]
    ports = [port.upper() for port in cell_ports(cell)]
    if len(ports) != len(words) - 2 or "CLK" not in ports or "D" not in ports:
        raise ValueError(f"{cell} has ports {ports}, which do not fit {' '.join(words)}")
    nodes = words[1:-1]
    nodes[ports.index("CLK")] = "CK"
    nodes[ports.index("D")] = "TC"
    return "xfbflop " + " ".join(nodes) + " " + cell, cell


def behavioural_lines(table, band, ratio, vdd, first_clock):
    """A phase integrator on the band's tuning table and a divider clocking FB's flip-flop, inside the top.

    PHASE holds the ring's phase in cycles relative to the target frequency, so its node voltage stays small.
    CK rises where the phase passes each multiple of the ratio over N, and TC is high around every multiple of the
    ratio, so the flip-flop's output rises once an output cycle, exactly where the phase passes a multiple of
    the ratio, and falls one CK cycle later as divn's does.
    """
    target = ratio * FREF
    n = ratio // 4
    sharpness = 2.2 / (CLOCK_EDGE * 2 * math.pi * n * FREF)
    cycles = f"({target:.9e} * (time - {first_clock:.9e}) + v(PHASE))"
    return [
        "* behavioural ring: the phase in cycles, integrated from the band's tuning table",
        f"bring 0 PHASE i = '1e-9 * ({tuning_expression(table, band)} - {target:.9e})'",
        "cring PHASE 0 1n",
        "rring PHASE 0 1e12",
        f"bcycles CYCLES 0 v = '{cycles}'",

        "* behavioural divider: CK at N times the output rate, TC around the terminal count",
        f"bclock CLOCK VSS v = '{vdd / 2:.6g} * (1 + tanh({sharpness:.6g} * sin({2 * math.pi * n / ratio:.9e} * v(CYCLES))))'",

        "* Drive CK through a resistor into a wire capacitance, so that the time step resolves each clock edge;",
        "* a bare B-source edge lets the flip-flop's delay wander by about 10 ps with the time grid.",
        "rclock CLOCK CK 1k",
        "cclock CK VSS 5f",
        f"bcount TC VSS v = '{vdd / 2:.6g} * (1 + tanh(50 * (cos({2 * math.pi / ratio:.9e} * v(CYCLES)) - "
        f"{math.cos(math.pi / n):.9f})))'"]


RING_LOADS = [
    "* ring's input gates and bias diode",
    "xvi_load VSS VI VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5",
    "xvp_load VSS VP VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5",
    "xiring_load IRING IRING VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5"]


def settling_top(pll_text, extra_lines, removed=REMOVED_BLOCKS, name="lyncet_settling"):
    """The analog top with the ring, clock buffer and divider taken out and extra_lines put in.

    Wire capacitors left on nets that nothing else touches are dropped with the blocks.
    """
    lines = subcircuit(pll_text, "lyncet_pll")
    body = [line for line in lines[1:-1] if line.strip() and not line.lstrip().startswith("*")]
    kept = [line for line in body if not (line[:1].lower() == "x" and line.split()[-1].lower() in removed)]
    if len(body) - len(kept) != len(removed):
        raise ValueError(f"the top does not hold exactly one instance each of {', '.join(removed)}")

    # drop wire capacitors whose net no other element touches
    def nodes(line):
        words = [word for word in line.split() if "=" not in word]
        return words[1:-1] if line[:1].lower() == "x" else words[1:3]

    others = [line for line in kept if line[:1].lower() != "c"]
    touched = {node.lower() for line in others + extra_lines if not line.startswith("*") for node in nodes(line)}
    final = [line for line in kept if line[:1].lower() != "c" or all(
        node.lower() in touched or node.lower() in ("vss", "0") for node in nodes(line))]
    header = lines[0].split()
    return "\n".join([" ".join([".subckt", name] + header[2:]), *final, *extra_lines, f".ends {name}"])


# Decks

def pin_levels(ratio, entry):
    codes = ratio_codes(ratio) | bits("PCODE", entry.pcode, 4) | bits("ICODE", entry.icode, 4) | bits("BAND", entry.band, 4)
    codes |= {"FUP": 0, "FDN": 0, "HOLD": 0, "EN": 1}
    return {name: tie(level) for name, level in codes.items()}


def common_lines(header, netlist, title, vdd, cells):
    return [f"* {title}",
            f'.include "{header}"',
            f'.include "{netlist}"',
            kit_cells_missing(netlist, cells),
            f"vdd_ip vdd_ip 0 {vdd}",
            f"vdd_bench vdd_bench 0 {vdd}",
            "vss vss 0 0",
            "xtie vss vss vdd_bench vdd_bench tie_hi tie_lo sky130_fd_sc_hd__conb_1"]


def top_instance(pins, cell):
    return "\n".join([
        "xpll vdd_ip vss ref {EN} pfden rstb {FUP} {FDN} {HOLD} {PCODE3} {PCODE2} {PCODE1} {PCODE0}".format(**pins),
        "+ {ICODE3} {ICODE2} {ICODE1} {ICODE0} {BAND3} {BAND2} {BAND1} {BAND0}".format(**pins),
        "+ {DIVN2} {DIVN1} {DIVN0} {DIVK1} {DIVK0} clkout fb vilo vihi ".format(**pins) + cell])


def driver_lines(vdd, ref_source, enable):
    """REF through 100 Ohm and two kit buffers, reset release and detector enable through kit buffers."""
    return [
        "xvilo vilo vss vss vdd_bench vdd_bench vilo_load sky130_fd_sc_hd__buf_2",
        "xvihi vihi vss vss vdd_bench vdd_bench vihi_load sky130_fd_sc_hd__buf_2",
        "xfbload fb vss vss vdd_bench vdd_bench fb_load sky130_fd_sc_hd__buf_2",

        f"vref ref_src 0 pulse(0 {vdd} {ref_source:.9e} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})",
        "rref ref_src ref_r 100",
        "xrefa ref_r vss vss vdd_bench vdd_bench ref_a sky130_fd_sc_hd__buf_2",
        "xrefb ref_a vss vss vdd_bench vdd_bench ref sky130_fd_sc_hd__buf_4",

        f"vrstb rstb_src 0 pwl(0 0 {RSTB_TIME:.6e} 0 {RSTB_TIME + EDGE:.6e} {vdd})",
        "xrstb rstb_src vss vss vdd_bench vdd_bench rstb sky130_fd_sc_hd__buf_2",
        f"vpfden pfden_src 0 pulse(0 {vdd} {enable:.9e} {EDGE:g} {EDGE:g} 1 2)",
        "xpfden pfden_src vss vss vdd_bench vdd_bench pfden sky130_fd_sc_hd__buf_2"]


def transistor_deck(header, netlist, vdd, ratio, entry, vi, lead, cycles, title):
    """The whole transistor loop. The detector waits until two FB edges give the divider's phase and period,
    then REF starts lead seconds ahead of the next FB edge and runs for cycles reference cycles.

    ngspice pauses at the first FB edges, moves the REF and enable sources, and resumes, so one run does both.
    """
    pins = pin_levels(ratio, entry)
    half = vdd / 2
    start_from = RSTB_TIME + 0.5 * PERIOD
    pause = RSTB_TIME + 2.2 * PERIOD
    bound = pause + TAIL + 1.1 * PERIOD + cycles * PERIOD + TAIL
    lines = [*common_lines(header, netlist, title, vdd, KIT_CELLS),
             f'.include "{ROOT}/spice/divider.spice"',
             f'.include "{ROOT}/spice/lyncet_pll.spice"',
             "* KLU cuts a quarter of the run time; this bench runs no .noise, which KLU breaks",
             ".options klu",
             top_instance(pins, "lyncet_pll"),
             "xroot clkout vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
             *driver_lines(vdd, 1.0, 1.0),
             f".ic v(xpll.vi)={vi:.5f} v(xpll.outp)=0 v(xpll.outn)={vdd}",
             ".control",
             "set num_threads=1",
             "save v(ref) v(fb) v(xpll.divck) v(xpll.vi) v(xpll.vp) v(xpll.vmid) i(vdd_ip)",

             "* find the divider's phase and period with the detector off",
             f"stop when time > {pause:.9e}",
             f"tran {TRANSISTOR_STEP:g} {bound:.9e} 0 {TRANSISTOR_STEP:g}",
             f"meas tran fb_first when v(fb)={half:g} rise=1 from={start_from:.9e}",
             f"meas tran fb_second when v(fb)={half:g} rise=2 from={start_from:.9e}",
             "let fb_period = fb_second - fb_first",
             f"let fb_cycles = ceil(({pause + TAIL + lead:.9e} - fb_second) / fb_period)",
             f"let ref_start = fb_second + fb_cycles * fb_period - {lead:.9e}",
             f"let ref_source = ref_start - {REF_DELAY:.6e}",
             f"let enable = ref_start - {ENABLE_LEAD:.6e}",
             f"let finish = ref_start + {cycles * PERIOD + TAIL:.9e}",
             "print fb_period ref_start finish",

             "* start REF and the detector, and stop after the last cycle",
             f"alter @vref[pulse] = [ 0 {vdd} $&ref_source {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e} ]",
             f"alter @vpfden[pulse] = [ 0 {vdd} $&enable {EDGE:g} {EDGE:g} 1 2 ]",
             "delete all",
             "stop when time > $&finish",
             "resume",
             "let idd = -i(vdd_ip)",
             "wrdata loop v(ref) v(fb) v(xpll.divck) v(xpll.vi) v(xpll.vp) v(xpll.vmid) idd",
             "rusage all",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def settling_deck(header, netlist, vdd, ratio, entry, vi, table, step, cycles, title):
    """Detector, pumps, bias and loop filter on transistors around a behavioural ring and divider."""
    pll_text = (ROOT / "spice" / "lyncet_pll.spice").read_text()
    netlist_text = Path(netlist).read_text(errors="replace")
    flop, cell = fb_flop(subcircuit(netlist_text, "divn"), cell_ports)
    first_clock = SETTLING_START + step - FB_DELAY - PERIOD
    top = settling_top(pll_text, [*behavioural_lines(table, entry.band, ratio, vdd, first_clock), *RING_LOADS,
                                  "* divn's output flip-flop", flop])
    stop = SETTLING_START + cycles * PERIOD + TAIL
    lines = [*common_lines(header, netlist, title, vdd, KIT_CELLS + [cell]),
             ".options klu",
             top,
             top_instance(pin_levels(ratio, entry), "lyncet_settling"),
             "* the ring is behavioural, so CLKOUT is parked",
             "rclkout clkout vss 1meg",
             *driver_lines(vdd, SETTLING_START - REF_DELAY, SETTLING_START - ENABLE_LEAD),
             f".ic v(xpll.vi)={vi:.5f} v(xpll.phase)=0",
             ".control",
             "set num_threads=1",
             f"tran {SETTLING_STEP:g} {stop:.9e} 0 {SETTLING_STEP:g}",
             "wrdata settling v(ref) v(fb) v(xpll.vi) v(xpll.vp) v(xpll.vmid)",
             "rusage all",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def cell_ports(cell):
    """Port names of a kit cell, from its .subckt line."""
    first = spice.kit_cells([cell]).split("\n")
    for line in first:
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return words[2:]
    raise ValueError(f"no .subckt line for {cell}")


# Runs

def run_transistors(header, netlist, folder, vdd, ratio, entry, vi, lead, cycles, name, title):
    """A whole transistor run: per-cycle errors, ring counts, power over the last eight cycles, and its cost."""
    deck = transistor_deck(header, netlist, vdd, ratio, entry, vi, lead, cycles, title)
    log = spice.run(deck, folder / name, name, outputs=["loop"])
    traces = spice.read_wrdata(folder / name / "loop", TRANSISTOR_VECTORS)
    time = traces["ref"][0]
    ref = measure.crossings(time, traces["ref"][1], vdd / 2, 1)
    fb = measure.crossings(time, traces["fb"][1], vdd / 2, 1)
    divck = measure.crossings(time, traces["divck"][1], vdd / 2, 1)
    if ref.size < cycles + 1:
        raise RuntimeError(f"{name}: {ref.size} REF edges, fewer than the {cycles + 1} planned")
    times, errors = measure.phase_errors(ref[:cycles + 1], fb)
    counts = lockmeasure.ring_counts(times, errors, divck)
    span = min(8, cycles) * PERIOD
    power = measure.average_power(time, traces["idd"][1], vdd, ref[cycles] - span, ref[cycles])
    points, seconds = lockmeasure.run_cost(log)
    simulated = float(time[-1])
    return {"times": times, "errors": errors, "counts": counts, "power": power, "points": points,
            "seconds": seconds, "simulated": simulated, "traces": traces, "free_period": free_period(log)}


def free_period(log):
    """The FB period that the deck measured before the detector started."""
    found = re.findall(r"(?m)^fb_period = ([0-9.eE+-]+)\s*$", log)
    if len(found) != 1:
        raise RuntimeError(f"the log gives {len(found)} FB periods before the detector starts, not one")
    return float(found[0])


def run_settling(header, netlist, folder, vdd, ratio, entry, vi, table, step, cycles, name):
    deck = settling_deck(header, netlist, vdd, ratio, entry, vi, table, step, cycles,
                         "Lyncet lock bench settling run, behavioural ring and divider")
    log = spice.run(deck, folder / name, name, outputs=["settling"])
    traces = spice.read_wrdata(folder / name / "settling", SETTLING_VECTORS)
    time = traces["ref"][0]
    ref = measure.crossings(time, traces["ref"][1], vdd / 2, 1)
    fb = measure.crossings(time, traces["fb"][1], vdd / 2, 1)
    if ref.size < cycles:
        raise RuntimeError(f"{name}: {ref.size} REF edges, fewer than the {cycles} planned")
    times, errors = measure.phase_errors(ref[:cycles], fb)
    points, seconds = lockmeasure.run_cost(log)
    return {"times": times, "errors": errors, "points": points, "seconds": seconds, "simulated": float(time[-1]),
            "traces": traces}


def cost_line(name, run):
    return (f"cost: {name} simulated {run['simulated'] * 1e9:.1f} ns in {run['points']} time points and "
            f"{run['seconds']:.1f} CPU s")


def write_records(folder, times, errors, model_errors, traces):
    with open(folder / "lock_errors.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["time_s", "error_s", "model_error_s"])
        writer.writerows(zip(times, errors, model_errors))
    with open(folder / "lock_controls.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["time_s", "vi_v", "vp_v", "vmid_v"])
        time = traces["vi"][0]
        every = max(1, time.size // 4000)
        writer.writerows(zip(time[::every], traces["vi"][1][::every], traces["vp"][1][::every],
                             traces["vmid"][1][::every]))


def compare(parameters, controls, vi, run, label):
    """Judge a settling or whole run after the model's residue, and the model's agreement with it."""
    start = float(run["errors"][0])
    if not start > 0:
        raise RuntimeError(f"the {label} starts with FB {start * 1e12:.1f} ps from REF, not late, so the model "
                           "can't start from it")
    _, model_errors = model_record(parameters, controls, vi, model_start(parameters, controls, vi, start))
    first = lockmeasure.residue_cycle(model_errors)
    lock = lockmeasure.judge(run["times"], run["errors"], first)
    end = first + lockmeasure.WINDOW
    agreement = lockmeasure.agreement_pct(model_errors[:end], run["errors"][:end], start)
    return lock, first, agreement, model_errors[:run["errors"].size]


def table_lines(label, times, errors, model_errors):
    lines = [f"{label}: cycle time_ns circuit_ps model_ps"]
    for cycle, (time, error, predicted) in enumerate(zip(times, errors, model_errors)):
        lines.append(f"{label}: {cycle} {time * 1e9:.3f} {error * 1e12:.1f} {predicted * 1e12:.1f}")
    return lines


def whole_number(text):
    """A ratio as signoff passes it, which may be written as 32.0."""
    value = float(text)
    if not value.is_integer():
        raise ValueError(f"the ratio {text} is not a whole number")
    return int(value)


def main():
    header, netlist = spice.signoff_files()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    ratio = whole_number(os.environ.get("SIGNOFF_RATIO", "32"))
    mode = os.environ.get("LYNCET_LOCK_RUN", "auto")
    if mode not in ("auto", "whole"):
        raise ValueError(f"LYNCET_LOCK_RUN is auto or whole, not {mode}")
    print(f"lock bench: corner {corner}, ratio {ratio}, {ratio * FREF / 1e6:.0f} MHz, runs {mode}", flush=True)

    # presets from the corner's block runs and calibration
    parameters, entry, vi = presets(header, netlist, folder, vdd, corner, ratio)
    controls = controls_of(entry, ratio)
    print(f"presets: band {entry.band}, PCODE {entry.pcode}, ICODE {entry.icode}, VI {vi:.4f} V", flush=True)
    fc, margin = model.bandwidth_and_margin(parameters, entry.band, entry.pcode, entry.icode, ratio, vi)
    print(f"presets: model gives fc {fc / 1e6:.2f} MHz and phase margin {margin:.1f} deg", flush=True)

    # length of the settling run from the model
    _, planned = model_record(parameters, controls, vi, STEP)
    judged = lockmeasure.residue_cycle(planned)
    cycles = judged + lockmeasure.WINDOW + SPARE_CYCLES
    print(f"model: the residue of a {STEP * 1e9:g} ns step stays below {lockmeasure.RESIDUE * 1e12:g} ps from "
          f"cycle {judged}, so the run covers {cycles} reference cycles", flush=True)

    figures = {}
    sources = {}
    correction = None
    whole = mode == "whole"
    if not whole:
        # ten cycles on transistors, started near lock, with the settling run beside it on a second core
        print(f"ten-cycle run: whole transistor loop, REF {TEN_CYCLE_STEP * 1e12:g} ps ahead of FB", flush=True)
        print(f"settling run: behavioural ring and divider, REF {STEP * 1e9:g} ns ahead of FB, {cycles} reference "
              "cycles, started beside the ten-cycle run", flush=True)
        with ThreadPoolExecutor(max_workers=2) as pool:
            settling = pool.submit(run_settling, header, netlist, folder, vdd, ratio, entry, vi, parameters.table,
                                   STEP, cycles, "settling")
            ten = run_transistors(header, netlist, folder, vdd, ratio, entry, vi, TEN_CYCLE_STEP, TEN_CYCLES,
                                  "ten_cycles", "Lyncet lock bench ten-cycle run")
            settled = settling.result()
        print(cost_line("ten-cycle run", ten), flush=True)
        for cycle, (time, error, count) in enumerate(zip(ten["times"], ten["errors"], list(ten["counts"]) + [None])):
            counted = "" if count is None else f" {count} ring cycles"
            print(f"ten-cycle run: cycle {cycle} at {time * 1e9:.3f} ns, FB - REF {error * 1e12:.1f} ps{counted}")
        correction = lockmeasure.correction_right(ten["errors"], ten["free_period"], PERIOD)
        offset = ten["free_period"] / PERIOD - 1
        print(f"ten-cycle run: FB period {ten['free_period'] * 1e9:.3f} ns before the detector starts, so the ring "
              f"runs {abs(offset) * 100:.2f} % {'slow' if offset > 0 else 'fast'} at the preset VI", flush=True)
        figures["count_errors"] = lockmeasure.count_errors(ten["counts"], ratio)
        figures["power_mw"] = ten["power"] * 1e3
        sources["count_errors"] = sources["power_mw"] = "the ten-cycle run on transistors"
        print(f"ten-cycle run: correction of the {'right' if correction else 'wrong'} sign", flush=True)

        # choose the settling run from the measured cost
        whole_span = cycles * PERIOD + ten["simulated"] - TEN_CYCLES * PERIOD
        estimate = lockmeasure.whole_run_minutes(ten["seconds"], ten["simulated"], whole_span)
        whole = estimate <= SUBSTITUTE_MINUTES
        print(f"cost: a whole transistor run of {whole_span * 1e6:.2f} us would take about {estimate:.0f} CPU minutes, "
              f"so the settling run {'is the whole transistor loop' if whole else 'has a behavioural ring and divider'}",
              flush=True)

    if whole:
        label = "whole transistor run"
        print(f"{label}: REF {STEP * 1e9:g} ns ahead of FB, {cycles} reference cycles", flush=True)
        run = run_transistors(header, netlist, folder, vdd, ratio, entry, vi, STEP, cycles, "whole",
                              "Lyncet lock bench whole transistor run")
        figures["count_errors"] = lockmeasure.count_errors(run["counts"], ratio)
        sources["count_errors"] = "the whole transistor run"
        if "power_mw" not in figures:
            figures["power_mw"] = run["power"] * 1e3
            sources["power_mw"] = "the whole transistor run"
    else:
        label = "settling run"
        run = settled
    print(cost_line(label, run), flush=True)

    # judge after the model's residue, and compare
    lock, first, agreement, model_errors = compare(parameters, controls, vi, run, label)
    print("\n".join(table_lines(label, run["times"], run["errors"], model_errors)))
    print(f"{label}: judged on cycles {first} to {first + lockmeasure.WINDOW - 1}", flush=True)
    write_records(folder, run["times"], run["errors"], model_errors, run["traces"])

    # figures, each with the run that made it
    figures["locked"] = int(bool(lock.locked) and correction != 0)
    figures["static_phase_error_ps"] = lock.static_phase_error_ps
    figures["settle_us"] = lock.settle_us
    figures["agreement_pct"] = agreement
    made = "the whole transistor run" if whole else "the settling run with a behavioural ring and divider"
    sources["locked"] = made + ("" if correction is None else " and the correction of the ten-cycle run")
    sources["static_phase_error_ps"] = sources["settle_us"] = made
    sources["agreement_pct"] = made + " against the model"
    for name in ("locked", "static_phase_error_ps", "settle_us", "agreement_pct", "count_errors", "power_mw"):
        print(f"figure {name} from {sources[name]}")
        print(f"{name} = {figures[name]:.6g}")
    print(f"band = {entry.band}")
    print(f"pcode = {entry.pcode}")
    print(f"icode = {entry.icode}")
    print(f"ratio = {ratio}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as error:
        print(f"lock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
