"""Controller calibration on the phase-domain model"""

import bisect
import math
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import model

PERIOD = model.PERIOD
HALF = PERIOD / 2

# Ratios and divider pins
RATIO_LOW = 16
RATIO_HIGH = 32


def divider_pins(ratio):
    """DIVN and DIVK for a ratio of 4N + K."""
    if not RATIO_LOW <= ratio <= RATIO_HIGH:
        raise ValueError(f"ratio {ratio} is outside {RATIO_LOW} to {RATIO_HIGH}")
    return ratio // 4 - 1, ratio % 4


# Start-up, in reference cycles
BIAS_CYCLES = 128
DIVIDER_CYCLES = 16

# Windows and waits, in reference cycles
SETTLE_CYCLES = 8
BAND_WINDOW = 128
GAIN_WINDOW = 512
KICK_WINDOW = 128
INTEGRAL_WINDOW = 1024
HOLD_CYCLES = 2
KICK_SLOT = 10
NUDGE_HALVES = 4
INTEGRAL_PARTS = 4
CENTRE_HALVES = NUDGE_HALVES // 2
LOCK_WINDOW = 256
LOCK_WINDOWS = 4
WALK_CYCLES = 50

# Kick search limits, in half cycles from the preset
# Upward trials go one half cycle at a time as far as the flag reads would let a ratio stand at ss, -40 C,
# 1.71 V, where pump_i's preset and its ICODE 0 half cycle are least. Downward trials gallop to 8 and halve the
# bracket below 16.
KICK_UP_LIMIT = 23
KICK_DOWN_LIMIT = 15


def kick_slot(kick):
    """Cycles after HOLD that the band stays parked for a kick of that many half cycles: KICK_SLOT, or longer for
    a kick that would not have ended a cycle before the band leaves its park."""
    return max(KICK_SLOT, (abs(kick) + 2) // 2 + 1)


# The detector starts once the closing kick has ended, as a window would start counting
CLOSE_CYCLES = kick_slot(KICK_UP_LIMIT) + 2

# The integral code is picked one bin edge a cycle, with VI held at the preset meanwhile
PICK_CYCLES = 16

# Flag reads: VI is kicked from the preset to the farthest level that a ratio's windows reached, and the flags are
# read with FLAGM high, which moves pump_i's comparators to ladder taps 1.5 units of VDD/36 above VILO and 1.15
# below VIHI (at least 50 mV on the comparators at every corner). A fixed count of ICODE 0 half cycles past the
# window cannot stand in for that margin, since the half cycle runs from 14 mV at ss, -40 C, 1.71 V to 38 mV at
# ff, 125 C, 1.89 V. A reach of up to READ_REACH half cycles has ended at least two cycles before the flags that a
# read decides on were sampled.
FLAG_SLOT = 6
READ_REACH = 17


def read_delay(kick):
    """Cycles by which a read's end moves back behind a reach longer than READ_REACH half cycles."""
    return max(0, (abs(kick) - READ_REACH + 1) // 2)


# The neighbour step weighs a band that runs above the target at the preset by NEIGHBOUR_WEIGHT times its excess and
# one below it by its shortfall. The ring's VI curve flattens towards its foot below the preset, most with slow
# transistors at -40 C, where the foot lies only about 0.1 V under the preset: a lock point well below the preset
# has too little VI gain for ICODE 15 there, while above the preset the curve keeps its slope. The faster band is
# kept only when it lies within a fifth of the band step above the target.
NEIGHBOUR_WEIGHT = 4


def band_error(frequency, target):
    """How far a band running at frequency at the preset lies from the target, as the neighbour step weighs it."""
    return NEIGHBOUR_WEIGHT * (frequency - target) if frequency > target else target - frequency


def slower_kept(fast, slow):
    """Whether the neighbour step keeps the slower of two neighbouring bands, from their counts at the preset: when
    the slower band's shortfall below BAND_WINDOW is less than NEIGHBOUR_WEIGHT times the faster band's excess."""
    return NEIGHBOUR_WEIGHT * fast + slow > (NEIGHBOUR_WEIGHT + 1) * BAND_WINDOW


# Codes held while measuring
BAND_PARK = 15
ICODE_MEASURE = 0
PCODE_MEASURE = 0

# Loop targets
# Both sit off the loop's nominal 1.9 MHz and 4.75. The integral path lifts the crossing about 3.5 % above
# G/(2 pi N) and PCODE's rounding adds up to 3.5 %, so at ss_hot the trim corner of fc x1.06 and wc/wz x0.85 needs
# the lower fc and the higher ratio to keep 55 deg. A ratio above about 4.85 slows the relock at fc x0.94 and
# wc/wz x1.15 to 2 us at tt.
TARGET_FC_HZ = 1.855e6
TARGET_RATIO_CZ = 4.85


# Code weights against code 0, times WEIGHT_ONE: the mean over tt, ss_hot and ff_cold of each code's current
# (forced up and down averaged) in tests/cases/pumps_{corner}.csv, from the ring_table bench's pump runs on the
# schematic of commit 27c0b96
WEIGHT_ONE = 256
PCODE_WEIGHTS = (256, 273, 290, 310, 333, 356, 378, 404, 442, 472, 502, 535, 575, 613, 652, 695)
ICODE_WEIGHTS = (256, 274, 292, 312, 336, 359, 383, 409, 444, 475, 507, 542, 585, 625, 667, 714)


def bin_edges(weights):
    """Geometric means of neighbouring weights, 17 of them: code k lies between edges k and k + 1, and the ends
    lie half a nominal step beyond codes 0 and 15."""
    extended = [weights[0] / model.CODE_STEP, *weights, weights[-1] * model.CODE_STEP]
    return tuple(math.sqrt(low * high) / WEIGHT_ONE for low, high in zip(extended, extended[1:]))


# The proportional count P = A + C - 2B counts 2·D, where D = W·Kvp·I0p·Rp/(N·fref) is the fall of the count with
# FDN at PCODE 0, and code p gives ωc = fref·D·w(p)/W.
PCODE_CENTRE = 2 * math.pi * TARGET_FC_HZ * GAIN_WINDOW / model.FREF
PCODE_EDGES = tuple(round(2 * PCODE_CENTRE / edge) for edge in bin_edges(PCODE_WEIGHTS))

# The integral count Q = A + C - 2B counts 2·W·Gi·(2 T)/(N·fref) at ICODE_MEASURE, and Gi = ωc²·N/4.75 is the
# target. With D·w(p) from the proportional count, Q·u(i) must equal c·(D·w(p))², where c is the count at the
# target ωc over the proportional count there squared; N drops out. The logic forms G = P·weight(p), which is
# 2·WEIGHT_ONE·D·w(p), and compares Q·ICODE_FACTORS[k] with G² >> GAIN_SHIFT for every bin edge k.
ICODE_CENTRE = (2 * INTEGRAL_WINDOW * NUDGE_HALVES * HALF * (2 * math.pi * TARGET_FC_HZ) ** 2
                / (TARGET_RATIO_CZ * model.FREF))
GAIN_SHIFT = 2 * int(math.log2(2 * WEIGHT_ONE))
ICODE_FACTORS = tuple(round(edge * PCODE_CENTRE ** 2 / ICODE_CENTRE) for edge in bin_edges(ICODE_WEIGHTS))


def pick_code(count, edges):
    """The code whose bin holds a count, and whether the count lies inside the bins at all."""
    code = sum(count < edge for edge in edges[1:16])
    return code, edges[16] <= count <= edges[0]


# The logic holds both three-window counts to ten bits before its multiplier
COUNT_LIMIT = 1023


def integral_target(count, pcode):
    """G² >> GAIN_SHIFT, with G the proportional count, held to 0 to COUNT_LIMIT, times the chosen code's
    weight."""
    gain = min(max(int(count), 0), COUNT_LIMIT) * PCODE_WEIGHTS[pcode]
    return (gain * gain) >> GAIN_SHIFT


def pick_icode(count, target):
    """ICODE for an integral count, held to 0 to COUNT_LIMIT, against the target from the proportional count,
    and whether it fits."""
    count = min(max(int(count), 0), COUNT_LIMIT)
    code = sum(count * factor < target for factor in ICODE_FACTORS[1:16])
    return code, count * ICODE_FACTORS[16] >= target and count * ICODE_FACTORS[0] <= target


# Pins after reset
RESET_CONTROLS = model.Controls(ratio=RATIO_LOW, band=BAND_PARK, pcode=PCODE_MEASURE, icode=ICODE_MEASURE,
                                enable=False, force=0, hold=True)


@dataclass
class Entry:
    ratio: int
    band: int
    pcode: int
    icode: int
    kick: int
    valid: bool


@dataclass
class CodeTable:
    entries: dict = field(default_factory=dict)

    def __getitem__(self, ratio):
        return self.entries[ratio]

    def __iter__(self):
        return iter(self.entries[ratio] for ratio in sorted(self.entries))

    @property
    def failed(self):
        return any(not entry.valid for entry in self)

    def rows(self):
        return [(entry.ratio, entry.band, entry.pcode, entry.icode, entry.kick, int(entry.valid)) for entry in self]


@dataclass
class Measurement:
    """What one calibration window saw, kept for the benches' checks."""

    ratio: int
    step: str
    count: int
    start_s: float
    end_s: float


# Fast table lookups

class _CachedTable(model.TuningTable):
    """A tuning table that remembers its lookups; the loop asks for the same point many times an edge."""

    def __post_init__(self):
        super().__post_init__()
        self._memo = {}

    def frequency(self, band, vi, vp=0.0):
        key = (band, vi, vp)
        value = self._memo.get(key)
        if value is None:
            if len(self._memo) > 65536:
                self._memo.clear()
            value = self._memo[key] = super().frequency(band, vi, vp)
        return value


def fast_parameters(parameters):
    """The same parameters with a table that caches its lookups, which gives equal numbers in far less time."""
    table = parameters.table
    if isinstance(table, _CachedTable):
        return parameters
    return replace(parameters, table=_CachedTable(table.vi, table.vp, table.frequency_hz))


# Pins around the model

class Pins:
    """The model loop driven half a reference cycle at a time, as the logic bench drives it from the RTL.

    Posedge m of the controller's clock is at m·40 ns of the loop's time. FB edges reach the controller only
    while RSTB is high, and the flags VILO and VIHI are kept for every half cycle.
    """

    def __init__(self, parameters, controls=RESET_CONTROLS):
        self.loop = model.Loop(parameters, controls)
        self.cycle = 0
        self.fb_edges = []
        self.flags = [(False, False)]
        self.rstb = False
        self.peak_hz = 0.0
        self.peaks = []

    def half(self, controls):
        seen = self.loop.advance(HALF, controls)
        if self.rstb:
            self.fb_edges.extend(seen.fb_edges)
        self.flags.append((seen.vilo, seen.vihi))
        self.peaks.append(seen.peak_hz)
        self.peak_hz = max(self.peak_hz, seen.peak_hz)
        return seen

    def run(self, rise, fall=None):
        self.half(rise)
        self.half(rise if fall is None else fall)
        self.cycle += 1

    def count(self, start, length):
        """FB edges seen by a window that starts counting at posedge start, through the Gray synchroniser."""
        low, high = (start - 2) * PERIOD, (start + length - 2) * PERIOD
        return bisect.bisect_left(self.fb_edges, high) - bisect.bisect_left(self.fb_edges, low)

    def synchronised_flags(self, posedge):
        """VILO and VIHI as the controller reads them at a posedge, through its two flip-flops.

        The decision at a posedge takes the second flip-flop's output from before that edge, which holds the
        levels at the falling edge two and a half cycles earlier.
        """
        return self.flags[2 * posedge - 5]


# Calibration sequence

@dataclass
class _Op:
    band: int
    window: int
    icode: int = ICODE_MEASURE
    hold_cycles: int = None
    kick: int = 0
    slot: int = 0
    park: bool = False
    force: int = 0
    read: bool = False


class Calibration:
    """The controller's start-up and calibration, run on the model loop one reference cycle at a time."""

    def __init__(self, parameters, ratios=range(RATIO_LOW, RATIO_HIGH + 1), progress=None):
        ratios = list(ratios)
        if not ratios or ratios != list(range(ratios[0], ratios[-1] + 1)):
            raise ValueError("the calibrated ratios must be one rising run of whole numbers")
        for ratio in ratios:
            divider_pins(ratio)
        self.ratios = ratios
        self.pins = Pins(fast_parameters(parameters))
        self.ratio = RATIO_LOW
        self.pcode = PCODE_MEASURE
        self.icode = ICODE_MEASURE
        self.band = BAND_PARK
        self.measurements = []
        self.band_search_peak = {}
        self.after_search_peak = {}
        self.progress = progress

    def _controls(self, ratio, pcode, icode, band, hold, force, kick=0, flagm=False):
        return model.Controls(ratio=ratio, band=band, pcode=pcode, icode=icode, enable=False, force=force,
                              kick=kick, hold=hold, flagm=flagm)

    def start_up(self):
        pins = self.pins
        idle = self._controls(self.ratio, self.pcode, self.icode, self.band, True, 0)
        for _ in range(BIAS_CYCLES):
            pins.run(idle)
        pins.rstb = True
        for _ in range(DIVIDER_CYCLES):
            pins.run(idle)

    def op(self, ratio, step, spec):
        """One window with its lead-in: hold, kick, band park and settling, then the count.

        A flag read holds FLAGM high from its first cycle to its last.
        """
        pins = self.pins
        start = pins.cycle
        held = spec.hold_cycles
        lead = (held or 0) + spec.slot + SETTLE_CYCLES
        if spec.read and spec.slot < FLAG_SLOT + read_delay(spec.kick):
            raise ValueError(f"a read of slot {spec.slot} ends before a kick of {spec.kick} half cycles has passed "
                             "the synchronisers")
        direction = 1 if spec.kick > 0 else -1
        for offset in range(lead + spec.window + 1):
            halves = []
            for part in (0, 1):
                new_codes = offset > 0 or part == 1
                codes = (ratio, self.pcode, spec.icode) if new_codes else (self.ratio, self.pcode, self.icode)
                hold = held is None or offset < held
                band = BAND_PARK if spec.park and offset < (held or 0) + spec.slot else spec.band
                index = 2 * (offset - (held or 0)) + part - 1
                kick = direction if spec.kick and 0 <= index < abs(spec.kick) else 0
                halves.append(self._controls(*codes, band, hold, spec.force, kick, spec.read))
            pins.run(*halves)
        self.ratio, self.icode, self.band = ratio, spec.icode, spec.band
        counting = start + lead
        count = pins.count(counting, spec.window)
        self.measurements.append(Measurement(ratio, step, count, (counting - 2) * PERIOD,
                                             (counting + spec.window - 2) * PERIOD))
        return count

    def pause(self, ratio, band, cycles):
        """Cycles with VI held at the preset and the pumps off, the measuring codes and the band kept."""
        held = self._controls(ratio, self.pcode, ICODE_MEASURE, band, True, 0)
        for _ in range(cycles):
            self.pins.run(held)
        self.ratio, self.icode, self.band = ratio, ICODE_MEASURE, band

    def kick_search(self, ratio, step, band, icode, upward, residual):
        """The kick in the search direction whose count comes nearest the target, whether one was found, and the
        largest trial.

        Upward trials go one half cycle at a time, so that no trial takes the ring more than one step past its
        target. Downward trials gallop from one and then halve the bracket. The count at no kick is the band
        search's residual.
        """
        limit = KICK_UP_LIMIT if upward else KICK_DOWN_LIMIT
        low, high, trial, galloping = 0, limit + 1, 1, not upward
        low_count, high_count = residual, residual
        reach = 0
        while True:
            reach = max(reach, trial)
            signed = trial if upward else -trial
            count = self.op(ratio, step, _Op(band, KICK_WINDOW, icode=icode, hold_cycles=HOLD_CYCLES,
                                            kick=signed, slot=kick_slot(signed), park=upward))
            crossed = count >= KICK_WINDOW if upward else count < KICK_WINDOW
            if crossed:
                high, high_count, galloping = trial, count, False
            else:
                low, low_count = trial, count
            if upward:
                done = crossed or trial == limit
                trial += 1
            elif galloping and trial < 8:
                done = False
                trial *= 2
            else:
                galloping = False
                done = high - low <= 1
                trial = (low + high) // 2
            if done:
                nearer = high <= limit and abs(high_count - KICK_WINDOW) < abs(low_count - KICK_WINDOW)
                magnitude = high if nearer else low
                return (magnitude if upward else -magnitude), low < limit, reach

    def gain_window(self, ratio, step, band, kick, force=0):
        """One proportional window from the preset and a kick, with pump_p forced or left off."""
        return self.op(ratio, step, _Op(band, GAIN_WINDOW, hold_cycles=HOLD_CYCLES, kick=kick,
                                        slot=kick_slot(kick), park=kick > 0, force=force))

    def integral_window(self, ratio, step, band, kick):
        """One integral window, counted in parts that each start from the preset and the same kick.

        Leakage onto Ci moves VI by up to 0.37 V over three whole windows, far enough along a curved tuning
        slope to shift ICODE by several codes, so VI is set again before every part.
        """
        part = INTEGRAL_WINDOW // INTEGRAL_PARTS
        return sum(self.op(ratio, step, _Op(band, part, hold_cycles=HOLD_CYCLES, kick=kick, slot=kick_slot(kick),
                                           park=kick > 0))
                   for _ in range(INTEGRAL_PARTS))

    def calibrate_ratio(self, ratio):
        pins = self.pins
        peaks_from = len(pins.peaks)

        # band search, slower bands for a fast ring
        band, counts, kept = 0, {}, False
        for bit in (8, 4, 2, 1):
            trial = band | bit
            counts[trial] = self.op(ratio, "band", _Op(trial, BAND_WINDOW))
            kept = counts[trial] >= BAND_WINDOW
            if kept:
                band = trial

        # keep the last band or its slower neighbour, the faster one only when it lies near the target
        if not (kept and band == 15):
            neighbour = band + 1 if kept else band
            counts[neighbour] = self.op(ratio, "neighbour", _Op(neighbour, BAND_WINDOW))
            if slower_kept(counts[band], counts[band + 1]):
                band = band + 1
        residual = counts[band]
        upward = residual < BAND_WINDOW
        self.band_search_peak[ratio] = max(pins.peaks[peaks_from:])
        peaks_from = len(pins.peaks)

        # kick to the lock point at the measuring code
        first_kick, first_reached, first_reach = self.kick_search(ratio, "kick_measure", band, ICODE_MEASURE,
                                                                  upward, residual)

        # proportional gain at the lock point: FDN holds pump_p on at PCODE 0 in B alone
        centre_a = self.gain_window(ratio, "gain_a", band, first_kick)
        pulled = self.gain_window(ratio, "gain_b", band, first_kick, force=-1)
        centre_c = self.gain_window(ratio, "gain_c", band, first_kick)
        proportional = centre_a + centre_c - 2 * pulled
        pcode, pcode_fits = pick_code(proportional, PCODE_EDGES)

        # integral gain across the lock point: A and C half a nudge above it, B half a nudge below
        centred = first_kick + CENTRE_HALVES
        first = self.integral_window(ratio, "integral_a", band, centred)
        vilo, vihi = pins.synchronised_flags(pins.cycle)
        second = self.integral_window(ratio, "integral_b", band, centred - NUDGE_HALVES)
        third = self.integral_window(ratio, "integral_c", band, centred)
        icode, icode_fits = pick_icode(first + third - 2 * second, integral_target(proportional, pcode))
        self.pause(ratio, band, PICK_CYCLES)

        # kick again at the stored code
        kick, reached, reach = self.kick_search(ratio, "kick", band, icode, upward, residual)

        # flags at the read taps, at the highest and lowest windows at ICODE 0 and at the farthest trial at the
        # stored code
        lowest = min(0, centred - NUDGE_HALVES, 0 if upward else -first_reach)
        reads = [(max(0, centred), ICODE_MEASURE), (lowest, ICODE_MEASURE), (reach if upward else -reach, icode)]
        flagged = False
        for farthest, code in reads:
            self.op(ratio, "flags", _Op(BAND_PARK, 0, icode=code, hold_cycles=HOLD_CYCLES, kick=farthest,
                                        slot=FLAG_SLOT + read_delay(farthest), read=True))
            flagged = flagged or any(pins.synchronised_flags(pins.cycle))
        self.after_search_peak[ratio] = max(pins.peaks[peaks_from:])
        valid = pcode_fits and icode_fits and first_reached and reached and not (vilo or vihi or flagged)
        return Entry(ratio, band, pcode, icode, kick, valid)

    def run(self):
        self.start_up()
        table = CodeTable()
        for ratio in self.ratios:
            table.entries[ratio] = self.calibrate_ratio(ratio)
            if self.progress:
                self.progress(table.entries[ratio])
        return table


def calibrate(parameters, ratios=range(RATIO_LOW, RATIO_HIGH + 1)):
    """The code table that the controller's calibration finds on the model loop."""
    return Calibration(parameters, ratios).run()


# Ratio steps in closed loop

def _locked(entry):
    return model.Controls(ratio=entry.ratio, band=entry.band, pcode=entry.pcode, icode=entry.icode, enable=True)


def step_controls(table, from_ratio, to_ratio):
    """The pins from one REF rising edge through a step of one ratio, before plain locked controls follow.

    DIVN, DIVK, PCODE and ICODE change on the falling edge and BAND on the next rising edge. A band change holds
    VI at its preset for that half cycle and then runs the integral pump for KICK half cycles.
    """
    if abs(to_ratio - from_ratio) != 1:
        raise ValueError(f"a step goes to a neighbouring ratio, not from {from_ratio} to {to_ratio}")
    old, new = table[from_ratio], table[to_ratio]
    before = _locked(old)
    codes = replace(before, ratio=new.ratio, pcode=new.pcode, icode=new.icode)
    steps = [(HALF, before), (HALF, codes)]
    if new.band != old.band:
        steps.append((HALF, replace(codes, band=new.band, hold=True)))
        if new.kick:
            steps.append((abs(new.kick) * HALF, replace(codes, band=new.band, kick=1 if new.kick > 0 else -1)))
    return steps


def closing_entry(table):
    """The lowest valid ratio, where the loop closes after calibration, or None."""
    return next((entry for entry in table if entry.valid), None)


def closing_controls(table, last):
    """The pins from the rising edge that ends calibration until the detector is enabled at the lowest valid ratio.

    last holds the pins of calibration's final cycle. The codes change one and a half cycles on, the band one
    cycle later, and the detector is enabled two cycles after the closing kick's slot from the rising edge.
    """
    entry = closing_entry(table)
    if entry is None:
        raise ValueError("no valid ratio to close the loop at")
    open_loop = replace(last, force=0, kick=0, hold=False, enable=False)
    codes = replace(open_loop, ratio=entry.ratio, pcode=entry.pcode, icode=entry.icode)
    steps = [(PERIOD + HALF, open_loop), (HALF, codes), (HALF, replace(codes, band=entry.band, hold=True))]
    if entry.kick:
        steps.append((abs(entry.kick) * HALF, replace(codes, band=entry.band, kick=1 if entry.kick > 0 else -1)))
    used = sum(duration for duration, _ in steps)
    steps.append(((kick_slot(entry.kick) + 2) * PERIOD - used, replace(codes, band=entry.band)))
    return steps


# SystemVerilog package

def packed(name, values, width=11):
    """A packed SystemVerilog constant of unsigned fields, element 0 in the lowest bits."""
    if any(not 0 <= value < 2 ** width for value in values):
        raise ValueError(f"{name} does not fit {width} bits: {values}")
    fields = ", ".join(f"{width}'d{value}" for value in reversed(values))
    return f"  localparam logic [{width * len(values) - 1}:0] {name} = {{{fields}}};"


def package_text():
    """The controller's shared constants as a SystemVerilog package."""
    lines = ["// Lyncet controller constants, generated by `python3 -m lyncet.calibrate --package`", "",
             "package lyncet_ctrl_pkg;", ""]
    named = [("RATIO_LOW", RATIO_LOW), ("RATIO_HIGH", RATIO_HIGH), ("BIAS_CYCLES", BIAS_CYCLES),
             ("DIVIDER_CYCLES", DIVIDER_CYCLES), ("SETTLE_CYCLES", SETTLE_CYCLES), ("BAND_WINDOW", BAND_WINDOW),
             ("GAIN_WINDOW", GAIN_WINDOW), ("KICK_WINDOW", KICK_WINDOW), ("INTEGRAL_WINDOW", INTEGRAL_WINDOW),
             ("HOLD_CYCLES", HOLD_CYCLES), ("KICK_SLOT", KICK_SLOT),
             ("NUDGE_HALVES", NUDGE_HALVES), ("CENTRE_HALVES", CENTRE_HALVES),
             ("INTEGRAL_PARTS", INTEGRAL_PARTS), ("LOCK_WINDOW", LOCK_WINDOW), ("LOCK_WINDOWS", LOCK_WINDOWS),
             ("WALK_CYCLES", WALK_CYCLES), ("NEIGHBOUR_WEIGHT", NEIGHBOUR_WEIGHT), ("BAND_PARK", BAND_PARK),
             ("ICODE_MEASURE", ICODE_MEASURE),
             ("PCODE_MEASURE", PCODE_MEASURE), ("KICK_UP_LIMIT", KICK_UP_LIMIT),
             ("KICK_DOWN_LIMIT", KICK_DOWN_LIMIT), ("WEIGHT_ONE", WEIGHT_ONE), ("FLAG_SLOT", FLAG_SLOT),
             ("READ_REACH", READ_REACH), ("PICK_CYCLES", PICK_CYCLES)]
    for name, value in named:
        lines.append(f"  localparam int {name} = {value};")
    lines.append("")
    lines.append(f"  localparam int GAIN_SHIFT = {GAIN_SHIFT};")
    lines.append("")
    lines.append("  // proportional count edges of the 16 PCODE bins, code k between edges k and k + 1")
    lines.append(packed("PCODE_EDGES", PCODE_EDGES))
    lines.append("  // PCODE weights against code 0, times WEIGHT_ONE")
    lines.append(packed("PCODE_WEIGHTS", PCODE_WEIGHTS))
    lines.append("  // integral count factors of the 16 ICODE bins, compared with G squared")
    lines.append(packed("ICODE_FACTORS", ICODE_FACTORS))
    lines += ["", "endpackage", ""]
    return "\n".join(lines)


PACKAGE = Path(__file__).resolve().parent.parent / "rtl" / "lyncet_ctrl_pkg.sv"


def main(arguments):
    if arguments == ["--package"]:
        PACKAGE.parent.mkdir(exist_ok=True)
        PACKAGE.write_text(package_text())
        print(f"wrote {PACKAGE}")
        return 0
    print("usage: python3 -m lyncet.calibrate --package", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
