"""Front bench: retimer windows of the divider front end alone"""

import sys

import numpy as np

from lyncet import fractional_spur
from lyncet.divider_post import (PHASES, SELECTS, count_misses, cycle_lengths, edges, input_period, muxout_delays,
                                 outgoing_falls, quadrature_error, retimer_timing)
from lyncet.measure import crossings
from lyncet.spice import read_wrdata, signoff_run

NAMES = ["divck", "muxout", "rstb", *SELECTS.values(), *PHASES, *(f"c_{phase}" for phase in PHASES),
         *(f"on_{phase}" for phase in PHASES)]
CYCLE = 5
SETTLE = 2
SWITCHES = 24


def clear_slacks(phases, selects, switches, period, end):
    """Time from each outgoing select's fall to the fall of its own phase, which ends the one window where it can clear.

    phases and selects map each phase to the (rises, falls) of the phase at the retimer and of its latch output;
    switches are (t_on, incoming phase). An outgoing select that never falls counts as falling at end.
    """
    slacks = []
    for t_on, phase in switches:
        outgoing = PHASES[PHASES.index(phase) - 1]
        falls = outgoing_falls(selects[outgoing], t_on)
        t_off = falls[0] if len(falls) else end
        closes = phases[outgoing][1][phases[outgoing][1] > t_on - period]
        if not len(closes):
            raise ValueError(f"phase {outgoing} never falls after the switch at {t_on:.4g} s")
        slacks.append(closes[0] - t_off)
    return slacks


def judge(waves, level):
    """Figures of one run, from its waveforms.

    Switching starts with the first MUXOUT fall after RSTB rises, and the first SETTLE output cycles after the release
    are not judged. Every later output cycle must last CYCLE input periods and hold exactly one phase switch. A switch in
    the run's last output cycle is left out, because the outgoing clock's next rise, which bounds its early side, may
    fall past the end. The clear slack is printed beside the window sides. The quadrature spacing error is the largest
    difference of MUXOUT delay from DIVCK between a phase and the one it lags, over the MUXOUT rises after start-up
    where exactly one latch output is high.
    """
    end = waves["divck"][0][-1]
    clock_rises = crossings(*waves["divck"], level, 1)
    period = input_period(clock_rises)
    released = crossings(*waves["rstb"], level, 1)
    if not len(released):
        raise RuntimeError("RSTB never rose")
    mux_rises = crossings(*waves["muxout"], level, 1)
    mux_rises = mux_rises[mux_rises > released[0]]
    if len(mux_rises) < SETTLE + 3:
        raise RuntimeError(f"MUXOUT rose {len(mux_rises)} times after the reset: the front end did not run")
    start = mux_rises[SETTLE]

    # measure every switch after start-up
    sides, setups, holds = retimer_timing(waves, level, start, period, end)
    last = end - CYCLE * period
    sides = [side for side in sides if side[0] < last]
    print(f"input period {period * 1e12:.1f} ps, judging from {start * 1e9:.2f} ns to {last * 1e9:.2f} ns")

    # check that every output cycle lasts CYCLE input periods and holds one switch
    cycles = cycle_lengths(mux_rises[SETTLE:], period)
    owners = np.searchsorted(mux_rises, [side[0] for side in sides])
    misses = count_misses(cycles, np.full(len(cycles), CYCLE)) + int(np.count_nonzero(np.diff(owners) != 1))
    print(f"counted {len(cycles)} output cycles after start-up")
    if misses:
        found = sorted(set(cycles.tolist()) - {CYCLE})
        raise RuntimeError(f"{misses} output cycles are not {CYCLE} input periods long or hold no single phase switch "
                           f"(other lengths found: {found})")
    if len(sides) < SWITCHES:
        raise RuntimeError(f"{len(sides)} phase switches after start-up, fewer than the {SWITCHES} needed")

    # time each outgoing select's fall against the end of its clear window
    phases = {phase: edges(waves[phase], level) for phase in PHASES}
    selects = {phase: edges(waves[f"on_{phase}"], level) for phase in PHASES}
    switches = [(t_on, phase) for phase in PHASES for t_on in selects[phase][0] if start < t_on < last]
    slacks = clear_slacks(phases, selects, switches, period, end)

    # time MUXOUT from each phase against DIVCK
    delays = muxout_delays(waves, clock_rises, mux_rises[mux_rises >= start], period, level)
    spread = quadrature_error(delays, period)
    errors = fractional_spur.phase_errors(delays, period)
    print(fractional_spur.describe(errors))

    early = min(side[1] for side in sides)
    late = min(side[2] for side in sides)
    figures = {"switches_judged": len(sides), "miscounts": misses, "early_side_ps": early * 1e12,
               "late_side_ps": late * 1e12, "window_margin_ps": min(early, late) * 1e12,
               "clear_slack_ps": min(slacks) * 1e12, "quadrature_error_ps": spread * 1e12}
    if setups:
        figures["select_setup_ps"] = min(setups) * 1e12
    if holds:
        figures["select_hold_ps"] = min(holds) * 1e12
    return figures


def main():
    folder, vdd = signoff_run()
    print(f"reading {folder / 'front.dat'}")
    figures = judge(read_wrdata(folder / "front.dat", NAMES), vdd / 2)
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        sys.exit(f"front_post: {error}")
