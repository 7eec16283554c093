"""Pump code-step bench"""

import sys

import numpy as np

from . import characterise, run_cost, spice

PUMPS = {"p": "pump_p", "i": "pump_i"}


def code_currents(log):
    """Forced currents {pump: (up, down)} in A at every code, from the pump deck's log.

    A forced-up pump drives its sense negative, so up is the negated reading. A current at or below zero means
    the force or the sense is wrong, and raises; a current that falls with the code is left to the figures.
    """
    currents = {}
    for pump, name in PUMPS.items():
        up = np.array([-characterise.echoed(log, f"fup_{code}_{pump}")[0] for code in characterise.CODES])
        down = np.array([characterise.echoed(log, f"fdn_{code}_{pump}")[0] for code in characterise.CODES])
        wrong = [code for code in characterise.CODES if not (up[code] > 0 and down[code] > 0)]
        if wrong:
            raise RuntimeError(f"{name} has a forced current of the wrong sign at code {wrong[0]}: "
                               f"up {up[wrong[0]]:.4g} A, down {down[wrong[0]]:.4g} A")
        currents[pump] = (up, down)
    return currents


def steps_pct(currents):
    """Rise from each code to the next in percent of the lower code's current, negative where it falls."""
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or currents.size < 2 or not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise ValueError(f"currents must be two or more positive numbers, not {currents}")
    return 100 * np.diff(currents) / currents[:-1]


def least_step(currents):
    """The least step in percent and the code it rises from."""
    steps = steps_pct(currents)
    code = int(np.argmin(steps))
    return float(steps[code]), code


def figures(currents):
    """Least code steps of the mean of forced up and down, over both pumps and for each, with up and down alone."""
    result = {}
    for pump, name in PUMPS.items():
        up, down = currents[pump]
        result[f"{name}_step_min_pct"], result[f"{name}_step_min_from_code"] = least_step((up + down) / 2)
        result[f"{name}_up_step_min_pct"] = least_step(up)[0]
        result[f"{name}_down_step_min_pct"] = least_step(down)[0]
    result["code_step_min_pct"] = min(result[f"{name}_step_min_pct"] for name in PUMPS.values())
    return result


def main():
    header, netlist = spice.signoff_files()
    folder, vdd = spice.signoff_run()

    # forced currents of both pumps at every code
    print("pump codes: both pumps at 16 codes, forced up and down, at DC", flush=True)
    log = spice.run(characterise.pump_deck(header, netlist, vdd), folder, "pumps")
    currents = code_currents(log)
    for pump, name in PUMPS.items():
        up, down = currents[pump]
        print(f"pump codes: {name} mean of up and down " + " ".join(f"{value * 1e6:.2f}" for value in (up + down) / 2)
              + " uA", flush=True)
        print(f"pump codes: {name} steps " + " ".join(f"{value:+.1f}" for value in steps_pct((up + down) / 2))
              + " %", flush=True)

    result = figures(currents)
    for name in PUMPS.values():
        for part in ("step_min_pct", "up_step_min_pct", "down_step_min_pct"):
            print(f"{name}_{part} = {result[f'{name}_{part}']:.3f}")
        print(f"{name}_step_min_from_code = {result[f'{name}_step_min_from_code']}")
    print(f"code_step_min_pct = {result['code_step_min_pct']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"pump code bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        print(run_cost.usage_line(), flush=True)
