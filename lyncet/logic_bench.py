"""Logic bench: lyncet_ctrl in Icarus around the model loop"""

import json
import math
import os
import sys
import time
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import calibrate, model, run_cost

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "lyncet_ctrl_pkg.sv", ROOT / "rtl" / "lyncet_ctrl.sv"]
CASES_DIR = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "lyncet.limits.toml"

# The divider is held to count right up to 1 GHz, so the ring must stay below it as the loop closes and walks
DIVIDER_LIMIT_HZ = 1e9

# Lock points and calibration windows
LOCK_RANGE_V = (0.5, 1.2)
FLAG_MARGIN_V = 0.05

# Half span of the slopes taken at a lock point
GAIN_STEP_V = 0.01

# Stand-in ring: band 0 spans 740 to 1048 MHz over VI at tt, with the VI slope rising threefold across it
SYNTHETIC_VI = np.linspace(0.45, 1.25, 9)
SYNTHETIC_VP = np.array([-0.3, 0.0, 0.3])
BAND0_HZ = 844e6
BAND_LOAD = 0.14
VI_SLOPE = 0.456
VI_CURVE = 0.372
VP_SLOPE = 1.66

# Corner scales of the stand-in ring
CORNERS = {"tt": 1.0, "ss_hot": 0.85, "ff_cold": 1.2}

# Stand-in pumps at tt for the calibration's own tests: code 0 currents, Rp, Cp and Ci
UNIT_P_A = 107.7e-6
UNIT_I_A = 25.2e-6
RP_OHM = 1600.0
CP_F = 3.3e-12
CI_F = 20e-12

# pump_p's code steps thin and thick in turn, at the 3 and 11 % ends of the spread that the pump gave
# before its unit-leg repair (the order is the case's own, not that pump's)
DRAWN_P_STEPS = (0.11, 0.03) * 7 + (0.11,)


def synthetic_table(scale=1.0, band_scale=None):
    """The stand-in tuning table, times scale; band_scale moves single bands."""
    grid = np.zeros((16, SYNTHETIC_VI.size, SYNTHETIC_VP.size))
    for band in range(16):
        shift = (band_scale or {}).get(band, 1.0)
        for i, vi in enumerate(SYNTHETIC_VI):
            tune = 1 + VI_SLOPE * (vi - 0.85) + VI_CURVE * (vi - 0.85) ** 2
            for j, vp in enumerate(SYNTHETIC_VP):
                grid[band, i, j] = scale * shift * BAND0_HZ / (1 + BAND_LOAD * band) * tune * (1 + VP_SLOPE * vp)
    return model.TuningTable(SYNTHETIC_VI, SYNTHETIC_VP, grid)


def ring_table(corner):
    """The corner's measured table from tests/cases, or the stand-in when it is not there yet."""
    path = CASES_DIR / f"ring_table_{corner}.csv"
    if path.exists():
        return model.TuningTable.read_csv(path), path.name
    return synthetic_table(CORNERS[corner]), "stand-in"


def corner_supply(corner, path=LIMITS):
    """VDD of a corner in volts, from the corners of the locked limits."""
    with open(path, "rb") as source:
        data = tomllib.load(source)
    for entry in data.get("corner", []):
        if entry.get("name") == corner:
            vdd = entry.get("vdd")
            if not isinstance(vdd, (int, float)) or not vdd > 0:
                raise ValueError(f"corner {corner} in {path} has no positive vdd")
            return float(vdd)
    raise ValueError(f"{path} has no corner {corner}")


def pumps(corner, leakage_a=0.0):
    """The corner's recorded pumps from tests/cases, with a case's leakage added to the recorded one."""
    recorded = model.Pumps.read_csv(CASES_DIR / f"pumps_{corner}.csv")
    return replace(recorded, leakage_a=recorded.leakage_a + leakage_a)


def stepped_pumps(pumps, steps):
    """The pumps with pump_p's codes rising from its code 0 current by the given fractional steps."""
    if len(steps) != 15 or not all(0 < step < 1 for step in steps):
        raise ValueError(f"pump_p needs 15 steps between 0 and 1, not {steps}")
    weights = np.cumprod((1.0, *(1 + step for step in steps)))
    return replace(pumps, proportional_a=pumps.proportional_a[0] * weights)


def parameters(corner, leakage_a=0.0, table="", pump_p=""):
    """Model parameters of a case: the corner's ring, pumps, VI preset and VI flags, a named special table, and
    pump_p as recorded or with its drawn steps."""
    charge_pumps = pumps(corner, leakage_a)
    if table == "unreachable":
        ring = synthetic_table(0.7)
    elif table.startswith("hole"):
        ring = hole_table(int(table[4:]))
    elif table.startswith("near_flag"):
        ring = near_flag_table(ring_table(corner)[0], int(table[9:]), NEAR_FLAG_VI, charge_pumps.vi_preset_v)
    else:
        ring, _ = ring_table(corner)
    if pump_p == "drawn":
        charge_pumps = stepped_pumps(charge_pumps, DRAWN_P_STEPS)
    elif pump_p:
        raise ValueError(f"no pump_p variant {pump_p!r}")
    low, high = model.vi_flags(corner_supply(corner))
    return model.Parameters(ring, charge_pumps, vi_preset=charge_pumps.vi_preset_v, vi_low=low, vi_high=high,
                            corner=corner)


# Lock point of the near-flag case: inside 1.14 to 1.19 V, so within 50 mV of VIHI at 1.71 V
NEAR_FLAG_VI = 1.16


def near_flag_table(table, ratio, vi, vi_preset=0.85):
    """The table with the band nearest a ratio at the preset scaled, so the ratio locks in it at vi."""
    target = ratio * model.FREF
    errors = [abs(table.frequency(band, vi_preset) - target) for band in range(table.bands)]
    band = errors.index(min(errors))
    grid = np.array(table.frequency_hz)
    grid[band] *= target / table.frequency(band, vi)
    return model.TuningTable(table.vi, table.vp, grid)


def hole_table(ratio):
    """The stand-in ring with the bands around one ratio's frequency moved apart, so no band reaches it."""
    base = synthetic_table()
    target = ratio * model.FREF
    low, high = base.frequency(0, 0.45) / base.frequency(0, 0.85), base.frequency(0, 1.25) / base.frequency(0, 0.85)
    moved = {}
    for band in range(16):
        centre = base.frequency(band, 0.85)
        if target <= centre < target / low:
            moved[band] = 1.01 * target / low / centre
        elif target / high < centre < target:
            moved[band] = 0.99 * target / high / centre
    return synthetic_table(band_scale=moved)


def pinned_table(table, band, frequency_hz):
    """A table in which one band cannot run slower than frequency_hz through VI, only through VP."""
    vi = np.concatenate(([0.0], table.vi))
    grid = np.zeros((table.bands, vi.size, table.vp.size))
    for b in range(table.bands):
        for j, vp in enumerate(table.vp):
            column = [table.frequency(b, level, vp) for level in vi]
            if b == band:
                floor = frequency_hz * table.frequency(b, 0.85, vp) / table.frequency(b, 0.85, 0.0)
                column = [max(value, floor) if level > 0.45 else floor for value, level in zip(column, vi)]
            grid[b, :, j] = column
    return model.TuningTable(vi, table.vp, grid)


def fractional_code(currents, wanted_a):
    """The code, with a fraction, at which a pump's current reaches wanted_a, on a log scale between codes and
    along the end steps beyond codes 0 and 15."""
    levels = np.log(np.asarray(currents, dtype=float))
    if levels.shape != (16,) or np.any(np.diff(levels) <= 0):
        raise ValueError("a pump needs 16 currents that rise with the code")
    level = math.log(wanted_a)
    index = min(max(int(np.searchsorted(levels, level)) - 1, 0), 14)
    return index + (level - levels[index]) / (levels[index + 1] - levels[index])


def ideal_codes(parameters, entry):
    """PCODE and ICODE as a pair, then KICK and the lock point: the codes that are right at the ratio's lock
    point in its band, with fractions.

    PCODE puts Kvp·Ip·Rp/N on the target ωc. ICODE puts ωz a ratio below the ωc of the PCODE that the
    controller chose, and KICK moves VI from the preset to the lock point at the chosen ICODE. The gains are the
    table's slopes at the lock point, where VP's is the mean of its two sides.
    """
    pumps, ring = parameters.pumps, parameters.table
    lock = ring.lock_vi(entry.band, entry.ratio * model.FREF)
    if not math.isfinite(lock):
        return (math.nan, math.nan), math.nan, lock
    kvi, kvp = ring.gains(entry.band, lock, step=GAIN_STEP_V)
    omega = 2 * math.pi * calibrate.TARGET_FC_HZ
    pcode = fractional_code(pumps.proportional_a, omega * entry.ratio / (kvp * pumps.rp_ohm))
    chosen = kvp * pumps.ip(entry.pcode) * pumps.rp_ohm / entry.ratio
    wanted = chosen ** 2 * entry.ratio / calibrate.TARGET_RATIO_CZ
    icode = fractional_code(pumps.integral_a, wanted * pumps.ci_f / kvi)
    kick = (lock - parameters.vi_preset) * pumps.ci_f / (pumps.ii(entry.icode) * calibrate.HALF)
    return (pcode, icode), kick, lock


def decode_entry(ratio, word):
    """A table entry from the controller's read port: valid, KICK, BAND, PCODE and ICODE from the top."""
    kick = (word >> 12) & 63
    return calibrate.Entry(ratio, (word >> 8) & 15, (word >> 4) & 15, word & 15, kick - 64 if kick >= 32 else kick,
                           bool((word >> 18) & 1))


def calibration_cycles(ratios):
    """A bound on the cycles that start-up and calibration can take: every kick search at its longest."""
    c = calibrate
    longest = c.KICK_UP_LIMIT + c.CENTRE_HALVES
    lead = c.HOLD_CYCLES + c.kick_slot(longest) + c.SETTLE_CYCLES
    band = 5 * (c.SETTLE_CYCLES + c.BAND_WINDOW + 1)
    kicks = 2 * max(c.KICK_UP_LIMIT, c.KICK_DOWN_LIMIT) * (lead + c.KICK_WINDOW + 1)
    gain = 3 * (lead + c.GAIN_WINDOW + 1)
    integral = 3 * c.INTEGRAL_PARTS * (lead + c.INTEGRAL_WINDOW // c.INTEGRAL_PARTS + 1)
    flags = 3 * (c.HOLD_CYCLES + c.FLAG_SLOT + c.read_delay(longest) + c.SETTLE_CYCLES + 1)
    per_ratio = band + kicks + gain + integral + c.PICK_CYCLES + flags
    return c.BIAS_CYCLES + c.DIVIDER_CYCLES + per_ratio * len(ratios) + 64


def r3_worst(search, after, margin):
    """The ratio whose ring after band search comes nearest its limit, the higher of its band-search peak and
    its target, raised by margin; returns the ratio, the room left in Hz, and both peaks."""
    if not after:
        raise ValueError("no ring frequencies after band search")
    worst = None
    for ratio, peak in after.items():
        if ratio not in search:
            raise ValueError(f"ratio {ratio} has no band-search peak")
        room = max(search[ratio], ratio * model.FREF) * (1 + margin) - peak
        if worst is None or room < worst[1]:
            worst = (ratio, room, search[ratio], peak)
    return worst


def lock_bounds(parameters):
    """Lowest and highest VI allowed at a lock point: the lock range, and FLAG_MARGIN_V inside the flags."""
    return (max(LOCK_RANGE_V[0], parameters.vi_low + FLAG_MARGIN_V),
            min(LOCK_RANGE_V[1], parameters.vi_high - FLAG_MARGIN_V))


def r1_misses(parameters, table):
    """Ratios whose band is not the nearest at the preset as the neighbour step weighs it (calibrate.band_error),
    within a count of each band's window (NEIGHBOUR_WEIGHT + 1 counts once weighed), or whose lock VI is out of
    bounds."""
    ring = parameters.table
    low, high = lock_bounds(parameters)
    misses = []
    for entry in table:
        target = entry.ratio * model.FREF
        errors = [calibrate.band_error(ring.frequency(band, parameters.vi_preset), target)
                  for band in range(ring.bands)]
        lock = ring.lock_vi(entry.band, target)
        count = target / calibrate.BAND_WINDOW
        if errors[entry.band] > min(errors) + (calibrate.NEIGHBOUR_WEIGHT + 1) * count or not low <= lock <= high:
            misses.append(f"{entry.ratio}: band {entry.band}, VI at lock {lock:.3f} V")
    return misses


def window_margins(parameters, table, extremes):
    """Each ratio's least distance in volts from its calibration windows' VI to a flag, and the valid ratios
    closer than FLAG_MARGIN_V; extremes maps a ratio to the lowest and highest VI of its windows."""
    margins, misses = {}, []
    for entry in table:
        if entry.ratio not in extremes:
            raise ValueError(f"ratio {entry.ratio} has no calibration window")
        lowest, highest = extremes[entry.ratio]
        if not (math.isfinite(lowest) and math.isfinite(highest) and lowest <= highest):
            raise ValueError(f"ratio {entry.ratio} has no VI range in its windows")
        margins[entry.ratio] = min(lowest - parameters.vi_low, parameters.vi_high - highest)
        if entry.valid and margins[entry.ratio] < FLAG_MARGIN_V:
            misses.append(f"{entry.ratio}: windows {lowest:.3f} to {highest:.3f} V")
    return margins, misses


def p2_misses(parameters, table, kick=True):
    """Ratios whose PCODE, ICODE or KICK is more than one step from its ideal at the lock point, and every
    ratio's codes against their ideals; kick=False leaves KICK out of the judgement."""
    misses, rows = [], []
    for entry in table:
        (pcode, icode), ideal_kick, lock = ideal_codes(parameters, entry)
        text = (f"{entry.ratio}: PCODE {entry.pcode} ({pcode:.2f}), ICODE {entry.icode} ({icode:.2f}), "
                f"KICK {entry.kick:+d} ({ideal_kick:+.2f}), VI at lock {lock:.3f} V")
        rows.append(text)
        off = abs(entry.pcode - pcode) > 1 or abs(entry.icode - icode) > 1
        if off or (kick and abs(entry.kick - ideal_kick) > 1) or not math.isfinite(lock):
            misses.append(text)
    return misses, rows


# Runs: one build of the controller a parameter set, one simulation a case

@dataclass
class Run:
    name: str
    case: str
    corner: str
    ratios: tuple
    checks: str = ""
    twin: bool = False
    leakage_a: float = 0.0
    table: str = ""
    pump_p: str = ""
    hole: int = 0


LEAKAGE_LOW, LEAKAGE_HIGH = 24, 32
RUNS = [
    Run("reset", "reset", "tt", (16, 32)),
    Run("tt", "normal", "tt", (16, 32), checks="r3,p2", twin=True),
    Run("ss_hot", "normal", "ss_hot", (24, 32), checks="r1,r3", twin=True),
    Run("ff_cold", "normal", "ff_cold", (16, 18), checks="r3,p2"),
    Run("t4_drawn_steps", "normal", "tt", (16, 32), checks="p2", pump_p="drawn"),
    Run("unreachable", "unreachable", "tt", (31, 32), table="unreachable", twin=True),
    Run("r2_pinned", "pinned", "tt", (16, 16)),
    *(Run(f"r6_leakage_{sign}{abs(amount)}", "leakage", "ss_hot", (LEAKAGE_LOW, LEAKAGE_HIGH), leakage_a=amount)
      for amount in (22e-9, -22e-9, 67e-9, -67e-9) for sign in ["+" if amount > 0 else "-"]),
    Run("c6_invalid_path", "invalid_path", "tt", (16, 19), table="hole18", hole=18),
    Run("x3_near_flag", "near_flag", "ss_hot", (30, 32), table="near_flag32", twin=True),
]


def c1_phases(table, corner="tt", phases=16, microseconds=3.0):
    """Peak ring frequency from the band change that closes the loop at ratio 16, over evenly spread starting
    phases; calibration ends on a flag read, with the band parked and VI near the last ratio's lock point."""
    parameters_ = calibrate.fast_parameters(parameters(corner))
    last = table[max(entry.ratio for entry in table)]
    start_vi = parameters_.table.lock_vi(last.band, last.ratio * model.FREF)
    if math.isnan(start_vi):
        start_vi = parameters_.vi_preset
    prior = model.Controls(ratio=last.ratio, band=calibrate.BAND_PARK, pcode=calibrate.PCODE_MEASURE,
                           icode=calibrate.ICODE_MEASURE, enable=False)
    entry = calibrate.closing_entry(table)
    closed = model.Controls(ratio=entry.ratio, band=entry.band, pcode=entry.pcode, icode=entry.icode,
                            enable=True)
    peaks = []
    for index in range(phases):
        loop = model.Loop(parameters_, prior, vi=start_vi, phase_error_s=index * model.PERIOD / phases)
        peak = 0.0
        for number, (duration, controls) in enumerate(calibrate.closing_controls(table, prior)):
            seen = loop.advance(duration, controls)
            if number >= 2:
                peak = max(peak, seen.peak_hz)
        for _ in range(int(microseconds * 1e-6 / model.PERIOD)):
            peak = max(peak, loop.cycle(closed).peak_hz)
        peaks.append(peak)
    return peaks


def simulate(run, folder, built):
    from cocotb_tools.runner import get_runner

    low, high = run.ratios
    build = folder / f"build_{low}_{high}"
    runner = built.get(run.ratios)
    if runner is None:
        runner = built[run.ratios] = get_runner("icarus")
        runner.build(sources=SOURCES, hdl_toplevel="lyncet_ctrl", parameters={"CAL_LOW": low, "CAL_HIGH": high},
                     build_dir=build, timescale=("1ns", "1fs"), always=True, log_file=build / "build.log")
    results = folder / f"{run.name}.json"
    results.unlink(missing_ok=True)
    env = {"LYNCET_CASE": run.case, "LYNCET_CORNER": run.corner, "LYNCET_RATIOS": f"{low}-{high}",
           "LYNCET_CHECKS": run.checks, "LYNCET_RESULTS": str(results), "LYNCET_LEAKAGE": repr(run.leakage_a),
           "LYNCET_TABLE": run.table, "LYNCET_PUMP_P": run.pump_p, "LYNCET_HOLE": str(run.hole),
           "COCOTB_RANDOM_SEED": "1"}
    if run.twin:
        env["LYNCET_TWIN"] = "1"
    runner.test(test_module="lyncet.logic_tests", hdl_toplevel="lyncet_ctrl", build_dir=build, test_dir=folder,
                extra_env=env, results_xml=str(folder / f"{run.name}.xml"), log_file=folder / f"{run.name}.log",
                seed=1)
    if not results.exists():
        raise RuntimeError(f"the {run.name} case wrote no results (see {run.name}.log)")
    return json.loads(results.read_text())


def main(arguments):
    strict = "--strict" in arguments
    chosen = {argument for argument in arguments if argument != "--strict"}
    unknown_cases = chosen - {run.name for run in RUNS}
    if unknown_cases:
        print(f"no such case: {', '.join(sorted(unknown_cases))}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    tables = {corner: ring_table(corner)[1] for corner in CORNERS}
    print("ring tables: " + ", ".join(f"{corner} {source}" for corner, source in tables.items()), flush=True)

    failures, unknown, misses, built, walks = 0, None, [], {}, []
    for run in RUNS:
        if chosen and run.name not in chosen:
            continue
        started = time.time()
        print(f"case {run.name}: {run.case} at {run.corner}, ratios {run.ratios[0]} to {run.ratios[1]}", flush=True)
        try:
            records = simulate(run, folder, built)
        except Exception as error:
            print(f"case {run.name} did not run: {error}", file=sys.stderr)
            return 1
        for record in records:
            for check in record["checks"]:
                verdict = "pass" if check["passed"] else "MISS"
                print(f"  {verdict}  {check['name']}  {check['detail']}".rstrip())
                if not check["passed"] and run.case != "reset":
                    failures += 1
                    misses.append(f"{run.name}: {check['name']}")
            for name, value in record["figures"].items():
                if name.endswith("_walk_peak_mhz"):
                    walks.append((run.name, name[:-len("_walk_peak_mhz")], value))
                if isinstance(value, list) and name != "table":
                    for row in value:
                        print(f"  {row}")
                elif name != "table" and value is not None:
                    print(f"  {name} = {value:.3f}" if isinstance(value, float) else f"  {name} = {value}")
            if "table" in record["figures"]:
                (folder / f"{run.name}.table.json").write_text(json.dumps(record["figures"]["table"]))
            if record["unknown_outputs"] is not None:
                unknown = (unknown or 0) + record["unknown_outputs"]
        print(f"  ({time.time() - started:.0f} s)", flush=True)

        # C1 from every starting phase on the model, with the typical table
        if run.name == "tt" and (folder / "tt.table.json").exists():
            rows = json.loads((folder / "tt.table.json").read_text())
            table = calibrate.CodeTable({row[0]: calibrate.Entry(row[0], *row[1:5], bool(row[5])) for row in rows})
            peaks = c1_phases(table)
            worst = max(peaks)
            passed = worst < DIVIDER_LIMIT_HZ
            print(f"  {'pass' if passed else 'MISS'}  C1: ring below 1 GHz closing at 16 from 16 starting phases  "
                  f"peak {worst / 1e6:.1f} MHz from the band change on")
            print(f"  c1_peak_mhz = {worst / 1e6:.3f}")
            if not passed:
                failures += 1
                misses.append("tt: C1 from every starting phase")

    # Walk peaks of every case that walks
    for case, walk, peak in walks:
        print(f"walk peak: {case} {walk} {peak:.1f} MHz")
    if walks:
        print(f"walk_peak_mhz = {max(peak for _, _, peak in walks):.3f}")

    for miss in misses:
        print(f"listed miss: {miss}")
    print(f"failures = {failures}")
    if unknown is not None:
        print(f"unknown_outputs = {unknown}")
    elif not chosen:
        print("the reset case gave no count of unknown outputs", file=sys.stderr)
        return 1
    return 1 if strict and failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    finally:
        print(run_cost.usage_line(), flush=True)
