"""Phase-domain model of the Lyncet loop"""

import bisect
import csv
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

FREF = 25e6
PERIOD = 1 / FREF
CODE_STEP = 1.074
BANDS = 16

# pump_i's ladder sets VILO and VIHI at 9/36 and 25/36 of VDD, and FLAGM moves the comparators to read taps 1.5
# ladder units above VILO and 1.15 below VIHI. The low tap lies further in because the VILO comparator's trip
# rises less than its reference at ff and 125 C.
VILO_SHARE = 9 / 36
VIHI_SHARE = 25 / 36
READ_TAP_LOW_UNITS = 1.5
READ_TAP_HIGH_UNITS = 1.15


def vi_flags(vdd):
    """VI levels in volts below which VILO and above which VIHI rise, at a supply of vdd volts."""
    vdd = float(vdd)
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"the supply must be a positive number of volts, not {vdd}")
    return VILO_SHARE * vdd, VIHI_SHARE * vdd


# Ring tuning table

def hermite_slopes(points, values):
    """Node slopes of a monotone cubic Hermite curve through the values.

    Each slope is the parabola's through the node and its neighbours, so a quadratic is followed exactly. It is
    zero where the values turn and held to three times the smaller neighbouring secant, so no segment overshoots.
    """
    widths = [high - low for low, high in zip(points, points[1:])]
    secants = [(values[k + 1] - values[k]) / widths[k] for k in range(len(widths))]
    if len(secants) == 1:
        return [secants[0], secants[0]]
    slopes = []
    for k in range(len(points)):
        if k == 0:
            parabola = ((2 * widths[0] + widths[1]) * secants[0] - widths[0] * secants[1]) / (widths[0] + widths[1])
            sides = (secants[0],)
        elif k == len(points) - 1:
            parabola = (((2 * widths[-1] + widths[-2]) * secants[-1] - widths[-1] * secants[-2])
                        / (widths[-1] + widths[-2]))
            sides = (secants[-1],)
        else:
            parabola = ((widths[k] * secants[k - 1] + widths[k - 1] * secants[k]) / (widths[k - 1] + widths[k]))
            sides = (secants[k - 1], secants[k])
        if any(side == 0 or (side > 0) != (parabola > 0) for side in sides):
            slopes.append(0.0)
        else:
            bound = 3 * min(abs(side) for side in sides)
            slopes.append(max(-bound, min(bound, parabola)))
    return slopes


@dataclass
class TuningTable:
    """Ring frequency over BAND, VI and VP - VMID, measured by the ring's block runs at one corner.

    frequency_hz has the shape (bands, vi points, vp points). Along VI each column is followed by a monotone cubic
    Hermite curve, because the ring's VI slope bends between the 0.1 V points; along VP the table is interpolated
    linearly. Beyond its VI ends the table is extended along the end slopes of the curves.
    """

    vi: np.ndarray
    vp: np.ndarray
    frequency_hz: np.ndarray

    def __post_init__(self):
        self.vi = np.asarray(self.vi, dtype=float)
        self.vp = np.asarray(self.vp, dtype=float)
        self.frequency_hz = np.asarray(self.frequency_hz, dtype=float)
        if self.vi.ndim != 1 or self.vi.size < 2 or np.any(np.diff(self.vi) <= 0):
            raise ValueError("the table needs two or more rising VI points")
        if self.vp.ndim != 1 or self.vp.size < 1 or np.any(np.diff(self.vp) <= 0):
            raise ValueError("the table needs one or more rising VP points")
        if self.frequency_hz.shape != (self.frequency_hz.shape[0], self.vi.size, self.vp.size):
            raise ValueError(f"frequencies of shape {self.frequency_hz.shape} do not fit {self.vi.size} VI "
                             f"and {self.vp.size} VP points")
        if not np.all(np.isfinite(self.frequency_hz)) or np.any(self.frequency_hz <= 0):
            raise ValueError("every frequency in the table must be a positive number")

        # plain lists, since the loop looks the table up a few times an edge and numpy is slow on single values
        self._vi_points = self.vi.tolist()
        self._vp_points = self.vp.tolist()
        self._widths = np.diff(self.vi).tolist()
        self._rows = self.frequency_hz.tolist()

        # slopes along VI of every column, [band][vi][vp]
        self._slopes = []
        for band in self._rows:
            columns = [hermite_slopes(self._vi_points, [row[j] for row in band]) for j in range(self.vp.size)]
            self._slopes.append([[columns[j][i] for j in range(self.vp.size)] for i in range(self.vi.size)])

    @property
    def bands(self):
        return self.frequency_hz.shape[0]

    def _check_band(self, band):
        if not 0 <= int(band) < self.bands:
            raise ValueError(f"band {band} is outside 0 to {self.bands - 1}")
        return int(band)

    @staticmethod
    def _bracket(points, value):
        index = min(max(bisect.bisect_left(points, value) - 1, 0), len(points) - 2)
        share = (value - points[index]) / (points[index + 1] - points[index])
        return index, share

    def frequency(self, band, vi, vp=0.0):
        """Ring frequency in Hz at VI and VP - VMID, in volts."""
        if type(band) is not int or not 0 <= band < len(self._rows):
            band = self._check_band(band)
        rows, slopes, points = self._rows[band], self._slopes[band], self._vi_points

        # Hermite weights of the two nodes around VI, or the end slope beyond them
        vi = float(vi)
        if vi <= points[0]:
            index, value, slope, next_value, next_slope = 0, 1.0, vi - points[0], 0.0, 0.0
        elif vi >= points[-1]:
            index, value, slope, next_value, next_slope = len(points) - 2, 0.0, 0.0, 1.0, vi - points[-1]
        else:
            index = bisect.bisect_right(points, vi) - 1
            width = self._widths[index]
            t = (vi - points[index]) / width
            square = t * t
            cube = square * t
            value, next_value = 2 * cube - 3 * square + 1, 3 * square - 2 * cube
            slope, next_slope = (cube - 2 * square + t) * width, (cube - square) * width
        low, high, low_slope, high_slope = rows[index], rows[index + 1], slopes[index], slopes[index + 1]

        # linear along VP
        vp_points = self._vp_points
        if len(vp_points) == 1:
            return value * low[0] + slope * low_slope[0] + next_value * high[0] + next_slope * high_slope[0]
        column, part = self._bracket(vp_points, float(vp))
        first = (value * low[column] + slope * low_slope[column] + next_value * high[column]
                 + next_slope * high_slope[column])
        column += 1
        second = (value * low[column] + slope * low_slope[column] + next_value * high[column]
                  + next_slope * high_slope[column])
        return first + part * (second - first)

    def gains(self, band, vi, vp=0.0, step=0.01):
        """Kvi and Kvp in Hz/V at one point, by central differences over step volts."""
        band = self._check_band(band)
        kvi = (self.frequency(band, vi + step, vp) - self.frequency(band, vi - step, vp)) / (2 * step)
        kvp = (self.frequency(band, vi, vp + step) - self.frequency(band, vi, vp - step)) / (2 * step)
        return kvi, kvp

    def lock_vi(self, band, target_hz, vp=0.0, extend=False):
        """VI at which the band runs at the target with VP at vp, or NaN when the table's VI range misses it.

        The VI input is cut off at the bottom of the range, where the column may start flat; the lock point is
        then taken on the rising part above it. With extend, a target beyond the rising part is reached along the
        table's end slope at the top, and along the first rising segment at the bottom.
        """
        band = self._check_band(band)
        levels = self._vi_points
        column = [self.frequency(band, level, vp) for level in levels]
        rising = [high > low for low, high in zip(column, column[1:])]
        if not any(rising):
            return math.nan
        start = rising.index(True)
        stop = len(rising) - rising[::-1].index(True)
        if not extend and (not all(rising[start:]) or not column[start] <= target_hz <= column[-1]):
            return math.nan
        if target_hz < column[start]:
            slope = (column[start + 1] - column[start]) / (levels[start + 1] - levels[start])
            return levels[start] + (target_hz - column[start]) / slope
        if target_hz > column[stop]:
            if stop == len(levels) - 1:
                slope = self.frequency(band, levels[-1] + 1.0, vp) - column[-1]
                if slope > 0:
                    return levels[-1] + (target_hz - column[-1]) / slope
            slope = (column[stop] - column[stop - 1]) / (levels[stop] - levels[stop - 1])
            return levels[stop] + (target_hz - column[stop]) / slope

        # bisection on the curve inside the segment that holds the target, where the curve rises
        segment = next(k for k in range(start, stop) if column[k] <= target_hz <= column[k + 1])
        low, high = levels[segment], levels[segment + 1]
        for _ in range(60):
            middle = (low + high) / 2
            if self.frequency(band, middle, vp) < target_hz:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    @classmethod
    def from_rows(cls, rows):
        """A table from rows of (band, vi, vp, frequency in Hz); every band needs the same VI and VP points."""
        rows = [(int(band), float(vi), float(vp), float(hz)) for band, vi, vp, hz in rows]
        if not rows:
            raise ValueError("no tuning rows")
        bands = sorted({row[0] for row in rows})
        vi = sorted({row[1] for row in rows})
        vp = sorted({row[2] for row in rows})
        if bands != list(range(len(bands))):
            raise ValueError(f"bands {bands} are not 0 to {len(bands) - 1}")
        grid = np.full((len(bands), len(vi), len(vp)), np.nan)
        for band, level, offset, hz in rows:
            grid[band, vi.index(level), vp.index(offset)] = hz
        if np.any(np.isnan(grid)):
            raise ValueError("the tuning rows leave a (band, VI, VP) point without a frequency")
        return cls(np.array(vi), np.array(vp), grid)

    @classmethod
    def read_csv(cls, path):
        """A table from a CSV file with columns band, vi_v, vp_v (VP - VMID) and f_mhz."""
        path = Path(path)
        with open(path, newline="") as source:
            reader = csv.DictReader(line for line in source if not line.lstrip().startswith("#"))
            needed = {"band", "vi_v", "vp_v", "f_mhz"}
            if reader.fieldnames is None or not needed <= set(reader.fieldnames):
                raise ValueError(f"{path} needs the columns {', '.join(sorted(needed))}")
            try:
                rows = [(row["band"], row["vi_v"], row["vp_v"], float(row["f_mhz"]) * 1e6) for row in reader]
            except (TypeError, ValueError):
                raise ValueError(f"{path} holds a value that is not a number") from None
        return cls.from_rows(rows)

    def write_csv(self, path, comment=""):
        """Write the table; a comment goes first, on lines that start with '#'."""
        with open(path, "w", newline="") as out:
            for line in comment.splitlines():
                out.write(f"# {line}\n")
            writer = csv.writer(out)
            writer.writerow(["band", "vi_v", "vp_v", "f_mhz"])
            for band in range(self.bands):
                for i, level in enumerate(self.vi):
                    for j, offset in enumerate(self.vp):
                        writer.writerow([band, f"{level:.4f}", f"{offset:.4f}", f"{self.frequency_hz[band, i, j] / 1e6:.4f}"])


# Pumps and loop filter

RESET_DELAY_S = 230e-12
MIDDLE_CODE = 8
FORCED_QUANTITIES = ("p_up_a", "p_down_a", "i_up_a", "i_down_a")
FILTER_QUANTITIES = ("rp_ohm", "cp_f", "ci_f", "leakage_a")
PRESET_QUANTITY = "vi_preset_v"


@dataclass
class Pumps:
    """Pump currents at every code, the loop filter and the small offsets that set the static phase error.

    proportional_a and integral_a hold the current at each of the 16 codes. offset_s is the detector and pump
    offset as a time at the detector inputs (positive: the loop settles with FB late). leakage_a is drawn from
    Ci (positive pulls VI down). vi_preset_v is the level at which pump_i holds VI while HOLD is high, as measured
    at the corner, or None for pumps that were not measured.
    """

    proportional_a: np.ndarray
    integral_a: np.ndarray
    rp_ohm: float
    cp_f: float
    ci_f: float
    reset_delay_s: float = RESET_DELAY_S
    offset_s: float = 0.0
    leakage_a: float = 0.0
    vi_preset_v: float | None = None

    def __post_init__(self):
        self.proportional_a = np.asarray(self.proportional_a, dtype=float)
        self.integral_a = np.asarray(self.integral_a, dtype=float)
        for name in ("proportional_a", "integral_a"):
            value = getattr(self, name)
            if value.shape != (16,) or not np.all(np.isfinite(value)) or np.any(value <= 0):
                raise ValueError(f"{name} needs 16 positive currents, one a code")
        if not all(math.isfinite(value) and value > 0 for value in (self.rp_ohm, self.cp_f, self.ci_f)):
            raise ValueError("Rp, Cp and Ci must be positive")
        if not (math.isfinite(self.reset_delay_s) and self.reset_delay_s >= 0):
            raise ValueError("the reset delay must not be negative")
        if self.vi_preset_v is not None:
            self.vi_preset_v = float(self.vi_preset_v)
            if not (math.isfinite(self.vi_preset_v) and self.vi_preset_v > 0):
                raise ValueError(f"the VI preset must be a positive number of volts, not {self.vi_preset_v}")

    @classmethod
    def from_forced(cls, proportional_up_a, proportional_down_a, integral_up_a, integral_down_a, rp_ohm, cp_f,
                    ci_f, leakage_a, vi_preset_v, reset_delay_s=RESET_DELAY_S):
        """Pumps from the forced up and down currents at every code and pump_i's HOLD preset, as the pump deck
        measures them.

        Each code's current is the mean of up and down. pump_i's mismatch at the middle code, over the reset
        pulse, becomes the offset at the detector.
        """
        up_p, down_p, up_i, down_i = (np.asarray(values, dtype=float) for values in
                                      (proportional_up_a, proportional_down_a, integral_up_a, integral_down_a))
        for name, values in (("proportional up", up_p), ("proportional down", down_p), ("integral up", up_i),
                             ("integral down", down_i)):
            if values.shape != (16,) or not np.all(np.isfinite(values)) or np.any(values <= 0):
                raise ValueError(f"the {name} currents need 16 positive values, one a code")
        if not math.isfinite(float(leakage_a)):
            raise ValueError(f"the leakage must be a number of amperes, not {leakage_a}")
        if vi_preset_v is None:
            raise ValueError("measured pumps need pump_i's VI preset")
        offset = (down_i[MIDDLE_CODE] - up_i[MIDDLE_CODE]) * reset_delay_s / up_i[MIDDLE_CODE]
        pumps = cls((up_p + down_p) / 2, (up_i + down_i) / 2, float(rp_ohm), float(cp_f), float(ci_f),
                    reset_delay_s=reset_delay_s, offset_s=offset, leakage_a=float(leakage_a),
                    vi_preset_v=float(vi_preset_v))
        pumps.forced_a = {"p_up_a": up_p, "p_down_a": down_p, "i_up_a": up_i, "i_down_a": down_i}
        return pumps

    @classmethod
    def read_csv(cls, path):
        """Pumps from a CSV file of forced currents at every code, Rp, Cp, Ci, leakage and the VI preset (columns
        quantity, code, value); lines that start with '#' are comments."""
        path = Path(path)
        with open(path, newline="") as source:
            reader = csv.DictReader(line for line in source if not line.lstrip().startswith("#"))
            if reader.fieldnames is None or not {"quantity", "code", "value"} <= set(reader.fieldnames):
                raise ValueError(f"{path} needs the columns code, quantity and value")
            currents = {name: [math.nan] * 16 for name in FORCED_QUANTITIES}
            scalars = {}
            for row in reader:
                name, code, text = row["quantity"], row["code"], row["value"]
                try:
                    value = float(text)
                except (TypeError, ValueError):
                    raise ValueError(f"{path}: {name} holds {text!r}, not a number") from None
                if name in currents:
                    if code is None or not code.strip().isdigit() or not 0 <= int(code) <= 15:
                        raise ValueError(f"{path}: {name} has no code from 0 to 15 ({code!r})")
                    if not math.isnan(currents[name][int(code)]):
                        raise ValueError(f"{path}: {name} at code {code} is given twice")
                    currents[name][int(code)] = value
                elif name in (*FILTER_QUANTITIES, PRESET_QUANTITY):
                    if name in scalars:
                        raise ValueError(f"{path}: {name} is given twice")
                    scalars[name] = value
                else:
                    raise ValueError(f"{path}: unknown quantity {name!r}")
        for name, values in currents.items():
            if any(math.isnan(value) for value in values):
                raise ValueError(f"{path}: {name} misses a code")
        missing = [name for name in (*FILTER_QUANTITIES, PRESET_QUANTITY) if name not in scalars]
        if missing:
            raise ValueError(f"{path}: no {', '.join(missing)}")
        return cls.from_forced(*(currents[name] for name in FORCED_QUANTITIES),
                               *(scalars[name] for name in (*FILTER_QUANTITIES, PRESET_QUANTITY)))

    def write_csv(self, path, comment=""):
        """Write the forced currents, the filter and the VI preset; a comment goes first, on lines that start with
        '#'."""
        forced = getattr(self, "forced_a", None)
        if forced is None:
            raise ValueError("these pumps hold no forced currents to write")
        if self.vi_preset_v is None:
            raise ValueError("these pumps hold no measured VI preset to write")
        with open(path, "w", newline="") as out:
            for line in comment.splitlines():
                out.write(f"# {line}\n")
            writer = csv.writer(out)
            writer.writerow(["quantity", "code", "value"])
            for name in FORCED_QUANTITIES:
                for code, value in enumerate(forced[name]):
                    writer.writerow([name, code, f"{value:.6e}"])
            for name, value in zip(FILTER_QUANTITIES, (self.rp_ohm, self.cp_f, self.ci_f, self.leakage_a)):
                writer.writerow([name, "", f"{value:.6e}"])
            writer.writerow([PRESET_QUANTITY, "", f"{self.vi_preset_v:.6e}"])

    @classmethod
    def geometric(cls, unit_p_a, unit_i_a, rp_ohm, cp_f, ci_f, **extra):
        """Pumps whose codes step by CODE_STEP from the unit current at code 0."""
        codes = CODE_STEP ** np.arange(16)
        return cls(unit_p_a * codes, unit_i_a * codes, rp_ohm, cp_f, ci_f, **extra)

    @staticmethod
    def _code(code):
        if not 0 <= int(code) <= 15:
            raise ValueError(f"code {code} is outside 0 to 15")
        return int(code)

    def ip(self, pcode):
        return float(self.proportional_a[self._code(pcode)])

    def ii(self, icode):
        return float(self.integral_a[self._code(icode)])

    @property
    def tau_s(self):
        return self.rp_ohm * self.cp_f


@dataclass
class Parameters:
    """Everything the model takes from one corner's block runs.

    vi_preset is the level that HOLD ties VI to. Measured pumps carry it as vi_preset_v, and the default stands in
    only where no pump was measured. vi_low and vi_high are pump_i's VI flags at the corner's supply; the defaults
    are their levels at 1.80 V.
    """

    table: TuningTable
    pumps: Pumps
    vi_preset: float = 0.85
    vi_low: float = 0.45
    vi_high: float = 1.25
    corner: str = ""

    @property
    def read_taps(self):
        """VI levels of the flags with FLAGM high, the ladder's 16 units between the flags setting the unit."""
        unit = (self.vi_high - self.vi_low) / 16
        return self.vi_low + READ_TAP_LOW_UNITS * unit, self.vi_high - READ_TAP_HIGH_UNITS * unit


# Controls and state

@dataclass
class Controls:
    """The controller's pins as the model sees them; they hold until the next call of advance.

    A new ratio is taken at the divider's next terminal count. force is +1 for FUP, -1 for FDN and 0 for none,
    and drives pump_p alone; kick is +1 for KUP, -1 for KDN and 0 for none, and drives pump_i alone. A pump that
    is not forced follows the detector. hold ties VI to the preset. enable low keeps the detector's UP and DN off.
    flagm moves both flags to their read taps.
    """

    ratio: int = 32
    band: int = 0
    pcode: int = 8
    icode: int = 8
    enable: bool = True
    force: int = 0
    kick: int = 0
    hold: bool = False
    flagm: bool = False


@dataclass
class State:
    """Loop state between events.

    time_s counts from the first REF edge. count is the ring cycles since the last FB edge, against the
    divider's present ratio. vp is VP - VMID.
    """

    time_s: float = 0.0
    vi: float = 0.85
    vp: float = 0.0
    count: float = 0.0
    ratio: int = 32
    up: bool = False
    dn: bool = False
    both_since: float = math.nan
    next_ref: int = 0
    pending_up: float = math.nan
    pending_dn: float = math.nan


@dataclass
class Cycle:
    """What one call of advance saw: edge times in seconds from the first REF edge, and the last levels."""

    ref_edges: list = field(default_factory=list)
    fb_edges: list = field(default_factory=list)
    ring_cycles: float = 0.0
    vi: float = math.nan
    vp: float = math.nan
    peak_hz: float = 0.0
    vilo: bool = False
    vihi: bool = False


# Event-driven loop

class Loop:
    """The detector with its reset delay, both pumps, Rp, Cp, Ci, the ring table and the 4N + K divider.

    Between events the currents are constant, so VI ramps, VP relaxes towards I·Rp with Rp·Cp, and the ring
    phase is integrated in closed form with the table linearised at the segment's start.
    """

    def __init__(self, parameters, controls=None, vi=None, phase_error_s=0.0):
        self.parameters = parameters
        self.controls = controls or Controls()
        self._linear = None
        vi = parameters.vi_preset if vi is None else float(vi)
        self.state = State(vi=vi, ratio=self.controls.ratio)

        # place the first FB edge phase_error_s after the first REF edge at the starting frequency
        frequency = parameters.table.frequency(self.controls.band, vi, 0.0)
        lead = phase_error_s % PERIOD
        self.state.count = self.controls.ratio - frequency * lead
        if self.state.count < 0:
            raise ValueError(f"a phase error of {phase_error_s * 1e9:.2f} ns needs more than one FB period")

    # currents in the present detector state

    def _currents(self):
        pumps, controls, state = self.parameters.pumps, self.controls, self.state
        detector = float(state.up) - float(state.dn) if controls.enable else 0.0
        proportional_drive = float(np.sign(controls.force)) if controls.force else detector
        integral_drive = float(np.sign(controls.kick)) if controls.kick else detector
        proportional = proportional_drive * pumps.ip(controls.pcode)
        integral = integral_drive * pumps.ii(controls.icode) - pumps.leakage_a
        if controls.hold:
            integral = 0.0
        return proportional, integral

    def _phase(self, elapsed, proportional, integral):
        """Ring cycles counted over elapsed seconds from the present state, and the frequency then."""
        parameters, state = self.parameters, self.state
        band, tau = self.controls.band, parameters.pumps.tau_s

        # the table is linearised once a segment, since VI and the band hold still while the segment is searched
        if self._linear is None or self._linear[:2] != (band, state.vi):
            table = parameters.table
            self._linear = (band, state.vi, table.frequency(band, state.vi, 0.0), *table.gains(band, state.vi))
        base, kvi, kvp = self._linear[2:]
        slope = integral / parameters.pumps.ci_f
        target = proportional * parameters.pumps.rp_ohm
        decay = math.exp(-elapsed / tau)
        vp_area = target * elapsed + (state.vp - target) * tau * (1 - decay)
        cycles = base * elapsed + kvi * slope * elapsed ** 2 / 2 + kvp * vp_area
        frequency = base + kvi * slope * elapsed + kvp * (target + (state.vp - target) * decay)
        return cycles, frequency

    def _time_to_count(self, remaining, limit, proportional, integral):
        """Seconds until remaining ring cycles have passed, or None if not within limit."""
        cycles, _ = self._phase(limit, proportional, integral)
        if cycles < remaining:
            return None

        # Newton steps on the counted cycles, kept inside a shrinking bracket
        low, high = 0.0, limit
        guess = min(limit, max(0.0, remaining / max(self._phase(0.0, proportional, integral)[1], 1.0)))
        for _ in range(60):
            counted, frequency = self._phase(guess, proportional, integral)
            if counted < remaining:
                low = guess
            else:
                high = guess
            if high - low < 1e-15 or abs(counted - remaining) < 1e-9:
                break
            step = guess - (counted - remaining) / frequency if frequency > 0 else math.nan
            guess = step if low < step < high else (low + high) / 2
        return max(guess, 0.0) if abs(counted - remaining) < 1e-9 else high

    def _move(self, elapsed, proportional, integral):
        parameters, state = self.parameters, self.state
        cycles, frequency = self._phase(elapsed, proportional, integral)
        target = proportional * parameters.pumps.rp_ohm
        state.vp = target + (state.vp - target) * math.exp(-elapsed / parameters.pumps.tau_s)
        if self.controls.hold:
            state.vi = parameters.vi_preset
        else:
            state.vi += integral / parameters.pumps.ci_f * elapsed
        state.count += cycles
        state.time_s += elapsed
        return cycles, frequency

    def advance(self, duration, controls=None):
        """Run the loop for duration seconds with the given controls, and return what happened."""
        if controls is not None:
            self.controls = controls
        if not duration > 0:
            raise ValueError("the duration must be positive")
        state, pumps, controls = self.state, self.parameters.pumps, self.controls
        if controls.hold:
            state.vi = self.parameters.vi_preset
        seen = Cycle()
        end = state.time_s + duration
        while state.time_s < end - 1e-15:
            proportional, integral = self._currents()

            # the next event: a REF edge, a detector input delayed by the offset, the detector's reset, or the end
            ref_time = state.next_ref * PERIOD
            events = [(end, "end"), (ref_time, "ref")]
            if not math.isnan(state.pending_up):
                events.append((state.pending_up, "up"))
            if not math.isnan(state.pending_dn):
                events.append((state.pending_dn, "dn"))
            if state.up and state.dn:
                events.append((state.both_since + pumps.reset_delay_s, "reset"))
            when, kind = min(events)
            limit = max(when - state.time_s, 0.0)

            # an FB edge comes first when the divider reaches its count inside the segment
            fb_time = self._time_to_count(state.ratio - state.count, limit, proportional, integral)
            if fb_time is not None and fb_time < limit:
                limit, kind = fb_time, "fb"
            cycles, frequency = self._move(limit, proportional, integral)
            seen.ring_cycles += cycles
            seen.peak_hz = max(seen.peak_hz, frequency)

            # act on the event; a positive offset delays the detector's REF input, a negative one its FB input
            if kind == "ref":
                seen.ref_edges.append(state.time_s)
                state.next_ref += 1
                state.pending_up = state.time_s + max(pumps.offset_s, 0.0)
                kind = "up" if pumps.offset_s <= 0 else kind
            elif kind == "fb":
                seen.fb_edges.append(state.time_s)
                state.count -= state.ratio
                state.ratio = controls.ratio
                state.pending_dn = state.time_s + max(-pumps.offset_s, 0.0)
                kind = "dn" if pumps.offset_s >= 0 else kind
            if kind == "up":
                state.pending_up = math.nan
                if controls.enable and not state.up:
                    state.up = True
                    if state.dn:
                        state.both_since = state.time_s
            elif kind == "dn":
                state.pending_dn = math.nan
                if controls.enable and not state.dn:
                    state.dn = True
                    if state.up:
                        state.both_since = state.time_s
            elif kind == "reset":
                state.up = state.dn = False
                state.both_since = math.nan
        if not controls.enable:
            state.up = state.dn = False
        seen.vi, seen.vp = state.vi, state.vp
        if controls.flagm:
            low, high = self.parameters.read_taps
        else:
            low, high = self.parameters.vi_low, self.parameters.vi_high
        seen.vilo, seen.vihi = state.vi < low, state.vi > high
        return seen

    def cycle(self, controls=None):
        """One reference period from the present time."""
        return self.advance(PERIOD, controls)


# Loop equations at a lock point

def loop_paths(parameters, band, pcode, icode, ratio, vi, frequencies_hz):
    """The proportional and integral parts of the open loop, G/(1 + sRpCp) and Gi/s, each times e^(-sT/2)/(sN)."""
    pumps = parameters.pumps
    kvi, kvp = parameters.table.gains(band, vi)
    proportional = kvp * pumps.ip(pcode) * pumps.rp_ohm
    integral = kvi * pumps.ii(icode) / pumps.ci_f
    s = 2j * np.pi * np.asarray(frequencies_hz, dtype=float)
    common = np.exp(-s * PERIOD / 2) / (s * ratio)
    return proportional / (1 + s * pumps.tau_s) * common, integral / s * common


def open_loop(parameters, band, pcode, icode, ratio, vi, frequencies_hz):
    """L(j2πf) = [G/(1 + sRpCp) + Gi/s]·e^(-sT/2)/(sN), with G = Kvp·Ip·Rp and Gi = Kvi·Ii/Ci."""
    proportional, integral = loop_paths(parameters, band, pcode, icode, ratio, vi, frequencies_hz)
    return proportional + integral


def bandwidth_and_margin(parameters, band, pcode, icode, ratio, vi):
    """Unity-gain frequency in Hz and phase margin in degrees of the open loop at one lock point."""
    grid = np.logspace(4, 9, 4001)
    gain = open_loop(parameters, band, pcode, icode, ratio, vi, grid)
    magnitude = np.abs(gain)
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the open loop has no unity-gain crossing between 10 kHz and 1 GHz")
    index = below[0]
    share = math.log(magnitude[index - 1]) / (math.log(magnitude[index - 1]) - math.log(magnitude[index]))
    crossing = float(np.exp(np.log(grid[index - 1]) + share * (np.log(grid[index]) - np.log(grid[index - 1]))))
    phase = float(np.angle(open_loop(parameters, band, pcode, icode, ratio, vi, [crossing])[0], deg=True))
    return crossing, 180.0 + phase
