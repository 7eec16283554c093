"""pump_i flag read margin"""

import sys
from pathlib import Path

import numpy as np

from lyncet.measure import crossings
from lyncet.model import READ_TAP_HIGH_UNITS, READ_TAP_LOW_UNITS, VIHI_SHARE, VILO_SHARE
from lyncet.spice import read_wrdata, signoff_run

NAMES = ["vi", "flagm", "vilo", "vihi"]
RUNS = {False: "flagm_low", True: "flagm_high"}

# FLAGM and the flags must sit within this share of the supply from a rail away from their trips
RAIL_SHARE = 0.1


def check_select(waves, vdd, high):
    """Raise unless FLAGM stays at the rail that the run is named for."""
    level = waves["flagm"][1]
    if high and np.min(level) < (1 - RAIL_SHARE) * vdd:
        raise ValueError(f"FLAGM falls to {np.min(level):.3f} V in the run with FLAGM high")
    if not high and np.max(level) > RAIL_SHARE * vdd:
        raise ValueError(f"FLAGM rises to {np.max(level):.3f} V in the run with FLAGM low")


def trip(vi, output, vdd, direction, name):
    """VI at which a flag output crosses half the supply, rising for direction 1 and falling for -1.

    The output must start near one rail, end near the other and cross once, so a flag that never moves, chatters
    or moves the wrong way raises.
    """
    vi = np.asarray(vi, dtype=float)
    output = np.asarray(output, dtype=float)
    if vi.size < 2 or vi.shape != output.shape or np.any(np.diff(vi) < 0):
        raise ValueError(f"VI must rise through the ramp of {name}, sample for sample")
    start, end = (0.0, vdd) if direction == 1 else (vdd, 0.0)
    if abs(output[0] - start) > RAIL_SHARE * vdd or abs(output[-1] - end) > RAIL_SHARE * vdd:
        raise ValueError(f"{name} goes from {output[0]:.3f} to {output[-1]:.3f} V, not from {start:g} to {end:g} V")
    found = crossings(vi, output, vdd / 2, direction)
    back = crossings(vi, output, vdd / 2, -direction)
    if found.size != 1 or back.size:
        raise ValueError(f"{name} crosses half the supply {found.size + back.size} times, not once")
    return float(found[0])


def trips(waves, vdd):
    """VILO's and VIHI's trip levels of one sweep, in volts of VI."""
    vi = waves["vi"][1]
    return {"vilo": trip(vi, waves["vilo"][1], vdd, -1, "VILO"), "vihi": trip(vi, waves["vihi"][1], vdd, 1, "VIHI")}


def margins(flag, read):
    """Read margins in volts from the trips with FLAGM low (flag) and high (read).

    Each is positive when the read trip lies inside its flag, and the least of the two is the read margin.
    """
    low = read["vilo"] - flag["vilo"]
    high = flag["vihi"] - read["vihi"]
    return {"low": low, "high": high, "least": min(low, high)}


def run_trips(folder, vdd):
    """Trips of both sweeps in the run folder, by FLAGM's level."""
    found = {}
    for high, name in RUNS.items():
        path = Path(folder) / name
        print(f"reading {path}", flush=True)
        waves = read_wrdata(path, NAMES)
        check_select(waves, vdd, high)
        found[high] = trips(waves, vdd)
    return found[False], found[True]


def main():
    folder, vdd = signoff_run()
    flag, read = run_trips(folder, vdd)
    for label, found in (("low", flag), ("high", read)):
        print(f"FLAGM {label}: VILO trips at VI {found['vilo']:.4f} V, VIHI at {found['vihi']:.4f} V")
    unit = vdd / 36
    print(f"ladder: VILO at {VILO_SHARE * vdd:.4f} V and VIHI at {VIHI_SHARE * vdd:.4f} V, read taps "
          f"{READ_TAP_LOW_UNITS * unit * 1e3:.1f} mV above and {READ_TAP_HIGH_UNITS * unit * 1e3:.1f} mV below them")
    result = margins(flag, read)
    print(f"vilo_trip_v = {flag['vilo']:.5f}")
    print(f"vilo_read_trip_v = {read['vilo']:.5f}")
    print(f"vihi_trip_v = {flag['vihi']:.5f}")
    print(f"vihi_read_trip_v = {read['vihi']:.5f}")
    print(f"low_read_margin_mv = {result['low'] * 1e3:.3f}")
    print(f"high_read_margin_mv = {result['high'] * 1e3:.3f}")
    print(f"read_margin_mv = {result['least'] * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"pump_i_flags_post failed: {error}", file=sys.stderr)
        sys.exit(1)
