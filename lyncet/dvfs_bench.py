"""DVFS bench: the controller in Icarus walking the model loop down and up"""

import argparse
import csv
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import calibrate, characterise, logic_bench, loop_bench, model, run_cost, spice

HIGH = calibrate.RATIO_HIGH
LOW = calibrate.RATIO_LOW

# Locked cycles recorded ahead of the first request
LEAD_CYCLES = 25

# 825 MHz, one step above the range, as a power manager would ask for an overclock
REFUSED_RATIO = HIGH + 1
REFUSED_CYCLES = 2 * calibrate.LOCK_WINDOW

# ngspice runs at once in the block runs; the make target keeps the bench to one core
PROCESSES = 1

HALF_COLUMNS = ("time_s", "frequency_hz", "peak_hz", "vi_v", "vp_v", "band", "ratio", "locked", "refused")
EVENTS = ("locked_high_s", "down_request_s", "down_locked_s", "up_request_s", "up_locked_s", "refused_request_s",
          "end_s")
STEP_KEYS = ("start_s", "end_s", "from_ratio", "to_ratio", "continuation_ref_edges", "continuation_fb_edges",
             "continuation_vi_v")


# Model parameters between the bench and the controller's run

def write_parameters(parameters, path):
    """The model parameters as JSON, every number at full precision."""
    table, pumps = parameters.table, parameters.pumps
    data = {
        "corner": parameters.corner,
        "vi_preset": parameters.vi_preset, "vi_low": parameters.vi_low, "vi_high": parameters.vi_high,
        "table": {"vi": table.vi.tolist(), "vp": table.vp.tolist(), "frequency_hz": table.frequency_hz.tolist()},
        "pumps": {"proportional_a": pumps.proportional_a.tolist(), "integral_a": pumps.integral_a.tolist(),
                  "rp_ohm": pumps.rp_ohm, "cp_f": pumps.cp_f, "ci_f": pumps.ci_f,
                  "reset_delay_s": pumps.reset_delay_s, "offset_s": pumps.offset_s, "leakage_a": pumps.leakage_a},
    }
    Path(path).write_text(json.dumps(data))


def read_parameters(path):
    """Model parameters from write_parameters' JSON; a missing file, key or value raises."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path} does not exist")
    try:
        data = json.loads(path.read_text())
        table = model.TuningTable(data["table"]["vi"], data["table"]["vp"], data["table"]["frequency_hz"])
        pumps = model.Pumps(**{key: data["pumps"][key] for key in (
            "proportional_a", "integral_a", "rp_ohm", "cp_f", "ci_f", "reset_delay_s", "offset_s", "leakage_a")})
        return model.Parameters(table, pumps, vi_preset=float(data["vi_preset"]), vi_low=float(data["vi_low"]),
                                vi_high=float(data["vi_high"]), corner=str(data["corner"]))
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path} does not hold model parameters: {type(error).__name__}: {error}") from None


def block_parameters(header, netlist, folder, vdd, corner):
    """The corner's model parameters from the block runs, one ngspice run at a time."""
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        pumps = characterise.pump_model(characterise.pump_start(header, netlist, folder, vdd, pool).result())
        table = characterise.ring_table(header, netlist, folder, vdd, pool)
    low, high = model.vi_flags(vdd)
    return model.Parameters(table, pumps, vi_preset=pumps.vi_preset_v, vi_low=low, vi_high=high, corner=corner)


# Controller run

def read_record(path):
    """The sequence's record as the controller's run wrote it; a missing, garbled or unfinished record raises."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path} was not written")
    try:
        record = json.loads(path.read_text())
        figures = record["figures"]
        checks = record["checks"]
    except (ValueError, KeyError, TypeError):
        raise RuntimeError(f"{path} is not a record of the sequence") from None
    missed = [f"{check['name']} ({check['detail']})" for check in checks if not check["passed"]]
    if missed or figures.get("complete") is not True:
        raise RuntimeError(f"the sequence did not run to its end: {'; '.join(missed) or 'no end mark'}")
    needed = ["table", "halves", "ref_edges", "fb_edges", "steps", *EVENTS]
    absent = [key for key in needed if key not in figures]
    absent += [f"halves.{name}" for name in HALF_COLUMNS if name not in figures.get("halves", {})]
    absent += [f"step.{key}" for step in figures.get("steps", []) for key in STEP_KEYS if key not in step]
    if absent:
        raise RuntimeError(f"{path} lacks {', '.join(sorted(set(absent)))}")
    lengths = {len(figures["halves"][name]) for name in HALF_COLUMNS}
    if len(lengths) != 1:
        raise RuntimeError(f"{path} has half-cycle columns of unequal length")
    return figures


def run_controller(folder, parameters_path):
    """lyncet_ctrl in Icarus around the model with these parameters, through the whole sequence."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder)
    build = folder / "icarus"
    results = folder / "dvfs_record.json"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=logic_bench.SOURCES, hdl_toplevel="lyncet_ctrl", build_dir=build, timescale=("1ns", "1fs"),
                 always=True, log_file=build / "build.log")
    runner.test(test_module="lyncet.dvfs_tests", hdl_toplevel="lyncet_ctrl", build_dir=build, test_dir=folder,
                extra_env={"LYNCET_PARAMETERS": str(parameters_path), "LYNCET_RESULTS": str(results),
                           "COCOTB_RANDOM_SEED": "1"},
                results_xml=str(folder / "dvfs.xml"), log_file=folder / "dvfs_icarus.log", seed=1)
    return read_record(results)


# Measurements

def walk_steps(steps, start_ratio, stop_ratio):
    """The steps of one walk in order; they must go one ratio at a time from start_ratio to stop_ratio."""
    direction = 1 if stop_ratio > start_ratio else -1
    wanted = [(ratio, ratio + direction) for ratio in range(start_ratio, stop_ratio, direction)]
    walk = [step for step in steps if (step["to_ratio"] - step["from_ratio"]) * direction > 0]
    found = [(step["from_ratio"], step["to_ratio"]) for step in walk]
    if found != wanted:
        raise ValueError(f"the walk from {start_ratio} to {stop_ratio} took the steps {found}")
    return walk


def step_relock(step, ref_edges, fb_edges):
    """Relock time and settled phase of one step, from the sequence's edges inside its window and then its
    continuation's."""
    start, end = step["start_s"], step["end_s"]
    if not end > start:
        raise ValueError(f"the step at {start * 1e6:.3f} us ends at {end * 1e6:.3f} us")
    ref = [time for time in ref_edges if start <= time < end] + list(step["continuation_ref_edges"])
    fb = [time for time in fb_edges if start <= time < end] + list(step["continuation_fb_edges"])
    times, errors = loop_bench.phase_errors(ref, fb)
    return loop_bench.relock_time(times, errors, start)


def highest(times, values, start, end):
    """The largest value of the half cycles that start inside [start, end)."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = values[(times >= start) & (times < end)]
    if inside.size == 0:
        raise ValueError(f"no half cycle between {start * 1e6:.3f} and {end * 1e6:.3f} us")
    if not np.all(np.isfinite(inside)):
        raise ValueError("a frequency in the window is not a finite number")
    return float(inside.max())


def walk_time(request_s, walk, relocks):
    """Seconds from a request until the walk's last step has relocked."""
    if not walk or len(walk) != len(relocks):
        raise ValueError("a walk needs its steps and one relock time a step")
    return walk[-1]["start_s"] + relocks[-1] - request_s


def extremes(values, name):
    """The least and largest of values, which must be finite numbers."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError(f"{name} needs finite values, not {values}")
    return min(values), max(values)


def refusal(halves, start, end, held_ratio):
    """The refused pin at the end of [start, end), the ratio there, and whether lock and the ratio held
    through every half cycle of it."""
    times = np.asarray(halves["time_s"], dtype=float)
    inside = np.nonzero((times >= start) & (times < end))[0]
    if inside.size == 0:
        raise ValueError("no half cycle after the refused request")
    last = inside[-1]
    held = all(int(halves["locked"][i]) == 1 and int(halves["ratio"][i]) == held_ratio for i in inside)
    return int(halves["refused"][last]), int(halves["ratio"][last]), int(held)


def phase_deviation(ref_edges, fb_edges, start, end, settled):
    """Largest distance of FB - REF from the settled phase over [start, end), in seconds."""
    ref = [time for time in ref_edges if start <= time < end]
    fb = [time for time in fb_edges if start <= time < end]
    _, errors = loop_bench.phase_errors(ref, fb)
    return float(np.max(np.abs(errors - settled)))


# Bench

def entries(rows):
    return {row[0]: calibrate.Entry(row[0], *row[1:5], bool(row[5])) for row in rows}


def measure_steps(record, walk, label, table):
    rows = []
    halves = record["halves"]
    for step in walk:
        relock, settled = step_relock(step, record["ref_edges"], record["fb_edges"])
        peak = highest(halves["time_s"], halves["peak_hz"], step["start_s"], step["end_s"])
        old, new = table[step["from_ratio"]], table[step["to_ratio"]]
        change = old.band != new.band
        excess = loop_bench.step_excess_pct(step["from_ratio"], step["to_ratio"], peak)
        row = {"walk": label, "from_ratio": step["from_ratio"], "to_ratio": step["to_ratio"],
               "start_s": step["start_s"], "band_from": old.band, "band_to": new.band,
               "kick": new.kick if change else 0, "relock_s": relock, "settled_phase_s": settled,
               "vi_settled_v": step["continuation_vi_v"], "peak_hz": peak, "excess_pct": excess}
        kind = f"band {old.band} to {new.band}, KICK {new.kick}" if change else "same band"
        print(f"dvfs: step {row['from_ratio']} to {row['to_ratio']} ({kind}): relock {relock * 1e6:.3f} us, "
              f"settled phase {settled * 1e12:+.1f} ps, VI {row['vi_settled_v']:.3f} V, highest {peak / 1e6:.1f} MHz, "
              f"{excess:.1f} % above {max(row['from_ratio'], row['to_ratio']) * model.FREF / 1e6:.0f} MHz", flush=True)
        rows.append(row)
    return rows


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(columns)
        writer.writerows(rows)


def write_outputs(folder, record, rows):
    origin = record["down_request_s"]
    write_csv(folder / "dvfs_steps.csv",
              ["walk", "from_ratio", "to_ratio", "start_us", "band_from", "band_to", "kick", "relock_us",
               "settled_phase_ps", "vi_settled_v", "peak_mhz", "excess_pct"],
              [[row["walk"], row["from_ratio"], row["to_ratio"], f"{(row['start_s'] - origin) * 1e6:.4f}",
                row["band_from"], row["band_to"], row["kick"], f"{row['relock_s'] * 1e6:.4f}",
                f"{row['settled_phase_s'] * 1e12:.2f}", f"{row['vi_settled_v']:.4f}", f"{row['peak_hz'] / 1e6:.2f}",
                f"{row['excess_pct']:.3f}"]
               for row in rows])
    halves = record["halves"]
    write_csv(folder / "dvfs_trace.csv",
              ["time_us", "frequency_mhz", "peak_mhz", "vi_v", "vp_v", "band", "ratio", "locked", "refused"],
              [[f"{(time - origin) * 1e6:.4f}", f"{frequency / 1e6:.3f}", f"{peak / 1e6:.3f}", f"{vi:.5f}",
                f"{vp:+.5f}", band, ratio, locked, refused]
               for time, frequency, peak, vi, vp, band, ratio, locked, refused in zip(*(halves[name] for name in HALF_COLUMNS))])
    times, errors = loop_bench.phase_errors(record["ref_edges"], record["fb_edges"])
    write_csv(folder / "dvfs_phase.csv", ["time_us", "error_ps"],
              [[f"{(time - origin) * 1e6:.4f}", f"{error * 1e12:.3f}"] for time, error in zip(times, errors)])
    write_csv(folder / "dvfs_events.csv", ["event", "time_us"],
              [[name[:-2], f"{(record[name] - origin) * 1e6:.4f}"] for name in EVENTS])


def report(record, folder):
    """Measure the record, write its CSV files and print the figures."""
    table = entries(record["table"])
    down = walk_steps(record["steps"], HIGH, LOW)
    up = walk_steps(record["steps"], LOW, HIGH)
    rows = measure_steps(record, down, "down", table) + measure_steps(record, up, "up", table)
    write_outputs(Path(folder), record, rows)

    # whole walks
    down_time = walk_time(record["down_request_s"], down, [row["relock_s"] for row in rows[:len(down)]])
    up_time = walk_time(record["up_request_s"], up, [row["relock_s"] for row in rows[len(down):]])
    _, relock_worst = extremes([row["relock_s"] for row in rows], "relock")
    vi_min, vi_max = extremes([row["vi_settled_v"] for row in rows], "settled VI")
    halves = record["halves"]
    peak = highest(halves["time_s"], halves["peak_hz"], record["down_request_s"], record["end_s"])
    top = max(rows, key=lambda row: row["peak_hz"])
    worst = max(rows, key=lambda row: row["excess_pct"])
    print(f"dvfs: highest step peak {top['peak_hz'] / 1e6:.1f} MHz in the step {top['from_ratio']} to "
          f"{top['to_ratio']}; largest excess {worst['excess_pct']:.2f} % in the step {worst['from_ratio']} to "
          f"{worst['to_ratio']}", flush=True)

    # refused request at 800 MHz
    refused, ratio, held = refusal(halves, record["refused_request_s"], record["end_s"], HIGH)
    deviation = phase_deviation(record["ref_edges"], record["fb_edges"], record["refused_request_s"],
                                record["end_s"], rows[-1]["settled_phase_s"])
    print(f"dvfs: request for {REFUSED_RATIO} at {HIGH}: refused {refused}, ratio {ratio}, lock held {held}, "
          f"phase within {deviation * 1e12:.2f} ps of settled over {REFUSED_CYCLES} cycles", flush=True)

    figures = [("sequence_us", (down_time + up_time) * 1e6), ("down_us", down_time * 1e6), ("up_us", up_time * 1e6),
               ("down_locked_us", (record["down_locked_s"] - record["down_request_s"]) * 1e6),
               ("up_locked_us", (record["up_locked_s"] - record["up_request_s"]) * 1e6),
               ("relock_worst_us", relock_worst * 1e6), ("peak_mhz", peak / 1e6),
               ("excess_pct", worst["excess_pct"]),
               ("vi_min_v", vi_min), ("vi_max_v", vi_max),
               ("refused", refused), ("refused_ratio", ratio), ("refused_locked", held),
               ("refused_phase_ps", deviation * 1e12)]
    for name, value in figures:
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return dict(figures)


def main(argv=None):
    parser = argparse.ArgumentParser(description="DVFS sequence of one corner: the controller walking the model")
    parser.add_argument("--record", help="measure an earlier run's dvfs_record.json again, without any run")
    options = parser.parse_args(argv)

    if options.record:
        record = read_record(options.record)
        report(record, Path(options.record).parent)
        return

    header, netlist = spice.signoff_files()
    folder, vdd = spice.signoff_run()
    corner = os.environ.get("SIGNOFF_CORNER", "")

    # block runs, then the controller's calibration and the sequence in Icarus
    parameters = block_parameters(header, netlist, folder, vdd, corner)
    path = folder / "dvfs_parameters.json"
    write_parameters(parameters, path)
    print(f"dvfs: lyncet_ctrl in Icarus around the model at {corner}: calibration, walk to {HIGH}, then "
          f"{HIGH} to {LOW} to {HIGH} and a request for {REFUSED_RATIO}", flush=True)
    record = run_controller(folder, path)
    codes = " ".join(f"{row[0]}:{row[1]}/{row[2]}/{row[3]}/{row[4]:+d}" for row in record["table"])
    print(f"dvfs: code table (ratio:band/PCODE/ICODE/KICK) {codes}", flush=True)
    report(record, folder)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"dvfs bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        print(run_cost.usage_line(), flush=True)
