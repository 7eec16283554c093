"""Logic bench cases, run by cocotb around lyncet_ctrl"""

import json
import math
import os
from dataclasses import replace

import cocotb
from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

from . import calibrate, logic_bench, model

FEMTO = 1e-15
HALF_FS = round(calibrate.HALF / FEMTO)
FB_WIDTH_FS = 4_000_000
OUTPUTS = ["en", "pfden", "rstb", "fup", "fdn", "kup", "kdn", "hold", "flagm", "pcode", "icode", "band", "divn",
           "divk", "cal_done", "cal_fail", "locked", "refused", "ratio", "read_entry"]
STATE_CAL, STATE_RUN, STATE_STOP = 1, 3, 4
STEP_NEIGHBOUR = 1
LIMIT_HZ = logic_bench.DIVIDER_LIMIT_HZ

# A kick trial may end one step past the target, and the integral windows sit half a nudge above it
R3_MARGIN = 0.05

# The window running at the pin, the one in which VILO rises, and one with it held
LOSS_WINDOWS = 3


def known(handle):
    return handle.value.is_resolvable


class Harness:
    """The model loop closed around the controller, half a reference cycle at a time."""

    def __init__(self, dut, parameters):
        self.dut = dut
        self.pins = calibrate.Pins(calibrate.fast_parameters(parameters))
        self.origin = None
        self.half_index = 0
        self.pending = []
        self.flags = (False, False)
        self.observers = []
        self.unknown = set()
        self.watch_unknown = False
        self.last = None
        self.rising_pins = None
        self.falling_pins = None
        self.written_flags = (False, False)

    async def reset(self):
        dut = self.dut
        dut.clk_ref.value = 0
        dut.rst_n.value = 0
        dut.fb.value = 0
        dut.vilo.value = 0
        dut.vihi.value = 0
        dut.req.value = 0
        dut.ratio_req.value = calibrate.RATIO_LOW
        dut.read_ratio.value = calibrate.RATIO_LOW
        await Timer(1, "ns")
        if self.watch_unknown:
            await ReadOnly()
            self.check_unknown()
            await Timer(1, "ns")
        await Timer(28, "ns")
        dut.rst_n.value = 1
        await Timer(11, "ns")
        self.origin = get_sim_time("fs")

    def check_unknown(self):
        for name in OUTPUTS:
            if not known(getattr(self.dut, name)):
                self.unknown.add(name)

    def controls(self, rising):
        """The pins as the model sees them; each group is read on the edge that can change it."""
        dut = self.dut
        if rising or self.last is None:
            self.rising_pins = (int(dut.band.value), bool(int(dut.pfden.value)), bool(int(dut.rstb.value)))
        if not rising or self.last is None:
            self.falling_pins = (4 * (int(dut.divn.value) + 1) + int(dut.divk.value), int(dut.pcode.value),
                                 int(dut.icode.value))
        force = 1 if int(dut.fup.value) else (-1 if int(dut.fdn.value) else 0)
        kick = 1 if int(dut.kup.value) else (-1 if int(dut.kdn.value) else 0)
        ratio, pcode, icode = self.falling_pins
        band, enable, _ = self.rising_pins
        self.last = model.Controls(ratio=ratio, band=band, pcode=pcode, icode=icode, enable=enable, force=force,
                                   kick=kick, hold=bool(int(dut.hold.value)), flagm=bool(int(dut.flagm.value)))
        return self.last

    async def run(self, cycles, until=None):
        """Run whole reference cycles; until(harness) may end the run early at a rising edge."""
        dut = self.dut
        for _ in range(2 * cycles):
            rising = self.half_index % 2 == 0
            edge = self.origin + self.half_index * HALF_FS
            dut.clk_ref.value = 1 if rising else 0
            await ReadOnly()
            if self.watch_unknown:
                self.check_unknown()
            if rising and until is not None and until(self):
                await Timer(1, "fs")
                return True
            controls = self.controls(rising)
            self.pins.rstb = self.rising_pins[2]
            seen = self.pins.half(controls)
            for observer in self.observers:
                observer(self, controls, seen)
            if self.pins.rstb:
                for time in seen.fb_edges:
                    start = self.origin + round(time / FEMTO)
                    self.pending += [(start, 1), (start + FB_WIDTH_FS, 0)]
                self.pending.sort()
            if self.flags != self.written_flags:
                await Timer(1, "fs")
                dut.vilo.value = int(self.flags[0])
                dut.vihi.value = int(self.flags[1])
                self.written_flags = self.flags
            self.flags = (seen.vilo, seen.vihi)
            end = edge + HALF_FS
            while self.pending and self.pending[0][0] < end:
                when, level = self.pending.pop(0)
                now = get_sim_time("fs")
                await Timer(max(when - now, 1), "fs")
                dut.fb.value = level
            now = get_sim_time("fs")
            await Timer(end - now, "fs")
            self.half_index += 1
        return False

    @property
    def cycle(self):
        return self.half_index // 2

    async def table(self, ratios):
        """The controller's code table through its read port."""
        table = calibrate.CodeTable()
        await Timer(1, "fs")
        for ratio in ratios:
            self.dut.read_ratio.value = ratio
            await Timer(1, "fs")
            await ReadOnly()
            table.entries[ratio] = logic_bench.decode_entry(ratio, int(self.dut.read_entry.value))
            await Timer(1, "fs")
        return table

    async def request(self, ratio):
        """Ask for a ratio: set ratio_req, then toggle req on a later half cycle."""
        await Timer(1, "fs")
        self.dut.ratio_req.value = ratio
        await self.run(1)
        self.dut.req.value = 1 - int(self.dut.req.value)


# Results

class Record:
    def __init__(self, case):
        self.case = case
        self.checks = []
        self.figures = {}
        self.unknown_outputs = None

    def check(self, name, passed, detail=""):
        self.checks.append({"name": name, "passed": bool(passed), "detail": detail})
        cocotb.log.info(f"{self.case}: {name}: {'pass' if passed else 'MISS'} {detail}")

    def as_dict(self):
        return {"case": self.case, "checks": self.checks, "figures": self.figures,
                "unknown_outputs": self.unknown_outputs}


# Calibration bookkeeping from the controller's own state

class CalibrationWatch:
    """Peak ring frequency in each ratio's band search and after it, and the cycle at which each ratio starts."""

    def __init__(self):
        self.search = {}
        self.after = {}
        self.started = {}
        self.book = None

    def __call__(self, harness, controls, seen):
        dut = harness.dut
        if harness.half_index % 2 == 0:
            self.book = None
            if int(dut.state.value) == STATE_CAL:
                self.ratio = int(dut.cal_ratio.value)
                self.started.setdefault(self.ratio, harness.cycle)
                self.book = self.search if int(dut.step.value) <= STEP_NEIGHBOUR else self.after
        if self.book is not None:
            self.book[self.ratio] = max(self.book.get(self.ratio, 0.0), seen.peak_hz)


class WindowWatch:
    """Lowest and highest VI of each ratio over its calibration windows.

    A window counts the FB edges of the REF cycle two before each counting edge, so the VI of that cycle's
    halves is taken.
    """

    def __init__(self):
        self.vi = {}
        self.extremes = {}

    def __call__(self, harness, controls, seen):
        dut, index = harness.dut, harness.half_index
        self.vi[index] = seen.vi
        self.vi.pop(index - 8, None)
        if index % 2 or int(dut.state.value) != STATE_CAL or not int(dut.counting.value):
            return
        ratio = int(dut.cal_ratio.value)
        levels = [self.vi[half] for half in (index - 4, index - 3) if half in self.vi]
        lowest, highest = self.extremes.get(ratio, (math.inf, -math.inf))
        self.extremes[ratio] = (min([lowest, *levels]), max([highest, *levels]))


class PinLog:
    """Every half cycle's pins as the model saw them."""

    def __init__(self):
        self.halves = []

    def __call__(self, harness, controls, seen):
        self.halves.append(controls)


class PeakWatch:
    def __init__(self):
        self.peak = 0.0

    def __call__(self, harness, controls, seen):
        self.peak = max(self.peak, seen.peak_hz)


def calibrated(harness):
    dut = harness.dut
    return int(dut.state.value) not in (0, 1)


def closed(harness):
    dut = harness.dut
    return int(dut.state.value) in (STATE_RUN, STATE_STOP)


async def calibrate_and_close(harness, record, ratios):
    watch = CalibrationWatch()
    windows = WindowWatch()
    pins = PinLog()
    harness.observers += [watch, windows, pins]
    harness.windows = windows
    harness.calibration_pins = pins.halves
    if not await harness.run(logic_bench.calibration_cycles(ratios), until=calibrated):
        record.check("calibration ends", False, f"still calibrating after {harness.cycle} cycles")
        return None, watch
    for observer in (watch, windows, pins):
        harness.observers.remove(observer)
    record.figures["calibration_us"] = harness.cycle * calibrate.PERIOD * 1e6

    # Time of each ratio, from its first band window to the next ratio's
    starts = sorted(watch.started.items())
    ends = [cycle for _, cycle in starts[1:]] + [harness.cycle]
    record.figures["ratio_times"] = ["calibration time by ratio: " + ", ".join(
        f"{ratio} {(end - start) * calibrate.PERIOD * 1e6:.2f} us" for (ratio, start), end in zip(starts, ends))]
    close_peak = PeakWatch()
    harness.observers.append(close_peak)
    await harness.run(calibrate.CLOSE_CYCLES + 4, until=closed)
    table = await harness.table(ratios)
    harness.closing_peak = close_peak
    return table, watch


async def start_calibrated(dut, record):
    """Reset the controller at this run's corner, calibrate its ratios and close the loop; record the table."""
    parameters = corner_parameters()
    ratios = run_ratios()
    harness = Harness(dut, parameters)
    await harness.reset()
    table, watch = await calibrate_and_close(harness, record, ratios)
    if table is not None:
        record.figures["table"] = table.rows()
    return parameters, ratios, harness, table, watch


def table_text(table):
    return " ".join(f"{e.ratio}:{e.band}/{e.pcode}/{e.icode}/{e.kick:+d}{'' if e.valid else '!'}" for e in table)


# Checks on a calibrated table

def check_twin(record, parameters, ratios, table, controller_pins):
    calibration = calibrate.Calibration(parameters, ratios)
    model_pins = []
    half = calibration.pins.half
    calibration.pins.half = lambda controls: (model_pins.append(controls), half(controls))[1]
    twin = calibration.run()
    same = twin.rows() == table.rows()
    record.check("controller and calibrate.py pick the same table", same,
                 "" if same else f"controller {table_text(table)}, calibrate.py {table_text(twin)}")

    # Compare the pins half cycle by half cycle up to the end of calibrate.py's sequence
    cycles = len(model_pins) // 2
    record.figures["twin_cycles"] = cycles
    differ = next((index for index, (ours, theirs) in enumerate(zip(controller_pins, model_pins))
                   if ours != theirs), None)
    if differ is None and len(controller_pins) < len(model_pins):
        differ = len(controller_pins)
    detail = f"{cycles} cycles"
    if differ is not None:
        ours = controller_pins[differ] if differ < len(controller_pins) else "none"
        detail = (f"first difference at cycle {differ // 2}, {'falling' if differ % 2 else 'rising'} half: "
                  f"controller {ours}, calibrate.py {model_pins[differ]}")
    record.check("controller and calibrate.py drive the same pins every half cycle of calibration",
                 differ is None, detail)


def check_r3(record, watch):
    ratio, margin, search, after = logic_bench.r3_worst(watch.search, watch.after, R3_MARGIN)
    record.figures["r3_worst_margin_mhz"] = margin / 1e6
    record.check(f"R3: calibration keeps the ring within {R3_MARGIN:.0%} of its band-search peak or target",
                 margin >= 0, f"least margin {margin / 1e6:.2f} MHz at ratio {ratio} (band search "
                 f"{search / 1e6:.1f} MHz, after {after / 1e6:.1f} MHz)")


def check_r1(record, parameters, table):
    misses = logic_bench.r1_misses(parameters, table)
    low, high = logic_bench.lock_bounds(parameters)
    record.check(f"R1: nearer band kept and VI at lock within {low:.3f} to {high:.3f} V", not misses,
                 "; ".join(misses))


def check_x3(record, parameters, table, windows):
    """Calibration windows of every valid ratio keep their distance from the VI flags."""
    margins, misses = logic_bench.window_margins(parameters, table, windows.extremes)
    valid = {ratio: margin for ratio, margin in margins.items() if table[ratio].valid}
    invalid = [f"{ratio} ({margin * 1e3:.1f} mV)" for ratio, margin in margins.items() if not table[ratio].valid]
    detail = [f"flags {parameters.vi_low:.3f} and {parameters.vi_high:.3f} V"]
    if valid:
        ratio = min(valid, key=valid.get)
        record.figures["x3_window_margin_mv"] = valid[ratio] * 1e3
        detail.append(f"least margin of a valid ratio {valid[ratio] * 1e3:.1f} mV at {ratio}")
    if invalid:
        detail.append(f"invalid {', '.join(invalid)}")
    record.check(f"X3: every window of a valid ratio at least {logic_bench.FLAG_MARGIN_V * 1e3:.0f} mV inside the "
                 f"VI flags", not misses, "; ".join(detail + misses))


def check_p2(record, parameters, table, kick=True):
    misses, rows = logic_bench.p2_misses(parameters, table, kick)
    record.figures["codes_against_ideal"] = rows
    judged = "PCODE, ICODE and KICK" if kick else "PCODE and ICODE"
    record.check(f"P2: {judged} within one step of their ideal at the lock point", not misses, "; ".join(misses))


# Walk and lock

class StepWatch:
    """Rising-edge cycles at which the controller's present ratio moves, and the peak ring frequency."""

    def __init__(self):
        self.steps = []
        self.last = None
        self.peak = 0.0
        self.peak_step = None

    def __call__(self, harness, controls, seen):
        if seen.peak_hz > self.peak:
            self.peak, self.peak_step = seen.peak_hz, self.last
        if harness.half_index % 2:
            return
        ratio = int(harness.dut.ratio.value)
        if self.last is not None and ratio != self.last:
            self.steps.append((harness.cycle, ratio))
        self.last = ratio


def locked(harness):
    return bool(int(harness.dut.locked.value))


async def walk(harness, record, to_ratio, name):
    steps = StepWatch()
    harness.observers.append(steps)
    start = harness.cycle
    origin = int(harness.dut.ratio.value)
    await harness.request(to_ratio)
    count = abs(to_ratio - origin)
    await harness.run(calibrate.WALK_CYCLES * (count + 2) + 8)
    harness.observers.remove(steps)
    direction = 1 if to_ratio > origin else -1
    path = list(range(origin + direction, to_ratio + direction, direction))
    spacings = [later[0] - earlier[0] for earlier, later in zip(steps.steps, steps.steps[1:])]
    reached = int(harness.dut.ratio.value)
    record.check(f"{name}: walk reaches {to_ratio} one ratio a step",
                 reached == to_ratio and [ratio for _, ratio in steps.steps] == path, f"steps {steps.steps}")
    even = bool(steps.steps) and all(spacing == calibrate.WALK_CYCLES for spacing in spacings)
    total = (steps.steps[-1][0] - steps.steps[0][0] + calibrate.WALK_CYCLES) * calibrate.PERIOD if steps.steps else 0
    record.figures[f"{name}_walk_us"] = total * 1e6
    record.figures[f"{name}_walk_peak_mhz"] = steps.peak / 1e6
    record.figures[f"{name}_walk_peak_ratio"] = steps.peak_step
    record.check(f"{name}: steps every {calibrate.WALK_CYCLES} reference cycles", even,
                 f"spacings {sorted(set(spacings))}, walk {total * 1e6:.2f} us from request at cycle {start}")
    record.check(f"{name}: ring below {LIMIT_HZ / 1e9:g} GHz through the walk, where the divider is tested",
                 steps.peak < LIMIT_HZ, f"peak {steps.peak / 1e6:.1f} MHz at the step to {steps.peak_step}")
    lock_bound = (calibrate.LOCK_WINDOWS + 4) * calibrate.LOCK_WINDOW
    got = await harness.run(lock_bound, until=locked)
    record.check(f"{name}: lock declared after the walk", got,
                 f"within {harness.cycle - start} cycles of the request" if got else f"not within {lock_bound}")


# Cases

def corner_parameters():
    return logic_bench.parameters(os.environ["LYNCET_CORNER"], float(os.environ.get("LYNCET_LEAKAGE", "0")),
                                  os.environ.get("LYNCET_TABLE", ""), os.environ.get("LYNCET_PUMP_P", ""))


def run_ratios():
    low, high = (int(value) for value in os.environ["LYNCET_RATIOS"].split("-"))
    return range(low, high + 1)


def save(record):
    path = os.environ["LYNCET_RESULTS"]
    rows = json.loads(open(path).read()) if os.path.exists(path) else []
    rows.append(record.as_dict())
    with open(path, "w") as out:
        json.dump(rows, out, indent=1)


@cocotb.test()
async def logic_case(dut):
    case = os.environ["LYNCET_CASE"]
    record = Record(case)
    try:
        await CASES[case](dut, record)
    except Exception as error:
        record.check("case ran to its end", False, f"{type(error).__name__}: {error}")
        save(record)
        raise
    save(record)


async def reset_case(dut, record):
    harness = Harness(dut, corner_parameters())
    harness.watch_unknown = True
    await harness.reset()
    await harness.run(calibrate.BIAS_CYCLES + calibrate.DIVIDER_CYCLES + 400)
    record.unknown_outputs = len(harness.unknown)
    record.figures["unknown_outputs"] = len(harness.unknown)
    record.check("no unknown output from reset", not harness.unknown, ", ".join(sorted(harness.unknown)))


async def normal_case(dut, record):
    parameters, ratios, harness, table, watch = await start_calibrated(dut, record)
    if table is None:
        return
    record.check("every ratio valid", not table.failed and not int(dut.cal_fail.value), table_text(table))
    if os.environ.get("LYNCET_TWIN"):
        check_twin(record, parameters, ratios, table, harness.calibration_pins)
    checks = os.environ.get("LYNCET_CHECKS", "").split(",")
    if "r3" in checks:
        check_r3(record, watch)
    if "r1" in checks:
        check_r1(record, parameters, table)
    if "p2" in checks:
        check_p2(record, parameters, table)
    check_x3(record, parameters, table, harness.windows)
    if calibrate.RATIO_LOW in ratios:
        await harness.run(int(2e-6 / calibrate.PERIOD))
        peak = harness.closing_peak.peak
        closing = int(dut.ratio.value)
        record.figures["closing_peak_mhz"] = peak / 1e6
        record.check(f"C1: ring below {LIMIT_HZ / 1e9:g} GHz while the loop closes at the lowest valid ratio, "
                     f"{closing}", peak < LIMIT_HZ and int(dut.pfden.value), f"peak {peak / 1e6:.1f} MHz")
        await walk(harness, record, ratios[-1], "C3" if len(ratios) == 17 else "walk")


async def unreachable_case(dut, record):
    parameters, ratios, harness, table, _ = await start_calibrated(dut, record)
    if table is None:
        return
    if os.environ.get("LYNCET_TWIN"):
        check_twin(record, parameters, ratios, table, harness.calibration_pins)
    record.check("calibration fails and raises CAL_FAIL",
                 bool(int(dut.cal_fail.value)) and not table[calibrate.RATIO_HIGH].valid, table_text(table))
    await harness.run(200)
    record.check("the loop stays open", not int(dut.pfden.value) and not int(dut.locked.value))


async def pinned_case(dut, record):
    parameters, ratios, harness, table, _ = await start_calibrated(dut, record)
    if table is None:
        return
    bound = (calibrate.LOCK_WINDOWS + 6) * calibrate.LOCK_WINDOW
    got = await harness.run(bound, until=locked)
    record.check("R2: lock declared on the calibrated ring first", got)
    entry = table[calibrate.RATIO_LOW]
    pinned = logic_bench.pinned_table(parameters.table, entry.band, 1.027 * entry.ratio * model.FREF)
    harness.pins.loop.parameters = replace(harness.pins.loop.parameters,
                                           table=calibrate.fast_parameters(replace(parameters, table=pinned)).table)
    lock_seen = []
    harness.observers.append(lambda h, c, s: lock_seen.append(int(h.dut.locked.value)))

    # VI leaves its range within a window, and the flag must then stay up for a whole window
    await harness.run(LOSS_WINDOWS * calibrate.LOCK_WINDOW)
    dropped = not int(dut.locked.value)
    lock_seen.clear()
    await harness.run(8 * calibrate.LOCK_WINDOW)
    vi = harness.pins.loop.state.vi
    record.figures["pinned_vi_v"] = vi
    record.check(f"R2: lock lost within {LOSS_WINDOWS} windows of the ring pinned 2.7 % fast", dropped)
    record.check("R2: lock not declared again over 8 windows with the ring pinned", dropped and not any(lock_seen),
                 f"VI {vi:.3f} V, VILO {int(dut.vilo.value)}")


async def leakage_case(dut, record):
    parameters, ratios, harness, table, _ = await start_calibrated(dut, record)
    if table is None:
        return
    leakage = float(os.environ["LYNCET_LEAKAGE"])
    record.check(f"R6: every ratio valid with {leakage * 1e9:+.0f} nA more leakage on VI",
                 not table.failed, table_text(table))

    # KICK answers for the leakage in its search, so only the gains are held to their ideal
    check_p2(record, parameters, table, kick=False)


async def invalid_path_case(dut, record):
    hole = int(os.environ["LYNCET_HOLE"])
    parameters, ratios, harness, table, _ = await start_calibrated(dut, record)
    if table is None:
        return
    pattern = all(entry.valid == (entry.ratio != hole) for entry in table)
    record.check(f"C6: ratio {hole} alone invalid, CAL_FAIL raised", pattern and int(dut.cal_fail.value),
                 table_text(table))
    await harness.run(calibrate.WALK_CYCLES)
    await harness.request(ratios[-1])
    await harness.run(3 * calibrate.WALK_CYCLES)
    record.check(f"C6: request for {ratios[-1]} across {hole} refused and reported",
                 int(dut.refused.value) == 1 and int(dut.ratio.value) == calibrate.RATIO_LOW,
                 f"refused {int(dut.refused.value)}, ratio {int(dut.ratio.value)}")
    await walk(harness, record, hole - 1, "C6")
    record.check(f"C6: request for {hole - 1} accepted", int(dut.refused.value) == 0
                 and int(dut.ratio.value) == hole - 1, f"ratio {int(dut.ratio.value)}")


async def near_flag_case(dut, record):
    parameters, ratios, harness, table, _ = await start_calibrated(dut, record)
    if table is None:
        return
    if os.environ.get("LYNCET_TWIN"):
        check_twin(record, parameters, ratios, table, harness.calibration_pins)
    for entry in table:
        record.figures[f"lock_vi_{entry.ratio}_v"] = parameters.table.lock_vi(entry.band, entry.ratio * model.FREF)
    check_x3(record, parameters, table, harness.windows)

    # lock at the closing ratio first
    closing = int(dut.ratio.value)
    bound = (calibrate.LOCK_WINDOWS + 4) * calibrate.LOCK_WINDOW
    got = closed(harness) and int(dut.state.value) == STATE_RUN and await harness.run(bound, until=locked)
    record.check(f"X3: lock declared at the closing ratio, {closing}", got,
                 f"VI {harness.pins.loop.state.vi:.3f} V, {table_text(table)}")
    if not got:
        return

    # the top ratio: walked to and locked when valid, refused with lock held when not
    top = ratios[-1]
    if all(table[ratio].valid for ratio in range(closing, top + 1)):
        await walk(harness, record, top, "X3")
        return
    await harness.request(top)
    await harness.run(3 * calibrate.WALK_CYCLES)
    record.check(f"X3: request for invalid {top} refused with lock held at {closing}",
                 int(dut.refused.value) == 1 and int(dut.ratio.value) == closing and int(dut.locked.value),
                 f"refused {int(dut.refused.value)}, ratio {int(dut.ratio.value)}, locked {int(dut.locked.value)}")


CASES = {
    "reset": reset_case,
    "normal": normal_case,
    "unreachable": unreachable_case,
    "pinned": pinned_case,
    "leakage": leakage_case,
    "invalid_path": invalid_path_case,
    "near_flag": near_flag_case,
}
