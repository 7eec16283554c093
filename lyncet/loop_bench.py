"""Loop bench: block characterisation, calibration and the phase-domain model"""

import argparse
import math
import os
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import characterise, model, run_cost, spice

RATIOS = range(16, 33)
RELOCK_WINDOW_S = 100e-12
SETTLE_BEFORE_S = 1.2e-6
RUN_AFTER_S = 5.0e-6
SETTLED_SPAN_S = 0.6e-6
SETTLED_SPREAD_S = 10e-12

# Trim tolerance of the loop: fc within 6 % and wc/wz within 15 % of their targets
TRIM_FC = (0.94, 1.06)
TRIM_RATIO = (0.85, 1.15)

# Temperature drift after calibration, at the corner's process and supply
DRIFT_TEMPERATURES = (-40, 125)


# Lock point and loop figures

def lock_point(table, band, target_hz):
    """VI at which a band runs at the target with VP at VMID, extended along the end slopes beyond the table.

    The ring is cut off at the bottom of VI, where the frequency is flat; the point is then taken on the rising
    part. Returns NaN when the band never reaches the target.
    """
    return table.lock_vi(band, target_hz, extend=True)


def loop_figures(parameters, entry):
    """VI at lock, unity-gain frequency in Hz and phase margin in degrees for one ratio's codes."""
    vi = lock_point(parameters.table, entry.band, entry.ratio * model.FREF)
    if not math.isfinite(vi):
        raise RuntimeError(f"ratio {entry.ratio}: band {entry.band} has no lock point")
    bandwidth, margin = model.bandwidth_and_margin(parameters, entry.band, entry.pcode, entry.icode, entry.ratio,
                                                   float(np.clip(vi, parameters.table.vi[0], parameters.table.vi[-1])))
    return vi, bandwidth, margin


# Relock after a ratio step

def phase_errors(ref_edges, fb_edges, period=model.PERIOD):
    """(REF edge, FB - REF) for every FB edge, paired with its nearest REF edge.

    FB edges more than half a period beyond the first or last REF edge are left out, since their own REF edge lies
    outside the run.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise ValueError("no REF or FB edges")
    fb_edges = fb_edges[(fb_edges >= ref_edges[0] - period / 2) & (fb_edges <= ref_edges[-1] + period / 2)]
    if fb_edges.size == 0:
        raise ValueError("no FB edge near a REF edge")
    nearest = np.abs(fb_edges[:, None] - ref_edges[None, :]).argmin(axis=1)
    return ref_edges[nearest], fb_edges - ref_edges[nearest]


def relock_time(times, errors, start, window=RELOCK_WINDOW_S, span=SETTLED_SPAN_S, spread=SETTLED_SPREAD_S):
    """Seconds from start to the first edge after which every error stays within window of the settled phase.

    The settled phase is the mean error over the last span seconds, which must agree within spread, or the run
    is too short and this raises.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or times.size < 3 or not np.all(np.isfinite(errors)):
        raise ValueError("relock needs matching, finite edge times and errors")
    tail = times >= times[-1] - span
    if np.ptp(errors[tail]) > spread:
        raise RuntimeError(f"the phase has not settled at the end of the run (spread {np.ptp(errors[tail]) * 1e12:.1f} ps)")
    settled = float(np.mean(errors[tail]))
    outside = np.nonzero((np.abs(errors - settled) > window) & (times >= start))[0]
    if outside.size == 0:
        return 0.0, settled
    last = outside[-1]
    if last + 1 >= times.size:
        raise RuntimeError("the phase is still outside the window at the end of the run")
    return float(times[last + 1] - start), settled


def locked_controls(entry):
    return model.Controls(ratio=entry.ratio, band=entry.band, pcode=entry.pcode, icode=entry.icode)


def step_response(parameters, table, entries, start_ratio, stop_ratio, step_controls):
    """Relock time in seconds and the highest ring frequency in Hz for one ratio step, from lock at start_ratio."""
    before, after = entries[start_ratio], entries[stop_ratio]
    vi = lock_point(parameters.table, before.band, start_ratio * model.FREF)
    loop = model.Loop(parameters, locked_controls(before), vi=vi, phase_error_s=0.0)

    # settle at the first ratio; the step's pins start on a REF rising edge
    loop.advance(SETTLE_BEFORE_S, locked_controls(before))
    start = loop.state.time_s
    ref_edges, fb_edges, peak = [], [], 0.0
    for duration, controls in step_controls(table, start_ratio, stop_ratio):
        seen = loop.advance(duration, controls)
        ref_edges += seen.ref_edges
        fb_edges += seen.fb_edges
        peak = max(peak, seen.peak_hz)
    seen = loop.advance(RUN_AFTER_S, locked_controls(after))
    ref_edges += seen.ref_edges
    fb_edges += seen.fb_edges
    peak = max(peak, seen.peak_hz)
    times, errors = phase_errors(ref_edges, fb_edges)
    try:
        relock, _ = relock_time(times, errors, start)
    except RuntimeError as error:
        # a step that has not settled by the end of the run counts as the whole run, which fails the row
        print(f"loop: step {start_ratio} to {stop_ratio} has not relocked in {RUN_AFTER_S * 1e6:g} us: {error}",
              flush=True)
        relock = RUN_AFTER_S
    return relock, peak


def step_excess_pct(start_ratio, stop_ratio, peak_hz):
    """How far a step's highest frequency lies above the higher of its two frequencies, in percent.

    A step whose peak stays at or below the higher frequency has an excess of zero. A peak below the lower
    frequency cannot come from a step that began in lock, so it raises.
    """
    if abs(stop_ratio - start_ratio) != 1 or not all(ratio in RATIOS for ratio in (start_ratio, stop_ratio)):
        raise ValueError(f"{start_ratio} to {stop_ratio} is not a step of one ratio inside {RATIOS.start} to "
                         f"{RATIOS.stop - 1}")
    peak_hz = float(peak_hz)
    higher = max(start_ratio, stop_ratio) * model.FREF
    lower = min(start_ratio, stop_ratio) * model.FREF
    if not (math.isfinite(peak_hz) and peak_hz >= lower):
        raise ValueError(f"a peak of {peak_hz / 1e6:g} MHz lies below both frequencies of the step {start_ratio} to "
                         f"{stop_ratio}")
    return max(peak_hz / higher - 1, 0.0) * 100


def largest_excess(steps):
    """The step with the largest excess, as (start ratio, stop ratio, excess in percent), from
    (start ratio, stop ratio, relock, peak) rows."""
    excesses = [(start, stop, step_excess_pct(start, stop, peak)) for start, stop, _, peak in steps]
    if not excesses:
        raise RuntimeError("no step has a peak")
    return max(excesses, key=lambda row: row[2])


def highest_step(steps):
    """The step with the highest peak, as (start ratio, stop ratio, peak in Hz)."""
    steps = list(steps)
    if not steps:
        raise RuntimeError("no step has a peak")
    peaks = [step[3] for step in steps]
    if not all(math.isfinite(peak) and peak > 0 for peak in peaks):
        raise RuntimeError(f"a step's peak is not a positive number: {peaks}")
    start, stop, _, peak = max(steps, key=lambda step: step[3])
    return start, stop, peak


def flag_margin(rows, vi_low, vi_high):
    """Least distance in volts of any lock point inside the VI flags, with its ratio and the nearer flag.

    rows hold (ratio, vi, fc, margin); a lock point beyond a flag gives a negative distance.
    """
    rows = list(rows)
    if not rows:
        raise RuntimeError("no ratio has a lock point")
    if not (math.isfinite(vi_low) and math.isfinite(vi_high) and vi_low < vi_high):
        raise ValueError(f"VI flags at {vi_low} and {vi_high} V are not a range")
    least = None
    for ratio, vi, _, _ in rows:
        if not math.isfinite(vi):
            raise RuntimeError(f"ratio {ratio} has no lock point")
        for distance, flag in ((vi - vi_low, "VILO"), (vi_high - vi, "VIHI")):
            if least is None or distance < least[1]:
                least = (ratio, distance, flag)
    return least


def traced_calibration(parameters, calibrate, ratios=RATIOS):
    """The code table, calibration's windows and VI at the end of every half cycle, as (time, VI) pairs.

    Kicks start and end on half cycles and leakage moves VI one way between them, so VI's extremes in a window
    fall on these samples.
    """
    calibration = calibrate.Calibration(parameters, ratios=ratios)
    trace = []
    half = calibration.pins.half

    def recorded(controls):
        seen = half(controls)
        trace.append((calibration.pins.loop.state.time_s, seen.vi))
        return seen

    calibration.pins.half = recorded
    return calibration.run(), calibration.measurements, trace


def window_flag_margin(measurements, trace, vi_low, vi_high, skipped=("flags",)):
    """Least distance in volts of VI inside the flags over every counting window, as (ratio, step, distance,
    flag); the flag reads, which kick VI past the windows on purpose, are left out."""
    if not (math.isfinite(vi_low) and math.isfinite(vi_high) and vi_low < vi_high):
        raise ValueError(f"VI flags at {vi_low} and {vi_high} V are not a range")
    times = np.array([time for time, _ in trace], dtype=float)
    levels = np.array([level for _, level in trace], dtype=float)
    least = None
    for window in measurements:
        if window.step in skipped:
            continue
        inside = (times >= window.start_s) & (times <= window.end_s)
        if not np.any(inside) or not np.all(np.isfinite(levels[inside])):
            raise RuntimeError(f"no VI samples in ratio {window.ratio}'s {window.step} window")
        for distance, flag in ((levels[inside].min() - vi_low, "VILO"), (vi_high - levels[inside].max(), "VIHI")):
            if least is None or distance < least[2]:
                least = (window.ratio, window.step, float(distance), flag)
    if least is None:
        raise RuntimeError("calibration counted no window")
    return least


def trimmed(parameters, fc_scale, ratio_scale):
    """Parameters with pump currents moved so that fc scales by fc_scale and wc/wz by ratio_scale.

    fc goes with Ip, and wc/wz with Ip squared over Ii.
    """
    pumps = replace(parameters.pumps,
                    proportional_a=parameters.pumps.proportional_a * fc_scale,
                    integral_a=parameters.pumps.integral_a * fc_scale ** 2 / ratio_scale)
    return replace(parameters, pumps=pumps)


# Bench

def least_margin(rows):
    """Ratio and phase margin of the row with the least margin, from (ratio, vi, fc, margin) rows."""
    rows = list(rows)
    if not rows:
        raise RuntimeError("no ratio has a phase margin")
    margins = [row[3] for row in rows]
    if not all(math.isfinite(margin) for margin in margins):
        raise RuntimeError(f"a phase margin is not a finite number: {margins}")
    ratio, _, _, margin = min(rows, key=lambda row: row[3])
    return ratio, margin


def entries_by_ratio(codes):
    entries = {entry.ratio: entry for entry in codes}
    missing = [ratio for ratio in RATIOS if ratio not in entries]
    if missing:
        raise RuntimeError(f"the code table has no entry for ratios {missing}")
    return entries


def report_ratios(parameters, entries, label=""):
    """VI at lock, bandwidth and phase margin for every ratio, printed as they come."""
    for ratio in RATIOS:
        entry = entries[ratio]
        vi, bandwidth, margin = loop_figures(parameters, entry)
        flag = "" if entry.valid else "  (marked invalid by calibration)"
        print(f"loop{label}: ratio {ratio}: band {entry.band}, PCODE {entry.pcode}, ICODE {entry.icode}, "
              f"KICK {entry.kick}, VI {vi:.3f} V, fc {bandwidth / 1e6:.3f} MHz, PM {margin:.1f} deg{flag}", flush=True)
        yield ratio, vi, bandwidth, margin


def report_steps(parameters, table, entries, step_controls, label=""):
    for start_ratio in RATIOS:
        for stop_ratio in (start_ratio - 1, start_ratio + 1):
            if stop_ratio not in entries or stop_ratio not in RATIOS:
                continue
            relock, peak = step_response(parameters, table, entries, start_ratio, stop_ratio, step_controls)
            change = "band change" if entries[start_ratio].band != entries[stop_ratio].band else "same band"
            print(f"loop{label}: step {start_ratio} to {stop_ratio} ({change}): relock {relock * 1e6:.3f} us, "
                  f"highest {peak / 1e6:.1f} MHz, {step_excess_pct(start_ratio, stop_ratio, peak):.1f} % above "
                  f"{max(start_ratio, stop_ratio) * model.FREF / 1e6:.0f} MHz", flush=True)
            yield start_ratio, stop_ratio, relock, peak


def header_at(header, temperature, folder):
    """A copy of the corner's header with another temperature."""
    text = Path(header).read_text()
    if len(re.findall(r"(?im)^\.temp\s", text)) != 1:
        raise RuntimeError(f"{header} does not set the temperature in exactly one .temp line")
    path = Path(folder) / f"header_{temperature:+d}.spice"
    path.write_text(re.sub(r"(?im)^\.temp\s.*$", f".temp {temperature}", text))
    return path


def temperature_drift(header, netlist, folder, vdd, corner):
    """Calibrate at one end of the temperature range and run at the other with the codes held, both ways."""
    folder = Path(folder)
    sets = {}
    for temperature in DRIFT_TEMPERATURES:
        print(f"loop: block runs at {temperature} C", flush=True)
        place = folder / f"temp_{temperature:+d}"
        sets[temperature] = characterise.parameters(header_at(header, temperature, folder), netlist, place, vdd,
                                                    f"{corner} {temperature} C")
        sets[temperature].table.write_csv(place / "ring_table.csv",
                                          comment=f"generated by lyncet.loop_bench at {corner}, {temperature} C")
    from . import calibrate
    for calibrated, running in (DRIFT_TEMPERATURES, DRIFT_TEMPERATURES[::-1]):
        label = f" calibrated at {calibrated} C, run at {running} C"
        codes = calibrate.calibrate(sets[calibrated], ratios=RATIOS)
        entries = entries_by_ratio(codes)
        rows = list(report_ratios(sets[running], entries, label))
        steps = list(report_steps(sets[running], codes, entries, calibrate.step_controls, label))
        for name, column in (("drift_vi_lock_v", 1), ("drift_bandwidth_mhz", 2), ("drift_phase_margin_deg", 3)):
            for row in rows:
                print(f"{name} = {row[column] / 1e6 if name == 'drift_bandwidth_mhz' else row[column]:.4f}")
        for _, _, relock, _ in steps:
            print(f"drift_relock_us = {relock * 1e6:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop figures of one corner from its block runs and the model")
    parser.add_argument("--no-jitter", action="store_true", help="leave out the jitter estimate")
    parser.add_argument("--trim-corners", action="store_true",
                        help="also run the codes at the corners of the trim tolerance")
    parser.add_argument("--temperature-drift", action="store_true",
                        help="only calibrate at -40 C and run at 125 C with the codes held, and the reverse")
    parser.add_argument("--margin", action="store_true",
                        help="only the block runs, the calibration and the least phase margin over every ratio")
    parser.add_argument("--processes", type=int, default=characterise.PROCESSES,
                        help="ngspice processes at once in the block runs and the noise runs")
    options = parser.parse_args(argv)
    if options.processes < 1:
        parser.error("--processes takes a whole number from 1")

    # keep to the cores that signoff's pool gives this run
    characterise.PROCESSES = options.processes
    from . import noise
    noise.PROCESSES = min(noise.PROCESSES, options.processes)
    from . import calibrate

    header, netlist = spice.signoff_files()
    folder, vdd = spice.signoff_run()
    corner = os.environ.get("SIGNOFF_CORNER", "")

    if options.temperature_drift:
        temperature_drift(header, netlist, folder, vdd, corner)
        return

    # block runs, then the controller's calibration on the model
    parameters = characterise.parameters(header, netlist, folder, vdd, corner)
    parameters.table.write_csv(folder / "ring_table.csv", comment=f"generated by lyncet.loop_bench at {corner}")
    print("loop: calibrating ratios 16 to 32 on the model", flush=True)
    codes, windows, trace = traced_calibration(parameters, calibrate)
    entries = entries_by_ratio(codes)
    invalid = [ratio for ratio in RATIOS if not entries[ratio].valid]
    if invalid:
        print(f"loop: calibration marks ratios {invalid} invalid (CAL_FAIL)", flush=True)
    print(f"invalid_ratios = {len(invalid)}")

    # every ratio
    rows = list(report_ratios(parameters, entries))
    if options.margin:
        ratio, margin = least_margin(rows)
        print(f"loop: least phase margin {margin:.2f} deg, at ratio {ratio}", flush=True)
        print(f"phase_margin_deg = {margin:.4f}")
        return
    for name, column in (("vi_lock_v", 1), ("bandwidth_mhz", 2), ("phase_margin_deg", 3)):
        for row in rows:
            value = row[column] / 1e6 if name == "bandwidth_mhz" else row[column]
            print(f"{name} = {value:.4f}")

    # lock points against pump_i's VI flags
    ratio, distance, flag = flag_margin(rows, parameters.vi_low, parameters.vi_high)
    print(f"loop: VI flags at {parameters.vi_low:.3f} and {parameters.vi_high:.3f} V; the nearest lock point is "
          f"ratio {ratio}'s, {distance * 1e3:.1f} mV inside {flag}", flush=True)
    print(f"vi_flag_margin_mv = {distance * 1e3:.2f}")
    ratio, step, distance, flag = window_flag_margin(windows, trace, parameters.vi_low, parameters.vi_high)
    print(f"loop: the nearest calibration window to a VI flag is ratio {ratio}'s {step} window, "
          f"{distance * 1e3:.1f} mV inside {flag}", flush=True)
    print(f"window_flag_margin_mv = {distance * 1e3:.2f}")

    # every one-ratio step
    steps = list(report_steps(parameters, codes, entries, calibrate.step_controls))
    for _, _, relock, _ in steps:
        print(f"relock_us = {relock * 1e6:.4f}")
    start_ratio, stop_ratio, peak = highest_step(steps)
    print(f"loop: highest output frequency {peak / 1e6:.1f} MHz, in the step {start_ratio} to {stop_ratio}",
          flush=True)
    print(f"step_peak_mhz = {peak / 1e6:.2f}")
    start_ratio, stop_ratio, excess = largest_excess(steps)
    print(f"loop: largest excess {excess:.2f} % above the higher frequency, in the step {start_ratio} to "
          f"{stop_ratio}", flush=True)
    print(f"step_excess_pct = {excess:.3f}")

    # codes at the corners of the trim tolerance
    if options.trim_corners:
        for fc_scale in TRIM_FC:
            for ratio_scale in TRIM_RATIO:
                label = f" trim fc x{fc_scale:.2f} wc/wz x{ratio_scale:.2f}"
                moved = trimmed(parameters, fc_scale, ratio_scale)
                margins = [row[3] for row in report_ratios(moved, entries, label)]
                relocks = [step[2] for step in report_steps(moved, codes, entries, calibrate.step_controls, label)]
                print(f"trim_phase_margin_deg = {min(margins):.3f}")
                print(f"trim_relock_us = {max(relocks) * 1e6:.4f}")

    # random jitter estimate at 800 MHz
    if not options.no_jitter:
        from . import noise
        entry = entries[32]
        budget, shares = noise.jitter_budget(header, netlist, folder, vdd, parameters, entry,
                                             lock_point(parameters.table, entry.band, 32 * model.FREF))
        for source, value in budget.items():
            print(f"loop: jitter estimate from {source}: {value * 1e12:.3f} ps rms (simulated sensitivities and "
                  "device noise, reference ideal)", flush=True)
        for source, value in shares.items():
            print(f"loop: jitter estimate from {source} alone, its noise times the ring's sensitivity to it: "
                  f"{value * 1e12:.3f} ps rms (part of the bias line above, correlation left out)", flush=True)
        print(f"jitter_ps = {math.sqrt(sum(value ** 2 for value in budget.values())) * 1e12:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        print(run_cost.usage_line(), flush=True)
