"""Divider bench: miscounts and retimer window margins"""

import sys

import numpy as np

from lyncet import fractional_spur
from lyncet.measure import crossings
from lyncet.spice import read_wrdata, signoff_run

PHASES = fractional_spur.PHASES
CODES = ("divn2", "divn1", "divn0", "divk1", "divk0")
NAMES = ["divck", "muxout", "fb", *CODES, *PHASES, *(f"c_{phase}" for phase in PHASES), *(f"on_{phase}" for phase in PHASES),
         "sx", "sy", "sxb", "syb"]
SELECTS = dict(zip(PHASES, ("sx", "sy", "sxb", "syb")))
RATIOS = range(16, 33)


def input_period(clock_rises):
    """Median spacing of the input clock's rising edges."""
    if len(clock_rises) < 3:
        raise ValueError("the input clock has fewer than three rising edges")
    return float(np.median(np.diff(clock_rises)))


def ratio_at(codes, times, level):
    """Ratio 4N + K from the code levels at the given times; codes maps each of CODES to (time, value)."""
    bits = {name: np.interp(times, *codes[name]) > level for name in CODES}
    n = 4 * bits["divn2"] + 2 * bits["divn1"] + bits["divn0"] + 1
    return 4 * n + 2 * bits["divk1"] + bits["divk0"]


def cycle_lengths(fb_rises, period):
    """Length of each output cycle in input periods; a cycle that is no whole number of periods gives -1."""
    spans = np.diff(fb_rises) / period
    lengths = np.rint(spans).astype(int)
    lengths[np.abs(spans - lengths) > 0.25] = -1
    return lengths


def count_misses(lengths, ratios):
    """Output cycles whose length differs from the ratio loaded at their start."""
    lengths, ratios = np.asarray(lengths), np.asarray(ratios)
    if lengths.shape != ratios.shape:
        raise ValueError(f"{len(lengths)} cycle lengths against {len(ratios)} ratios")
    return int(np.count_nonzero(lengths != ratios))


def edges(signal, level):
    time, value = signal
    return crossings(time, value, level, 1), crossings(time, value, level, -1)


def outgoing_falls(select, t_on):
    """Falls of an outgoing select, given as (rises, falls), after its own last rise before t_on."""
    rises, falls = select
    before = rises[rises < t_on]
    return falls[falls > (before[-1] if len(before) else -np.inf)]


def window_sides(clocks, selects, start, period, end):
    """Early and late side of every switch from one phase to the next, in seconds.

    clocks and selects map each phase to the (rises, falls) of its clock and of its latch output at the mux inputs.
    For a switch from P to the lagging phase Q, the handover h is the later of Q's clock rise (t_a) and Q's select rise
    (t_on): from then on Q alone holds MUXOUT high. The early side is the time from h to the fall of P's select, which
    must come after h, and also before P's clock rises again. The late side is the time from h to the fall of P's
    clock (t_b), which closes the window.
    """
    sides = []
    for index, phase in enumerate(PHASES):
        outgoing = PHASES[index - 1]
        clock_rises = clocks[phase][0]
        out_clock_rises, out_clock_falls = clocks[outgoing]
        for t_on in selects[phase][0]:
            if t_on <= start:
                continue
            opened = clock_rises[clock_rises <= t_on + period / 2]
            if not len(opened):
                raise ValueError(f"no clock edge of {phase} opens the switch at {t_on:.4g} s")
            t_a = opened[-1]
            closes = out_clock_falls[out_clock_falls > t_a]
            if not len(closes):
                continue
            t_b = closes[0]
            rerise = out_clock_rises[out_clock_rises > t_b]
            rerise = rerise[0] if len(rerise) else end

            falls = outgoing_falls(selects[outgoing], t_on)
            if not len(falls) and end < rerise:
                continue
            t_off = falls[0] if len(falls) else end
            handover = max(t_a, t_on)
            sides.append((t_on, min(t_off - handover, rerise - t_off), t_b - handover))
    return sorted(sides)


def select_timing(phases, selects, switches):
    """Setup of each incoming select before its phase rises at the retimer, and its hold after the last window closed."""
    setups, holds = [], []
    for t_on, phase in switches:
        outgoing = PHASES[PHASES.index(phase) - 1]
        rises = selects[phase][0]
        rises = rises[rises < t_on]
        opened = phases[phase][0][phases[phase][0] <= t_on]
        if not len(rises) or not len(opened):
            continue
        closed = phases[outgoing][1][phases[outgoing][1] < rises[-1]]
        setups.append(opened[-1] - rises[-1])
        if len(closed):
            holds.append(rises[-1] - closed[-1])
    return setups, holds


def retimer_timing(waves, level, start, period, end):
    """Window sides of every phase switch after start, and the setup and hold of the select requests at the retimer.

    waves maps the names of PHASES, their clocks (c_) and latch outputs (on_) at the mux, and the select requests
    (sx, sy, sxb, syb) to (time, value).
    """
    clocks = {phase: edges(waves[f"c_{phase}"], level) for phase in PHASES}
    selects = {phase: edges(waves[f"on_{phase}"], level) for phase in PHASES}
    sides = window_sides(clocks, selects, start, period, end)

    # time the select requests at the retimer
    phases = {phase: edges(waves[phase], level) for phase in PHASES}
    requests = {phase: edges(waves[SELECTS[phase]], level) for phase in PHASES}
    switches = [(t_on, phase) for phase in PHASES for t_on in selects[phase][0] if t_on > start]
    setups, holds = select_timing(phases, requests, switches)
    return sides, setups, holds


def phase_delays(clock_rises, mux_rises, selected, period):
    """Mean delay from the last input clock rise to each MUXOUT rise, modulo one period, for each selected phase.

    selected names the one phase whose latch is set at each MUXOUT rise, or None where it is not one.
    """
    angles = {}
    for time, phase in zip(mux_rises, selected):
        index = np.searchsorted(clock_rises, time) - 1
        if phase is None or index < 0:
            continue
        angles.setdefault(phase, []).append(2 * np.pi * (time - clock_rises[index]) / period)
    return {phase: period * np.angle(np.mean(np.exp(1j * np.array(values)))) / (2 * np.pi) for phase, values in angles.items()}


def muxout_delays(waves, clock_rises, mux_rises, period, level):
    """MUXOUT's delay from DIVCK for each phase: each rise is timed from the last DIVCK rise and put to the one phase
    whose latch output is high at it (rises with none or more than one are left out)."""
    on = np.array([np.interp(mux_rises, *waves[f"on_{phase}"]) > level for phase in PHASES])
    selected = [PHASES[np.argmax(column)] if column.sum() == 1 else None for column in on.T]
    return phase_delays(clock_rises, mux_rises, selected, period)


def quadrature_error(delays, period):
    """Largest difference of MUXOUT delay between a phase and the one it lags, wrapped into half a period."""
    if set(delays) != set(PHASES):
        raise ValueError(f"MUXOUT rose from phases {sorted(delays)} only")
    steps = [delays[phase] - delays[PHASES[index - 1]] for index, phase in enumerate(PHASES)]
    return float(max(abs((step + period / 2) % period - period / 2) for step in steps))


def main():
    folder, vdd = signoff_run()
    level = vdd / 2
    print(f"reading {folder / 'divider.dat'}")
    waves = read_wrdata(folder / "divider.dat", NAMES)
    end = waves["divck"][0][-1]

    # count the output cycles
    clock_rises = crossings(*waves["divck"], level, 1)
    period = input_period(clock_rises)
    fb_rises = crossings(*waves["fb"], level, 1)
    if len(fb_rises) < 3:
        raise RuntimeError(f"FB rose {len(fb_rises)} times: the divider did not run")
    lengths = cycle_lengths(fb_rises[1:], period)
    ratios = ratio_at({name: waves[name] for name in CODES}, fb_rises[1:-1], level)
    missing = sorted(set(RATIOS) - set(ratios.tolist()))
    if missing:
        raise RuntimeError(f"ratios {missing} were never loaded: the divider lost step or the schedule misses them")
    misses = count_misses(lengths, ratios)
    print(f"judged {len(lengths)} output cycles after the first, input period {period * 1e12:.1f} ps")
    for length, ratio in zip(lengths, ratios):
        if length != ratio:
            print(f"  cycle of {length} periods where {ratio} was loaded")

    # measure the retimer windows and select requests
    sides, setups, holds = retimer_timing(waves, level, fb_rises[1], period, end)
    if not sides:
        raise RuntimeError("no phase switch was seen after the first output cycle")
    early = min(side[1] for side in sides)
    late = min(side[2] for side in sides)
    print(f"measured {len(sides)} phase switches")

    # time MUXOUT from each phase against DIVCK
    mux_rises = crossings(*waves["muxout"], level, 1)
    mux_rises = mux_rises[mux_rises > fb_rises[1]]
    delays = muxout_delays(waves, clock_rises, mux_rises, period, level)
    spread = quadrature_error(delays, period)

    # carry each phase's delay through the closed loop to the output
    errors = fractional_spur.phase_errors(delays, period)
    print(fractional_spur.describe(errors))
    carrier_ratio = fractional_spur.top_ratio(RATIOS)
    spurs = fractional_spur.spurs(errors, carrier_ratio)
    for k, (level_dbc, frequency) in spurs.items():
        print(f"fractional spur with K = {k} at ratio {carrier_ratio(k)}: {level_dbc:.1f} dBc at "
              f"{frequency / 1e6:.2f} MHz offset")

    print(f"cycles_judged = {len(lengths)}")
    print(f"miscounts = {misses}")
    print(f"early_side_ps = {early * 1e12:.1f}")
    print(f"late_side_ps = {late * 1e12:.1f}")
    print(f"window_margin_ps = {min(early, late) * 1e12:.1f}")
    print(f"quadrature_error_ps = {spread * 1e12:.1f}")
    print(f"fractional_spur_dbc = {max(level_dbc for level_dbc, _ in spurs.values()):.2f}")
    if setups:
        print(f"select_setup_ps = {min(setups) * 1e12:.1f}")
    if holds:
        print(f"select_hold_ps = {min(holds) * 1e12:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        sys.exit(f"divider_post: {error}")
