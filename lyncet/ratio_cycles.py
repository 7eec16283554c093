"""Ten reference cycles at one ratio"""

import argparse
import csv
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import characterise, lock_bench, lockmeasure, model, run_cost, spice
from .loop_bench import RATIOS

FREF = model.FREF
PERIOD = model.PERIOD

# run and judgement
# REF is timed LATE ahead of FB's next edge, and the REF buffers' delay at the corner takes 15 to 140 ps off
# it, so the first error must still clear LEAST_START.
CYCLES = 10
LATE = 300e-12
CORRECTION_CYCLES = 3
LEAST_START = 100e-12
LEAST_CORRECTION = 0.05

RUN = "ten-cycle run"
RECORD = "ratio_cycles.csv"
CYCLE_RECORD = "ratio_cycles_errors.csv"
FIELDS = ["corner", "ratio", "band", "pcode", "icode", "kick", "vi_v", "free_offset_pct", "start_error_ps",
          "tenth_error_ps", "correction_pct", "correction_right", "count_errors", "verdict", "time_points", "cpu_s"]


# Judgement

def fb_periods(times, errors):
    """FB period of each reference cycle, from the REF edge times and the FB-to-REF errors at them."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape or times.size < 2:
        raise ValueError("FB periods need equal records of two or more reference cycles")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise ValueError("REF edge times must be finite and rise strictly")
    if np.any(np.isinf(errors)):
        raise ValueError("the errors hold an infinite time")
    return np.diff(times + errors)


def correction(times, errors, free_period, cycles=CORRECTION_CYCLES, least_start=LEAST_START):
    """Share of the starting error that the loop takes out a cycle over the first cycles, measured on the FB period
    against its free-running value; positive when the period moves the way that removes the error.

    Judging the period rather than the error keeps a preset frequency offset from deciding the sign. A cycle
    without a single FB edge gives nan.
    """
    periods = fb_periods(times, errors)
    if periods.size < cycles:
        raise ValueError(f"{periods.size} FB periods, fewer than the {cycles} that the correction needs")
    if not (math.isfinite(free_period) and free_period > 0):
        raise ValueError(f"the free-running FB period must be a positive time, not {free_period}")
    start = float(errors[0])
    if math.isnan(start):
        return math.nan
    if abs(start) < least_start:
        raise ValueError(f"a starting error of {start * 1e12:.1f} ps is too small to show the sign of the correction")
    return float((free_period - np.mean(periods[:cycles])) / start)


def correction_right(share, least=LEAST_CORRECTION):
    """1 when the loop takes out at least the least share of the starting error a cycle, else 0.

    The floor keeps the few picoseconds of error in the free-running period from deciding the sign.
    """
    return int(bool(share >= least))


def verdict(count_errors, right):
    """1 for a right count in every cycle and a correction of the right sign."""
    return int(count_errors == 0 and right == 1)


# Block runs

def block_parameters(header, netlist, folder, vdd, corner, processes):
    """The corner's model parameters from the pump and ring runs, at most processes ngspice runs at once."""
    if processes < 1:
        raise ValueError(f"at least one ngspice process is needed, not {processes}")
    with ThreadPoolExecutor(max_workers=processes) as pool:
        pumps = characterise.pump_start(header, netlist, folder, vdd, pool)

        # Wait for the pump run when alone, because the ring's speed run starts outside the pool.
        if processes == 1:
            pumps.result()
        table = characterise.ring_table(header, netlist, folder, vdd, pool)
        measured = characterise.pump_model(pumps.result())
        return model.Parameters(table, measured, vi_preset=measured.vi_preset_v, corner=corner)


# Records

def cycle_lines(run):
    periods = list(fb_periods(run["times"], run["errors"]))
    counts = list(run["counts"])
    lines = [f"{RUN}: cycle time_ns error_ps fb_period_ns ring_cycles"]
    for cycle, (time, error) in enumerate(zip(run["times"], run["errors"])):
        period = f"{periods[cycle] * 1e9:.4f}" if cycle < len(periods) else "-"
        count = str(counts[cycle]) if cycle < len(counts) else "-"
        lines.append(f"{RUN}: {cycle} {time * 1e9:.3f} {error * 1e12:.1f} {period} {count}")
    return lines


def write_cycles(folder, run):
    periods = list(fb_periods(run["times"], run["errors"])) + [math.nan]
    counts = list(run["counts"]) + [-1]
    with open(Path(folder) / CYCLE_RECORD, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["cycle", "time_s", "error_s", "fb_period_s", "ring_cycles"])
        for cycle, row in enumerate(zip(run["times"], run["errors"], periods, counts)):
            writer.writerow([cycle, *row])


def write_record(folder, record):
    with open(Path(folder) / RECORD, "w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerow(record)


def read_records(folder):
    """Every run's record under folder, one row a run."""
    paths = sorted(Path(folder).rglob(RECORD))
    if not paths:
        raise RuntimeError(f"no {RECORD} under {folder}")
    records = []
    for path in paths:
        with open(path, newline="") as source:
            rows = list(csv.DictReader(source))
        if len(rows) != 1 or list(rows[0]) != FIELDS or any(value in ("", None) for value in rows[0].values()):
            raise RuntimeError(f"{path} does not hold one whole record")
        try:
            record = {name: (value if name == "corner" else float(value)) for name, value in rows[0].items()}
        except ValueError:
            raise RuntimeError(f"{path} holds a value that is not a number") from None
        records.append(record)
    return records


def summary(records, ratios):
    """A table of the runs in ratio order and the number of misses; a ratio without exactly one run is a miss."""
    lines = ["| Corner | Ratio | Band | PCODE | ICODE | VI (V) | Free-running offset (%) | Count errors | "
             "Start error (ps) | Tenth-cycle error (ps) | Correction (% a cycle) | Sign | Verdict |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    misses = 0
    for ratio in ratios:
        found = [record for record in records if record["ratio"] == ratio]
        if len(found) != 1:
            lines.append(f"| | {ratio} | | | | | | | | | | | {len(found)} runs |")
            misses += 1
            continue
        record = found[0]
        passed = record["verdict"] == 1
        misses += not passed
        lines.append(f"| {record['corner']} | {ratio} | {record['band']:.0f} | {record['pcode']:.0f} | "
                     f"{record['icode']:.0f} | {record['vi_v']:.4f} | {record['free_offset_pct']:+.3f} | "
                     f"{record['count_errors']:.0f} | {record['start_error_ps']:.1f} | "
                     f"{record['tenth_error_ps']:.1f} | {record['correction_pct']:.1f} | "
                     f"{'right' if record['correction_right'] == 1 else 'wrong'} | {'pass' if passed else 'miss'} |")
    extra = sorted({record["ratio"] for record in records} - set(ratios))
    if extra:
        raise RuntimeError(f"runs of ratios {', '.join(f'{ratio:g}' for ratio in extra)} were not asked for")
    return lines, misses


# Command line

def ratio_list(text):
    """Ratios as first-last or a comma list, each from 16 to 32."""
    try:
        if "-" in text:
            first, last = (int(word) for word in text.split("-"))
            ratios = list(range(first, last + 1))
        else:
            ratios = [int(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text} is not a ratio range or list") from None
    if not ratios or any(not RATIOS[0] <= ratio <= RATIOS[-1] for ratio in ratios) or len(set(ratios)) != len(ratios):
        raise argparse.ArgumentTypeError(f"{text} must name distinct ratios from {RATIOS[0]} to {RATIOS[-1]}")
    return ratios


def arguments(argv=None):
    parser = argparse.ArgumentParser(description="Ten reference cycles of the whole transistor loop at one ratio")
    parser.add_argument("--processes", type=int, default=characterise.PROCESSES,
                        help="most ngspice runs at once in the block runs")
    parser.add_argument("--summary", metavar="FOLDER", help="print the table of the records under FOLDER instead")
    parser.add_argument("--ratios", type=ratio_list, default=list(RATIOS), help="ratios the summary expects")
    options = parser.parse_args(argv)
    if options.processes < 1:
        parser.error(f"--processes must be a positive count, not {options.processes}")
    return options


def print_summary(folder, ratios):
    lines, misses = summary(read_records(folder), ratios)
    print("\n".join(lines))
    print(f"ratio cycles: {len(ratios) - misses} of {len(ratios)} ratios pass", flush=True)
    return 1 if misses else 0


def main(argv=None):
    options = arguments(argv)
    if options.summary:
        return print_summary(options.summary, options.ratios)
    header, netlist = spice.signoff_files()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    ratio = lock_bench.whole_number(os.environ.get("SIGNOFF_RATIO", "32"))
    print(f"ratio cycles: corner {corner}, ratio {ratio}, {ratio * FREF / 1e6:.0f} MHz, {CYCLES} reference cycles of "
          "the whole transistor loop", flush=True)

    # take the presets from the block runs and the whole calibration
    parameters = block_parameters(header, netlist, folder, vdd, corner, options.processes)
    _, codes, entry, vi = lock_bench.calibrated_presets(parameters, corner, ratio)
    print("\n".join(lock_bench.code_table_lines(codes, ratio)), flush=True)
    print(f"presets: band {entry.band}, PCODE {entry.pcode}, ICODE {entry.icode} from the table's row for ratio "
          f"{ratio}, VI {vi:.4f} V at the table's lock point", flush=True)

    # run the whole transistor loop from a small lag
    print(f"{RUN}: REF {LATE * 1e12:g} ps ahead of FB, {CYCLES} reference cycles", flush=True)
    run = lock_bench.run_transistors(header, netlist, folder, vdd, ratio, entry, vi, CYCLES, name="ten_cycles",
                                     lead=LATE, title="Lyncet ten reference cycles at one ratio")
    print(f"cost: the {RUN} simulated {run['simulated'] * 1e9:.1f} ns in {run['points']} time points and "
          f"{run['seconds']:.1f} CPU s", flush=True)
    offset = lockmeasure.free_offset_pct(run["free_period"], PERIOD)
    print(f"{RUN}: FB period {run['free_period'] * 1e9:.4f} ns before the detector starts, so the ring runs "
          f"{abs(offset):.3f} % {'slow' if offset > 0 else 'fast'} at the preset codes and VI", flush=True)
    print("\n".join(cycle_lines(run)), flush=True)
    write_cycles(folder, run)

    # judge the count and the correction
    errors = lockmeasure.count_errors(run["counts"], ratio)
    share = correction(run["times"], run["errors"], run["free_period"])
    right = correction_right(share)
    passed = verdict(errors, right)
    start, tenth = float(run["errors"][0]), float(run["errors"][CYCLES])
    print(f"{RUN}: {errors} of {len(run['counts'])} reference cycles miscount {ratio} ring cycles", flush=True)
    print(f"{RUN}: over the first {CORRECTION_CYCLES} cycles the FB period moves {share * 100:.1f} % of the "
          f"{start * 1e12:.1f} ps starting error a cycle against its free-running value, a correction of the "
          f"{'right' if right else 'wrong'} sign (at least {LEAST_CORRECTION * 100:g} %)", flush=True)
    print(f"verdict: ratio {ratio} at {corner}: {'pass' if passed else 'miss'}", flush=True)
    write_record(folder, {
        "corner": corner, "ratio": ratio, "band": entry.band, "pcode": entry.pcode, "icode": entry.icode,
        "kick": entry.kick, "vi_v": f"{vi:.5f}", "free_offset_pct": f"{offset:.5f}",
        "start_error_ps": f"{start * 1e12:.2f}", "tenth_error_ps": f"{tenth * 1e12:.2f}",
        "correction_pct": f"{share * 100:.3f}", "correction_right": right, "count_errors": errors,
        "verdict": passed, "time_points": run["points"], "cpu_s": f"{run['seconds']:.1f}"})

    # print each figure with the run that made it
    figures = {
        "count_errors": (errors, ", every reference cycle"),
        "correction_right": (right, f", FB period over the first {CORRECTION_CYCLES} cycles"),
        "correction_pct": (share * 100, ", share of the starting error taken out a cycle"),
        "start_error_ps": (start * 1e12, ", first REF edge, + when FB is late"),
        "tenth_error_ps": (tenth * 1e12, f", REF edge {CYCLES}"),
        "free_offset_pct": (offset, ", FB period before the detector starts, + when FB is slow"),
        "cycles_right": (passed, ", right count and correction of the right sign")}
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
        print(f"ratio cycles failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        print(run_cost.usage_line(), flush=True)
