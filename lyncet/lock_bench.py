"""Lock bench"""

import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

from . import characterise, run_cost
from . import calibrate as calibration
from . import lockmeasure, measure, model, spice
from .loop_bench import RATIOS

ROOT = Path(__file__).resolve().parent.parent
FREF = model.FREF
PERIOD = model.PERIOD
KIT_CELLS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__conb_1"]

# phase step and the model's run
STEP = 1e-9
MODEL_CYCLES = 250

# timing of the deck
RSTB_TIME = 5e-9
ENABLE_LEAD = 8e-9
REF_DELAY = 0.25e-9
EDGE = 200e-12
TAIL = 3e-9
TRANSISTOR_STEP = 25e-12

TRANSISTOR_VECTORS = ["ref", "fb", "divck", "vi", "vp", "vmid", "idd"]
RUN = "whole transistor run"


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


# Presets

def presets(header, netlist, folder, vdd, corner, ratio):
    """Parameters of the corner, the whole code table, this ratio's entry, and VI at its lock point.

    Every ratio is calibrated in one pass, as the loop bench does, because the calibration carries its state from
    ratio to ratio and a ratio calibrated alone can get other codes.
    """
    return calibrated_presets(characterise.parameters(header, netlist, folder, vdd, corner), corner, ratio)


def calibrated_presets(parameters, corner, ratio):
    """The whole code table from the corner's parameters, this ratio's entry, and VI at its lock point."""
    print(f"calibration: ratios {RATIOS[0]} to {RATIOS[-1]} on the model, as the loop bench calibrates them",
          flush=True)
    codes = calibration.calibrate(parameters, ratios=RATIOS)
    if ratio not in codes.entries:
        raise RuntimeError(f"the code table has no entry for ratio {ratio}")
    entry = codes[ratio]
    if not entry.valid:
        raise RuntimeError(f"calibration marks ratio {ratio} invalid at {corner} (band {entry.band}, PCODE "
                           f"{entry.pcode}, ICODE {entry.icode}), so the loop has no preset")
    vi = parameters.table.lock_vi(entry.band, ratio * FREF)
    if not math.isfinite(vi):
        raise RuntimeError(f"band {entry.band} does not reach {ratio * FREF / 1e6:.0f} MHz within its VI range")
    return parameters, codes, entry, vi


def code_table_lines(codes, ratio):
    """The whole code table, one line a ratio, with the ratio of this run marked."""
    lines = []
    for entry in codes:
        mark = "   <- this run" if entry.ratio == ratio else ""
        lines.append(f"calibration: ratio {entry.ratio}: band {entry.band}, PCODE {entry.pcode}, ICODE {entry.icode}, "
                     f"KICK {entry.kick}, {'valid' if entry.valid else 'invalid'}{mark}")
    if sum(entry.ratio == ratio for entry in codes) != 1:
        raise RuntimeError(f"the code table holds no single row for ratio {ratio}")
    return lines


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


def free_running_vi(table, band, ratio, free_period):
    """VI at which the model's ring runs as fast as the circuit's ran free, ratio cycles in one FB period."""
    if not (math.isfinite(free_period) and free_period > 0):
        raise ValueError(f"the free-running FB period must be positive, not {free_period}")
    vi = table.lock_vi(band, ratio / free_period)
    if not math.isfinite(vi):
        raise RuntimeError(f"band {band} does not reach the free-running {ratio / free_period / 1e6:.2f} MHz within "
                           "the table's VI range, so the model can't start from the circuit's offset")
    return vi


def plan(parameters, controls, vi, most_cycles):
    """The judged window's first cycle and the reference cycles of the run, from the model's residue.

    A plan longer than most_cycles fails, because a longer run would pass the bench's time-out.
    """
    _, errors = model_record(parameters, controls, vi, STEP)
    judged = lockmeasure.residue_cycle(errors)
    cycles = judged + lockmeasure.WINDOW
    if cycles > most_cycles:
        raise RuntimeError(f"the model plans {cycles} reference cycles ({judged} to settle and {lockmeasure.WINDOW} "
                           f"judged), more than the {most_cycles} that the configuration allows")
    return judged, cycles


# Deck

def pin_levels(ratio, entry):
    codes = ratio_codes(ratio) | bits("PCODE", entry.pcode, 4) | bits("ICODE", entry.icode, 4) | bits("BAND", entry.band, 4)
    codes |= {"FUP": 0, "FDN": 0, "KUP": 0, "KDN": 0, "HOLD": 0, "FLAGM": 0, "EN": 1}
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
        "xpll vdd_ip vss ref {EN} pfden rstb {FUP} {FDN} {KUP} {KDN} {HOLD} {FLAGM}".format(**pins),
        "+ {PCODE3} {PCODE2} {PCODE1} {PCODE0}".format(**pins),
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
    """The whole transistor loop. The detector waits until two FB edges give the divider's phase and its
    free-running period, then REF starts lead seconds ahead of the next FB edge and runs for cycles reference cycles.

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

             "* find the divider's phase and free-running period with the detector off",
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


# Run

def run_transistors(header, netlist, folder, vdd, ratio, entry, vi, cycles, name="whole", lead=STEP,
                    title="Lyncet lock bench whole transistor run"):
    """The whole transistor run from FB lead seconds late: per-cycle errors, ring counts, power over the last
    judged window, the free-running FB period and the run's cost."""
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
    span = lockmeasure.WINDOW * PERIOD
    power = measure.average_power(time, traces["idd"][1], vdd, ref[cycles] - span, ref[cycles])
    points, seconds = lockmeasure.run_cost(log)
    return {"times": times, "errors": errors, "counts": counts, "power": power, "points": points,
            "seconds": seconds, "simulated": float(time[-1]), "traces": traces,
            "free_period": lockmeasure.free_period(log)}


def write_records(folder, run, offset_model, table_model):
    with open(folder / "lock_errors.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["time_s", "error_s", "model_error_s", "table_model_error_s"])
        writer.writerows(zip(run["times"], run["errors"], offset_model, table_model))
    with open(folder / "lock_controls.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["time_s", "vi_v", "vp_v", "vmid_v"])
        traces = run["traces"]
        time = traces["vi"][0]
        every = max(1, time.size // 4000)
        writer.writerows(zip(time[::every], traces["vi"][1][::every], traces["vp"][1][::every],
                             traces["vmid"][1][::every]))


def model_errors(parameters, controls, vi, first_error, cycles):
    """The model's per-cycle errors from VI, started so that its first FB error is the circuit's."""
    _, errors = model_record(parameters, controls, vi, model_start(parameters, controls, vi, first_error))
    return errors[:cycles]


def cycle_lines(run, offset_model, table_model):
    lines = [f"{RUN}: cycle time_ns circuit_ps offset_model_ps table_model_ps ring_cycles"]
    counts = [str(count) for count in run["counts"]] + ["-"]
    for cycle, row in enumerate(zip(run["times"], run["errors"], offset_model, table_model, counts)):
        time, error, offset, table, count = row
        lines.append(f"{RUN}: {cycle} {time * 1e9:.3f} {error * 1e12:.1f} {offset * 1e12:.1f} {table * 1e12:.1f} "
                     f"{count}")
    return lines


def whole_number(text):
    """A ratio as signoff passes it, which may be written as 32.0."""
    value = float(text)
    if not value.is_integer():
        raise ValueError(f"the ratio {text} is not a whole number")
    return int(value)


def arguments(argv=None):
    parser = argparse.ArgumentParser(description="Whole transistor loop from a phase step, against the model")
    parser.add_argument("--most-cycles", type=int, required=True,
                        help="most reference cycles that the model may plan for the run; a longer plan fails")
    options = parser.parse_args(argv)
    if options.most_cycles < 1:
        parser.error(f"--most-cycles must be a positive count, not {options.most_cycles}")
    return options


def main(argv=None):
    options = arguments(argv)
    header, netlist = spice.signoff_files()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    ratio = whole_number(os.environ.get("SIGNOFF_RATIO", "32"))
    print(f"lock bench: corner {corner}, ratio {ratio}, {ratio * FREF / 1e6:.0f} MHz, whole transistor loop",
          flush=True)

    # take the presets from the block runs and the whole calibration
    parameters, codes, entry, vi = presets(header, netlist, folder, vdd, corner, ratio)
    print("\n".join(code_table_lines(codes, ratio)), flush=True)
    controls = controls_of(entry, ratio)
    print(f"presets: band {entry.band}, PCODE {entry.pcode}, ICODE {entry.icode} from the table's row for ratio "
          f"{ratio}, VI {vi:.4f} V at the table's lock point", flush=True)
    fc, margin = model.bandwidth_and_margin(parameters, entry.band, entry.pcode, entry.icode, ratio, vi)
    print(f"presets: model gives fc {fc / 1e6:.2f} MHz and phase margin {margin:.1f} deg", flush=True)

    # plan the run's length on the model
    judged, cycles = plan(parameters, controls, vi, options.most_cycles)
    print(f"model: the residue of a {STEP * 1e9:g} ns step stays below {lockmeasure.RESIDUE * 1e12:g} ps from "
          f"cycle {judged}, so the run covers {cycles} reference cycles (at most {options.most_cycles})", flush=True)

    # run the whole transistor loop
    print(f"{RUN}: REF {STEP * 1e9:g} ns ahead of FB, {cycles} reference cycles", flush=True)
    run = run_transistors(header, netlist, folder, vdd, ratio, entry, vi, cycles)
    print(f"cost: the {RUN} simulated {run['simulated'] * 1e9:.1f} ns in {run['points']} time points and "
          f"{run['seconds']:.1f} s of ngspice analysis (wall clock)", flush=True)
    offset = lockmeasure.free_offset_pct(run["free_period"], PERIOD)
    print(f"{RUN}: FB period {run['free_period'] * 1e9:.4f} ns before the detector starts, so the ring runs "
          f"{abs(offset):.3f} % {'slow' if offset > 0 else 'fast'} at the preset codes and VI", flush=True)

    # start the model at the table's lock point and at the circuit's free-running offset
    start = float(run["errors"][0])
    if not start > 0:
        raise RuntimeError(f"the {RUN} starts with FB {start * 1e12:.1f} ps from REF, not late, so the model "
                           "can't start from it")
    vi_free = free_running_vi(parameters.table, entry.band, ratio, run["free_period"])
    print(f"model: VI {vi_free:.4f} V runs the table's ring at the free-running {ratio / run['free_period'] / 1e6:.3f} "
          f"MHz, against {vi:.4f} V at the lock point", flush=True)
    size = run["errors"].size
    table_model = model_errors(parameters, controls, vi, start, size)
    offset_model = model_errors(parameters, controls, vi_free, start, size)
    print("\n".join(cycle_lines(run, offset_model, table_model)))
    write_records(folder, run, offset_model, table_model)

    # judge the window after the model's residue, and compare both models over the run up to its end
    lock = lockmeasure.judge(run["times"], run["errors"], judged)
    end = judged + lockmeasure.WINDOW
    agreement = lockmeasure.agreement_pct(offset_model[:end], run["errors"][:end], start)
    table_agreement = lockmeasure.agreement_pct(table_model[:end], run["errors"][:end], start)
    print(f"{RUN}: judged on cycles {judged} to {end - 1}", flush=True)
    print(f"model from the measured free-running offset: largest difference {agreement:.2f} % of the step", flush=True)
    print(f"model from the table's lock point: largest difference {table_agreement:.2f} % of the step", flush=True)

    # print each figure with the run that made it
    figures = {
        "locked": (lock.locked, ""),
        "static_phase_error_ps": (lock.static_phase_error_ps, ", judged cycles"),
        "settle_us": (lock.settle_us, ""),
        "agreement_pct": (agreement, " against the model started from the run's measured free-running offset"),
        "agreement_table_start_pct": (table_agreement, " against the model started at the table's lock point"),
        "free_offset_pct": (offset, ", FB period before the detector starts, + when FB is slow"),
        "count_errors": (lockmeasure.count_errors(run["counts"], ratio), ", every reference cycle"),
        "power_mw": (run["power"] * 1e3, ", judged cycles")}
    for name, (value, detail) in figures.items():
        print(f"figure {name} from the {RUN}{detail}")
        print(f"{name} = {value:.6g}")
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
    finally:
        print(run_cost.usage_line(), flush=True)
