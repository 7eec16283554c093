"""Band-changing ratio step"""

import argparse
import csv
import math
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import characterise, lock_bench, lockmeasure, loop_bench, measure, model, run_cost, spice
from . import calibrate as calibration

ROOT = lock_bench.ROOT
FREF = model.FREF
PERIOD = model.PERIOD
HALF = PERIOD / 2
EDGE = lock_bench.EDGE
KIT_CELLS = lock_bench.KIT_CELLS

# run shape, in reference cycles
NEAR_RATIO = 29
STEP_CYCLES = 4
SETTLED_CYCLES = 24
TOLERANCE = loop_bench.RELOCK_WINDOW_S

# The settled phase is the mean of the last WINDOW errors, which must lie within SPREAD of each other.
WINDOW = lockmeasure.WINDOW
SPREAD = lockmeasure.SPREAD

RUN = "transistor step"
VECTORS = ["ref", "fb", "divck", "vi", "vp", "vmid", "hold", "kup", "kdn"]
EDGE_RECORD = "band_step_edges.csv"
TRACE_RECORD = "band_step_traces.csv"
PLOT = ROOT / "doc" / "plots" / "band_step_tt.png"

# Pins that the controller drives, each through its own kit buffer
DRIVEN = ["DIVN2", "DIVN1", "DIVN0", "DIVK1", "DIVK0", "PCODE3", "PCODE2", "PCODE1", "PCODE0",
          "ICODE3", "ICODE2", "ICODE1", "ICODE0", "BAND3", "BAND2", "BAND1", "BAND0", "HOLD", "KUP", "KDN"]


# Step and pins

def band_steps(codes):
    """One-ratio steps up whose band changes, both ratios valid, as (start, stop) pairs."""
    steps = []
    for entry in codes:
        following = codes.entries.get(entry.ratio + 1)
        if following and entry.valid and following.valid and following.band != entry.band:
            steps.append((entry.ratio, following.ratio))
    return steps


def pick_step(codes, near=NEAR_RATIO):
    """The band-changing step up whose start ratio lies nearest near, the higher one on a tie."""
    steps = band_steps(codes)
    if not steps:
        raise RuntimeError("the code table has no valid one-ratio step that changes band")
    return min(steps, key=lambda step: (abs(step[0] - near), -step[0]))


@dataclass
class Pin:
    """A driven pin's level before the step and after it, when it changes (seconds from the REF rising edge
    that starts the step) and, for a pulse, how long it stays at the second level."""

    name: str
    before: int
    after: int
    at: float
    width: float = math.inf

    @property
    def static(self):
        return self.before == self.after


def levels(entry):
    """The pins' levels that the code table's row sets."""
    return (lock_bench.ratio_codes(entry.ratio) | lock_bench.bits("PCODE", entry.pcode, 4)
            | lock_bench.bits("ICODE", entry.icode, 4) | lock_bench.bits("BAND", entry.band, 4))


def pin_schedule(old, new):
    """Every driven pin through one ratio step, as the controller sequences it.

    DIVN, DIVK, PCODE and ICODE change on the falling edge, BAND on the next rising edge. A band change raises
    HOLD for that half cycle, then KUP (KICK above zero) or KDN runs for KICK half cycles from the falling edge.
    """
    if abs(new.ratio - old.ratio) != 1:
        raise ValueError(f"a step goes to a neighbouring ratio, not from {old.ratio} to {new.ratio}")
    before, after = levels(old), levels(new)
    pins = [Pin(name, before[name], after[name], PERIOD if name.startswith("BAND") else HALF)
            for name in DRIVEN[:17]]
    changes = new.band != old.band
    kick = new.kick if changes else 0
    pulses = [("HOLD", changes, PERIOD, HALF), ("KUP", kick > 0, PERIOD + HALF, abs(kick) * HALF),
              ("KDN", kick < 0, PERIOD + HALF, abs(kick) * HALF)]
    pins += [Pin(name, 0, 1, at, width) if raised else Pin(name, 0, 0, at) for name, raised, at, width in pulses]
    return pins


def source_values(pin, vdd, start):
    """The pulse source's values for a pin whose step starts at start seconds."""
    width = 1.0 if math.isinf(pin.width) else pin.width - EDGE
    if width <= 0:
        raise ValueError(f"{pin.name} is high for {pin.width * 1e9:g} ns, shorter than its edge")
    return [pin.before * vdd, pin.after * vdd, start, EDGE, EDGE, width, 2.0]


def code_lines(codes, start_ratio, stop_ratio):
    """The whole code table, one line a ratio, with both ends of the step marked."""
    marks = {start_ratio: "   <- step from here", stop_ratio: "   <- step to here"}
    return [f"calibration: ratio {entry.ratio}: band {entry.band}, PCODE {entry.pcode}, ICODE {entry.icode}, "
            f"KICK {entry.kick}, {'valid' if entry.valid else 'invalid'}{marks.get(entry.ratio, '')}"
            for entry in codes]


# Deck

def net(name):
    return f"ctl_{name.lower()}"


def pin_nets():
    nets = {name: net(name) for name in DRIVEN}
    return nets | {"EN": lock_bench.tie(1), "FUP": lock_bench.tie(0), "FDN": lock_bench.tie(0),
                   "FLAGM": lock_bench.tie(0)}


def pin_lines(pins, vdd):
    lines = []
    for pin in pins:
        values = " ".join(f"{value:.9g}" for value in source_values(pin, vdd, 1.0))
        lines.append(f"v{net(pin.name)} {net(pin.name)}_src 0 pulse({values})")
        lines.append(f"x{net(pin.name)} {net(pin.name)}_src vss vss vdd_bench vdd_bench {net(pin.name)} "
                     "sky130_fd_sc_hd__buf_2")
    return lines


def pin_alters(pins, vdd):
    """Control lines that move every changing pin's edge to the step, whose REF edge is the vector step_at."""
    lines = []
    for pin in pins:
        if pin.static:
            continue
        name = net(pin.name)
        low, high, _, rise, fall, width, period = source_values(pin, vdd, 0.0)
        lines.append(f"let {name}_at = step_at + {pin.at:.6e}")
        lines.append(f"alter @v{name}[pulse] = [ {low:g} {high:g} $&{name}_at {rise:g} {fall:g} {width:.6e} "
                     f"{period:g} ]")
    return lines


def check_lines(vdd, most_cycles):
    """The control loop that ends the run once the phase has stayed within TOLERANCE for SETTLED_CYCLES cycles,
    or at reference cycle STEP_CYCLES + most_cycles.

    Each pass runs to 30 ns after the next REF edge and reads that edge and the FB edge after the half period
    before it. A missing FB edge leaves fb_edge at zero, which counts as outside.
    """
    half = vdd / 2
    return [
        f"let cycle = {STEP_CYCLES + 2}",
        "let inside = 0",
        f"while cycle <= {STEP_CYCLES + most_cycles}",
        f"  let ref_due = ref_start + cycle * {PERIOD:.6e}",
        f"  let check = ref_due + {0.75 * PERIOD:.6e}",
        "  delete all",
        "  stop when time > $&check",
        "  resume",
        f"  let ref_from = ref_due - {HALF:.6e}",
        "  let ref_edge = 0",
        f"  meas tran ref_edge when v(ref)={half:g} rise=1 from=$&ref_from",
        f"  let fb_from = ref_edge - {HALF:.6e}",
        "  let fb_edge = 0",
        f"  meas tran fb_edge when v(fb)={half:g} rise=1 from=$&fb_from",
        f"  if abs(fb_edge - ref_edge) <= {TOLERANCE:.6e}",
        "    let inside = inside + 1",
        "  else",
        "    let inside = 0",
        "  end",
        f"  if inside >= {SETTLED_CYCLES}",
        "    break",
        "  end",
        "  let cycle = cycle + 1",
        "end",
        "print cycle inside"]


# The check loop's measures fail where FB has no edge in the window, which the loop counts as outside
ALLOWED = [r"measure\s+(fb|ref)_edge\s+when\(WHEN\) : out of interval",
           r"meas tran (fb|ref)_edge when .* failed!"]


def deck(header, netlist, vdd, old, new, vi, most_cycles, lead=0.0):
    """The whole transistor loop, in lock at the first ratio, through one ratio step.

    As in the lock bench the detector waits for two FB edges with REF stopped, and REF then starts lead
    seconds ahead of the next FB edge. The step's REF edge comes STEP_CYCLES cycles later.
    """
    pins = pin_schedule(old, new)
    half = vdd / 2
    start_from = lock_bench.RSTB_TIME + 0.5 * PERIOD
    pause = lock_bench.RSTB_TIME + 2.2 * PERIOD
    bound = pause + 2 * lock_bench.TAIL + (STEP_CYCLES + most_cycles + 3) * PERIOD
    saved = "v(ref) v(fb) v(xpll.divck) v(xpll.vi) v(xpll.vp) v(xpll.vmid) v(ctl_hold) v(ctl_kup) v(ctl_kdn)"
    lines = [*lock_bench.common_lines(header, netlist, "Lyncet band-changing ratio step", vdd, KIT_CELLS),
             f'.include "{ROOT}/spice/divider.spice"',
             f'.include "{ROOT}/spice/lyncet_pll.spice"',
             "* KLU cuts a quarter of the run time; this bench runs no .noise, which KLU breaks",
             ".options klu",
             lock_bench.top_instance(pin_nets(), "lyncet_pll"),
             "xroot clkout vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
             *lock_bench.driver_lines(vdd, 1.0, 1.0),
             *pin_lines(pins, vdd),
             f".ic v(xpll.vi)={vi:.5f} v(xpll.outp)=0 v(xpll.outn)={vdd}",
             ".control",
             "set num_threads=1",
             f"save {saved}",

             "* find the divider's phase and free-running period with the detector off",
             f"stop when time > {pause:.9e}",
             f"tran {lock_bench.TRANSISTOR_STEP:g} {bound:.9e} 0 {lock_bench.TRANSISTOR_STEP:g}",
             f"meas tran fb_first when v(fb)={half:g} rise=1 from={start_from:.9e}",
             f"meas tran fb_second when v(fb)={half:g} rise=2 from={start_from:.9e}",
             "let fb_period = fb_second - fb_first",
             f"let fb_cycles = ceil(({pause + lock_bench.TAIL + lead:.9e} - fb_second) / fb_period)",
             f"let ref_start = fb_second + fb_cycles * fb_period - {lead:.9e}",
             f"let ref_source = ref_start - {lock_bench.REF_DELAY:.6e}",
             f"let enable = ref_start - {lock_bench.ENABLE_LEAD:.6e}",
             f"let step_at = ref_source + {STEP_CYCLES * PERIOD:.9e}",
             "print fb_period ref_start step_at",

             "* start REF and the detector, and place the step's pin edges",
             f"alter @vref[pulse] = [ 0 {vdd} $&ref_source {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e} ]",
             f"alter @vpfden[pulse] = [ 0 {vdd} $&enable {EDGE:g} {EDGE:g} 1 2 ]",
             *pin_alters(pins, vdd),

             "* run a cycle at a time until the phase has settled",
             *check_lines(vdd, most_cycles),
             "wrdata step v(ref) v(fb) v(xpll.divck) v(xpll.vi) v(xpll.vp) v(xpll.vmid) v(ctl_hold) v(ctl_kup) "
             "v(ctl_kdn)",
             "rusage all",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


# Measurements

@dataclass
class Step:
    """FB-to-REF errors of one step, their REF edge times counted from the step's REF edge, and its figures."""

    times: np.ndarray
    errors: np.ndarray
    relock: float
    peak: float
    settled: float
    origin: float


def settled_phase(errors, window=WINDOW, spread=SPREAD):
    """Mean of the last window errors, or nan when they spread by more than spread or a cycle has no error."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < window:
        raise ValueError(f"a settled phase needs at least {window} errors")
    last = errors[-window:]
    if not np.all(np.isfinite(last)) or np.ptp(last) > spread:
        return math.nan
    return float(np.mean(last))


def relock(times, errors, start, window=WINDOW, spread=SPREAD):
    """Seconds from start to the first FB edge after which the phase stays within TOLERANCE of its settled value,
    with the settled value taken over the last window cycles, or nan when it has not settled."""
    times = np.asarray(times, dtype=float)
    if times.size < window + 2:
        raise ValueError(f"relock needs more than {window + 1} FB edges")
    span = times[-1] - times[-window] + PERIOD / 2
    try:
        seconds, _ = loop_bench.relock_time(times, errors, start, span=span, spread=spread)
    except RuntimeError:
        return math.nan
    return seconds


def highest_frequency(edges, start):
    """The highest ring frequency over single periods that start at or after start, and that period's start."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("ring edges must be finite and rise strictly")
    edges = edges[edges >= start]
    if edges.size < 2:
        raise ValueError("fewer than two ring edges after the step")
    periods = np.diff(edges)
    shortest = int(np.argmin(periods))
    return float(1 / periods[shortest]), float(edges[shortest])


def trailing_inside(errors, tolerance=TOLERANCE):
    """How many of the last errors in a row lie within tolerance of zero."""
    outside = np.nonzero(~(np.abs(np.asarray(errors, dtype=float)) <= tolerance))[0]
    return int(len(errors) - (outside[-1] + 1 if outside.size else 0))


def circuit_step(traces, vdd, step_cycles=STEP_CYCLES):
    """The step's errors and figures from the transistor run's waveforms.

    The step starts at REF's rising edge number step_cycles, counted from zero at the first.
    """
    time = traces["ref"][0]
    ref = measure.crossings(time, traces["ref"][1], vdd / 2, 1)
    fb = measure.crossings(time, traces["fb"][1], vdd / 2, 1)
    ring = measure.crossings(time, traces["divck"][1], vdd / 2, 1)
    if ref.size < step_cycles + WINDOW + 2:
        raise RuntimeError(f"{ref.size} REF edges, too few for a step at edge {step_cycles} and a settled phase")
    start = float(ref[step_cycles])
    times, errors = loop_bench.phase_errors(ref, fb)
    peak, _ = highest_frequency(ring, start)
    settled = settled_phase(errors)
    seconds = relock(times, errors, start) if math.isfinite(settled) else math.nan
    return Step(times - start, errors, seconds, peak, settled, start)


def model_step(parameters, codes, start_ratio, stop_ratio):
    """The model's run of the step as loop_bench.step_response makes it, with every FB edge's error."""
    entries = loop_bench.entries_by_ratio(codes)
    before, after = entries[start_ratio], entries[stop_ratio]
    vi = loop_bench.lock_point(parameters.table, before.band, start_ratio * FREF)
    loop = model.Loop(parameters, loop_bench.locked_controls(before), vi=vi, phase_error_s=0.0)

    # settle at the first ratio, then the step's pins from a REF rising edge
    loop.advance(loop_bench.SETTLE_BEFORE_S, loop_bench.locked_controls(before))
    start = loop.state.time_s
    ref_edges, fb_edges, peak = [], [], 0.0
    sequence = calibration.step_controls(codes, start_ratio, stop_ratio)
    for duration, controls in [*sequence, (loop_bench.RUN_AFTER_S, loop_bench.locked_controls(after))]:
        seen = loop.advance(duration, controls)
        ref_edges += seen.ref_edges
        fb_edges += seen.fb_edges
        peak = max(peak, seen.peak_hz)

    # settled phase and relock as the loop bench takes them
    times, errors = loop_bench.phase_errors(ref_edges, fb_edges)
    try:
        seconds, settled = loop_bench.relock_time(times, errors, start)
    except RuntimeError:
        seconds, settled = math.nan, math.nan
    return Step(times - start, errors, seconds, peak, settled, start)


def comparison_lines(circuit, predicted):
    """The three figures of both runs side by side with their difference; a miss shows as miss."""
    rows = [("relock (us)", circuit.relock * 1e6, predicted.relock * 1e6, 3),
            ("highest frequency (MHz)", circuit.peak / 1e6, predicted.peak / 1e6, 1),
            ("settled phase (ps)", circuit.settled * 1e12, predicted.settled * 1e12, 1)]
    lines = [f"{'figure':<26}{'transistors':>12}{'model':>12}{'difference':>12}"]
    for name, measured, modelled, places in rows:
        shown = [f"{value:.{places}f}" if math.isfinite(value) else "miss" for value in (measured, modelled)]
        difference = measured - modelled
        shown.append(f"{difference:+.{places}f}" if math.isfinite(difference) else "miss")
        lines.append(f"{name:<26}" + "".join(f"{text:>12}" for text in shown))
    return lines


# Records

def write_edges(path, circuit, predicted):
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["run", "time_s", "error_s"])
        for label, step in (("transistors", circuit), ("model", predicted)):
            writer.writerows((label, f"{time:.6e}", f"{error:.6e}") for time, error in zip(step.times, step.errors))


def read_edges(path):
    """Per-edge errors of both runs from a record, as {run: (times, errors)}."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path} does not exist: run the band step bench first")
    runs = {"transistors": ([], []), "model": ([], [])}
    with open(path, newline="") as source:
        reader = csv.DictReader(source)
        if reader.fieldnames != ["run", "time_s", "error_s"]:
            raise RuntimeError(f"{path} does not have the columns run, time_s, error_s")
        for number, row in enumerate(reader, 2):
            if row["run"] not in runs:
                raise RuntimeError(f"{path} line {number} names an unknown run {row['run']!r}")
            try:
                time, error = float(row["time_s"]), float(row["error_s"])
            except (TypeError, ValueError):
                raise RuntimeError(f"{path} line {number} holds a value that is not a number") from None
            runs[row["run"]][0].append(time)
            runs[row["run"]][1].append(error)
    for run, (times, _) in runs.items():
        if len(times) < 2:
            raise RuntimeError(f"{path} holds fewer than two edges of the {run} run")
    return {run: (np.array(times), np.array(errors)) for run, (times, errors) in runs.items()}


def write_traces(path, traces, start, vdd):
    """The ring frequency period by period and VI, VP and VMID at each ring edge, from the step's REF edge."""
    time = traces["ref"][0]
    ring = measure.crossings(time, traces["divck"][1], vdd / 2, 1)
    middles = (ring[1:] + ring[:-1]) / 2
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["time_s", "ring_mhz", "vi_v", "vp_v", "vmid_v"])
        for middle, period in zip(middles, np.diff(ring)):
            values = [np.interp(middle, time, traces[name][1]) for name in ("vi", "vp", "vmid")]
            writer.writerow([f"{middle - start:.6e}", f"{1e-6 / period:.3f}", *(f"{value:.4f}" for value in values)])


def read_traces(path):
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path} does not exist: run the band step bench first")
    with open(path, newline="") as source:
        rows = list(csv.DictReader(source))
    if not rows or "time_s" not in rows[0] or "ring_mhz" not in rows[0]:
        raise RuntimeError(f"{path} holds no ring frequency")
    try:
        return np.array([float(row["time_s"]) for row in rows]), np.array([float(row["ring_mhz"]) for row in rows])
    except (TypeError, ValueError):
        raise RuntimeError(f"{path} holds a value that is not a number") from None


def plot(edges, traces, output, caption, model_peak_mhz=None):
    """Both runs' phase and the transistor run's ring frequency, one small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    runs = read_edges(edges)
    time, ring = read_traces(traces)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True, dpi=90)
    circuit_times, circuit_errors = runs["transistors"]
    model_times, model_errors = runs["model"]
    shown = model_times <= circuit_times[-1] + PERIOD
    top.plot(circuit_times * 1e6, circuit_errors * 1e9, "o-", markersize=2.5, linewidth=1, label="transistors")
    top.plot(model_times[shown] * 1e6, model_errors[shown] * 1e9, "--", linewidth=1, label="model")
    top.axhspan(-TOLERANCE * 1e9, TOLERANCE * 1e9, color="grey", alpha=0.15, linewidth=0)
    top.set_ylabel("FB - REF (ns)")
    top.set_title(caption, fontsize=8)
    top.legend(loc="best", fontsize=7)
    kept = time >= circuit_times[0] - HALF
    bottom.plot(time[kept] * 1e6, ring[kept], linewidth=0.8, label="transistors, period by period")
    if model_peak_mhz is not None:
        bottom.axhline(model_peak_mhz, color="C1", linestyle="--", linewidth=0.8, label="model's highest")
    bottom.set_xlabel("time from the step's REF edge (us)")
    bottom.set_ylabel("ring (MHz)")
    bottom.legend(loc="best", fontsize=7)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    plt.close(figure)


# Run

def commit_of(path):
    """The checkout's commit, with a mark when path differs from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        changed = subprocess.run(["git", "status", "--porcelain", "--", str(path)], cwd=ROOT, capture_output=True,
                                 text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        raise RuntimeError(f"git can't name the commit of {ROOT}") from None
    return commit.stdout.strip() + (" with local changes" if changed.stdout.strip() else "")


def run_circuit(header, netlist, folder, vdd, old, new, vi, most_cycles):
    text = deck(header, netlist, vdd, old, new, vi, most_cycles)
    log = spice.run(text, folder / "step", "step", outputs=["step"], allow=ALLOWED)
    traces = spice.read_wrdata(folder / "step" / "step", VECTORS)
    return log, traces


def arguments(argv=None):
    parser = argparse.ArgumentParser(description="One band-changing ratio step on the whole transistor loop, "
                                                 "against the model")
    parser.add_argument("--most-cycles", type=int, required=True,
                        help="most reference cycles after the step's REF edge before the run ends unsettled")
    parser.add_argument("--near", type=int, default=NEAR_RATIO,
                        help="take the band-changing step up whose start ratio lies nearest this ratio")
    parser.add_argument("--processes", type=int, default=characterise.PROCESSES,
                        help="most ngspice processes at once in the block runs")
    options = parser.parse_args(argv)
    if options.processes < 1:
        parser.error(f"--processes must be a positive count, not {options.processes}")
    if options.most_cycles < SETTLED_CYCLES + 2:
        parser.error(f"--most-cycles must leave room for {SETTLED_CYCLES} settled cycles")
    return options


def main(argv=None):
    options = arguments(argv)
    header, netlist = spice.signoff_files()
    folder, vdd = spice.signoff_run()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"band step: corner {corner}, whole transistor loop through one band-changing ratio step", flush=True)

    # take the codes from the block runs and the whole calibration
    characterise.PROCESSES = options.processes
    commit = commit_of("lyncet/calibrate.py")
    print(f"band step: lyncet/calibrate.py at commit {commit}", flush=True)
    parameters = characterise.parameters(header, netlist, folder, vdd, corner)
    print(f"calibration: ratios {loop_bench.RATIOS[0]} to {loop_bench.RATIOS[-1]} on the model, as the loop bench "
          "calibrates them", flush=True)
    codes = calibration.calibrate(parameters, ratios=loop_bench.RATIOS)
    start_ratio, stop_ratio = pick_step(codes, options.near)
    old, new = codes[start_ratio], codes[stop_ratio]
    vi = parameters.table.lock_vi(old.band, start_ratio * FREF)
    if not math.isfinite(vi):
        raise RuntimeError(f"band {old.band} does not reach {start_ratio * FREF / 1e6:.0f} MHz within its VI range")
    print("\n".join(code_lines(codes, start_ratio, stop_ratio)), flush=True)
    print(f"band step: {start_ratio} to {stop_ratio}, band {old.band} to {new.band}, KICK {new.kick} half cycles "
          f"of {'KUP' if new.kick > 0 else 'KDN' if new.kick < 0 else 'neither pin'}; VI starts at {vi:.4f} V",
          flush=True)

    # run the model's step on the same block runs
    predicted = model_step(parameters, codes, start_ratio, stop_ratio)
    print(f"model: relock {predicted.relock * 1e6:.3f} us, highest {predicted.peak / 1e6:.1f} MHz, settled phase "
          f"{predicted.settled * 1e12:.1f} ps", flush=True)

    # run the transistor loop from lock through the step
    print(f"{RUN}: REF at FB's edge, the step at REF edge {STEP_CYCLES}, ending after {SETTLED_CYCLES} cycles "
          f"within {TOLERANCE * 1e12:g} ps or {options.most_cycles} cycles after the step", flush=True)
    log, traces = run_circuit(header, netlist, folder, vdd, old, new, vi, options.most_cycles)
    points, seconds = lockmeasure.run_cost(log)
    offset = lockmeasure.free_offset_pct(lockmeasure.free_period(log), PERIOD)
    print(f"cost: the {RUN} simulated {traces['ref'][0][-1] * 1e9:.1f} ns in {points} time points and "
          f"{seconds:.1f} s of ngspice analysis (wall clock)", flush=True)
    print(f"{RUN}: the ring ran {abs(offset):.3f} % {'slow' if offset > 0 else 'fast'} before the detector started",
          flush=True)
    circuit = circuit_step(traces, vdd)
    settled_run = trailing_inside(circuit.errors) >= SETTLED_CYCLES
    if not settled_run:
        print(f"{RUN}: the phase was not within {TOLERANCE * 1e12:g} ps for {SETTLED_CYCLES} cycles by the cycle "
              "limit", flush=True)

    # every FB edge of both runs
    print(f"{RUN}: edge time_from_step_ns error_ps")
    for number, (time, error) in enumerate(zip(circuit.times, circuit.errors)):
        print(f"{RUN}: {number} {time * 1e9:.3f} {error * 1e12:.1f}")
    write_edges(folder / EDGE_RECORD, circuit, predicted)
    write_traces(folder / TRACE_RECORD, traces, circuit.origin, vdd)
    print("\n".join(comparison_lines(circuit, predicted)), flush=True)

    # draw both runs
    caption = (f"Ratio step {start_ratio} to {stop_ratio} (band {old.band} to {new.band}, KICK {new.kick}) at {corner}\n"
               f"transistors (schematic, extracted front end) and model, signoff sim band_step at {commit[:7]}"
               f"{' with local changes' if 'local' in commit else ''}")
    plot(folder / EDGE_RECORD, folder / TRACE_RECORD, folder / PLOT.name, caption, predicted.peak / 1e6)
    print(f"band step: wrote {folder / PLOT.name}", flush=True)

    # print each figure with the run that made it
    figures = {"relock_us": (circuit.relock * 1e6, predicted.relock * 1e6),
               "peak_mhz": (circuit.peak / 1e6, predicted.peak / 1e6),
               "settled_phase_ps": (circuit.settled * 1e12, predicted.settled * 1e12)}
    for name, (measured, modelled) in figures.items():
        print(f"figure {name} from the {RUN}, and model_{name} from the model's run")
        print(f"{name} = {measured:.6g}")
        print(f"model_{name} = {modelled:.6g}")
    print(f"settled_run = {int(settled_run)}")
    print(f"start_ratio = {start_ratio}")
    print(f"stop_ratio = {stop_ratio}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as error:
        print(f"band step failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        print(run_cost.usage_line(), flush=True)
