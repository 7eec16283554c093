"""Integral pump bench: charge per pulse, forced windows and the VI preset"""

import re
import sys
from pathlib import Path

import numpy as np

from lyncet.measure import crossings
from lyncet.spice import read_wrdata, signoff_run

NAMES = ["up", "dn", "kup", "kdn", "hold", "pump_current", "supply_current", "vi"]
VI_LEVELS = (0.5, 0.7, 0.85, 1.03, 1.2)

# windows about each event: from LEAD before it starts to a tail after it ends, and the quiet span for the baseline
LEAD = 2e-9
PULSE_TAIL = 34e-9
FORCED_TAIL = 156e-9
QUIET_START = 5e-9

# preset: VI read this long after HOLD rises, against its level just before HOLD falls
PRESET_TIME = 20e-9
PRESET_END_LEAD = 0.5e-9
RELEASE_TIME = 50e-9

PULSE_WIDTHS = 3


def intervals(time, wave, level):
    """(start, end) of every span in which wave is above level; a span still open at the end raises."""
    rises = crossings(time, wave, level, 1)
    falls = crossings(time, wave, level, -1)
    if wave[0] > level:
        raise ValueError("the waveform starts high")
    if rises.size != falls.size or np.any(falls <= rises):
        raise ValueError(f"{rises.size} rising and {falls.size} falling edges do not pair up")
    return list(zip(rises.tolist(), falls.tolist()))


def events(waves, level):
    """Detector and controller events in time order, as (kind, start, end, width).

    kind is "up", "down" or "pair" (UP and DN overlapping) for the detector's pulses, "kup" or "kdn" for the force
    windows. Start and end are the pins' crossings of level, and a pair spans both pulses.
    """
    ups = intervals(*waves["up"], level)
    downs = intervals(*waves["dn"], level)
    found = []
    for start, end in ups:
        partners = [(s, e) for s, e in downs if s < end and e > start]
        if len(partners) > 1:
            raise ValueError(f"the UP pulse at {start * 1e9:.2f} ns overlaps {len(partners)} DN pulses")
        if partners:
            found.append(("pair", min(start, partners[0][0]), max(end, partners[0][1]), end - start))
        else:
            found.append(("up", start, end, end - start))
    for start, end in downs:
        if not any(s < end and e > start for s, e in ups):
            found.append(("down", start, end, end - start))
    for kind, name in (("kup", "kup"), ("kdn", "kdn")):
        found += [(kind, start, end, end - start) for start, end in intervals(*waves[name], level)]
    return sorted(found, key=lambda event: event[1])


def integral(time, value, start, stop):
    """Trapezoidal integral of value over [start, stop], both ends interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"window [{start}, {stop}] lies outside the run [{time[0]}, {time[-1]}]")
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(times, time, value)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2)


def charges(waves, level):
    """Events with the charge each put into VI, less the quiet current: (kind, start, width, charge), and the
    quiet current (into VI positive).

    Each window runs from LEAD before the event to a tail after its end, and must close before the next event.
    """
    time, current = waves["pump_current"]
    found = events(waves, level)
    if not found:
        raise ValueError("the run holds no pulse and no forced window")
    quiet_end = found[0][1] - LEAD
    if quiet_end <= QUIET_START:
        raise ValueError("no quiet span before the first event for the baseline")
    baseline = integral(time, current, QUIET_START, quiet_end) / (quiet_end - QUIET_START)
    result = []
    for index, (kind, start, end, width) in enumerate(found):
        stop = end + (FORCED_TAIL if kind in ("kup", "kdn") else PULSE_TAIL)
        if index + 1 < len(found) and stop > found[index + 1][1] - LEAD:
            raise ValueError(f"the {kind} window at {start * 1e9:.1f} ns runs into the next event")
        charge = integral(time, current, start - LEAD, stop) - baseline * (stop - start + LEAD)
        result.append((kind, start, width, charge))
    return result, baseline


def line(widths, values):
    """Slope and intercept of charge against width by least squares; fewer than two widths raise."""
    widths = np.asarray(widths, dtype=float)
    if widths.size < 2 or np.ptp(widths) <= 0:
        raise ValueError("a charge line needs at least two different widths")
    slope, intercept = np.polyfit(widths, np.asarray(values, dtype=float), 1)
    return float(slope), float(intercept)


def level_figures(waves, level):
    """Figures of one VI level from its run.

    Charges are magnitudes. mismatch_pct compares the down with the up charge at each up pulse's width (lines
    through each side's widths), so a positive value means a down pulse carries more. offset_ps is the net charge
    of the equal pair over the up current, the time the detector must add to DN to cancel it (positive when the
    up side gives more). forced_mismatch_pct compares the KDN with the KUP window.
    """
    found, baseline = charges(waves, level)
    kinds = [event[0] for event in found]
    for kind, least in (("up", PULSE_WIDTHS), ("down", PULSE_WIDTHS), ("pair", 1), ("kup", 1), ("kdn", 1)):
        if kinds.count(kind) < least:
            raise ValueError(f"the run holds {kinds.count(kind)} {kind} events, fewer than {least}")
    ups = [(width, charge) for kind, _, width, charge in found if kind == "up"]
    downs = [(width, -charge) for kind, _, width, charge in found if kind == "down"]
    if min(charge for _, charge in ups) <= 0 or min(charge for _, charge in downs) <= 0:
        raise ValueError("an up pulse took charge from VI or a down pulse gave it: the pulse or sense sign is wrong")
    up_slope, up_intercept = line(*zip(*ups))
    down_slope, down_intercept = line(*zip(*downs))
    rows = []
    for width, up_charge in ups:
        down_charge = down_slope * width + down_intercept
        rows.append((width, up_charge, down_charge, 100 * (down_charge - up_charge) / up_charge))
    pair = [charge for kind, _, _, charge in found if kind == "pair"][0]
    kup = [charge for kind, _, _, charge in found if kind == "kup"][0]
    kdn = -[charge for kind, _, _, charge in found if kind == "kdn"][0]
    if kup <= 0 or kdn <= 0:
        raise ValueError("a forced window moved charge the wrong way")
    return {
        "rows": rows,
        "up_current": up_slope,
        "down_current": down_slope,
        "offset_ps": 1e12 * pair / up_slope,
        "kup_charge": kup,
        "kdn_charge": kdn,
        "forced_mismatch_pct": 100 * (kdn - kup) / kup,
        "leakage": baseline,
    }


def preset_figures(waves, level):
    """VI's distance from its preset 20 ns after HOLD rises, and its step over 50 ns after HOLD falls, in volts."""
    time, vi = waves["vi"]
    spans = intervals(*waves["hold"], level)
    if len(spans) != 1:
        raise ValueError(f"HOLD rose {len(spans)} times, not once")
    rise, fall = spans[0]
    if fall - rise <= PRESET_TIME + PRESET_END_LEAD or fall + RELEASE_TIME > time[-1]:
        raise ValueError("HOLD is too short or the run ends too soon after it")
    preset = float(np.interp(fall - PRESET_END_LEAD, time, vi))
    error = float(np.interp(rise + PRESET_TIME, time, vi)) - preset
    step = float(np.interp(fall + RELEASE_TIME, time, vi)) - preset
    return preset, error, step


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise ValueError("no value to take the worst of")
    return max(values, key=abs)


def quiet_power(waves, vdd, level):
    """Supply power of the pump before its first event, in watts."""
    time, current = waves["supply_current"]
    first = events(waves, level)[0][1] - LEAD
    power = vdd * integral(time, current, QUIET_START, first) / (first - QUIET_START)
    if power <= 0:
        raise ValueError(f"the pump's supply power {power} W is not positive")
    return power


def run_files(folder):
    """The bench's run files by VI level; a level missing from VI_LEVELS raises."""
    found = {}
    for path in Path(folder).glob("pump_i_*"):
        match = re.fullmatch(r"pump_i_([0-9.]+)", path.name)
        if match:
            found[float(match.group(1))] = path
    missing = [level for level in VI_LEVELS if level not in found]
    if missing:
        raise RuntimeError(f"no run file for VI {', '.join(f'{level:g}' for level in missing)} V in {folder}")
    return [found[level] for level in VI_LEVELS]


def main():
    folder, vdd = signoff_run()
    level = vdd / 2
    mismatches, offsets, forced, leakages, errors, steps, powers = [], [], [], [], [], [], []

    # measure each VI level
    print("   VI   width      up    down  mismatch   offset   KUP    KDN  forced  leakage")
    print("    V      ps      fC      fC         %       ps    pC     pC       %       nA")
    for path, vi in zip(run_files(folder), VI_LEVELS):
        print(f"reading {path}", flush=True)
        waves = read_wrdata(path, NAMES)
        held = float(np.median(waves["vi"][1][waves["vi"][0] < events(waves, level)[0][1]]))
        if abs(held - vi) > 1e-3:
            raise RuntimeError(f"{path.name} held VI at {held:.4f} V, not {vi} V")
        figures = level_figures(waves, level)
        for width, up_charge, down_charge, mismatch in figures["rows"]:
            print(f"{vi:5.2f} {width * 1e12:7.1f} {up_charge * 1e15:7.2f} {down_charge * 1e15:7.2f} {mismatch:9.2f}"
                  f" {figures['offset_ps']:8.2f} {figures['kup_charge'] * 1e12:5.3f} {figures['kdn_charge'] * 1e12:6.3f}"
                  f" {figures['forced_mismatch_pct']:7.2f} {figures['leakage'] * 1e9:8.3f}")
            mismatches.append(mismatch)
        offsets.append(figures["offset_ps"])
        forced.append(figures["forced_mismatch_pct"])
        leakages.append(figures["leakage"])
        preset, error, step = preset_figures(waves, level)
        print(f"preset from VI {vi} V: {preset:.4f} V, {error * 1e3:+.2f} mV off after 20 ns, "
              f"{step * 1e3:+.2f} mV 50 ns after release")
        errors.append(error)
        steps.append(step)
        powers.append(quiet_power(waves, vdd, level))

    print(f"pulse_mismatch_pct = {worst(mismatches):.3f}")
    print(f"pulse_offset_ps = {worst(offsets):.3f}")
    print(f"forced_mismatch_pct = {worst(forced):.3f}")
    print(f"leakage_na = {-worst(leakages) * 1e9:.4f}")
    print(f"preset_error_mv = {worst(errors) * 1e3:.3f}")
    print(f"release_step_mv = {worst(steps) * 1e3:.3f}")
    print(f"power_mw = {max(powers) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"pump_i_post failed: {error}", file=sys.stderr)
        sys.exit(1)
