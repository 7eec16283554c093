"""Divider start-up bench: output cycles before the count is right"""

import sys

import numpy as np

from lyncet.divider_post import CODES, PHASES, cycle_lengths, input_period, ratio_at
from lyncet.measure import crossings
from lyncet.spice import read_wrdata, signoff_run

CONFIRM = 2
NAMES = ["divck", "fb", *CODES, *(f"on_{phase}" for phase in PHASES), *(f"s{phase}" for phase in PHASES)]


def cycles_until_right(fb_rises, period, ratio, start, end):
    """Output cycles from power-up until every later cycle has the ratio's length.

    The time before the first FB edge counts as whole cycles of the ratio. The count must then hold for at least
    CONFIRM cycles before the run ends, or the whole run counts as wrong.
    """
    cycle = ratio * period
    total = int((end - start) // cycle)
    if total < 2 + CONFIRM:
        raise ValueError(f"the run holds {total} cycles of ratio {ratio}, too few to judge")
    if len(fb_rises) < CONFIRM + 1:
        return total
    lengths = cycle_lengths(np.asarray(fb_rises), period)
    wrong = np.nonzero(lengths != ratio)[0]
    first = wrong[-1] + 1 if len(wrong) else 0
    if len(lengths) - first < CONFIRM:
        return total
    return first + int((fb_rises[0] - start) // cycle)


def main():
    folder, vdd = signoff_run()
    level = vdd / 2
    # refuse a run whose operating point skipped the .ic states
    log = folder / "run.log"
    if log.is_file() and "Transient op started" in log.read_text(errors="replace"):
        raise RuntimeError(f"{log} shows a transient start, which ignores .ic: the cases did not start in their states")

    paths = sorted(folder.glob("divider_startup_*.dat"), key=lambda path: int(path.stem.rsplit("_", 1)[1]))
    if not paths or [path.name for path in paths] != [f"divider_startup_{case}.dat" for case in range(1, len(paths) + 1)]:
        raise RuntimeError(f"{folder} holds no complete set of divider_startup_N.dat files")

    # judge each case from power-up
    worst = 0
    for case, path in enumerate(paths, 1):
        print(f"reading {path}")
        waves = read_wrdata(path, NAMES)
        time = waves["divck"][0]
        clock_rises = crossings(*waves["divck"], level, 1)
        period = input_period(clock_rises)
        ratios = ratio_at({name: waves[name] for name in CODES}, time[len(time) // 2 :], level)
        if len(set(ratios.tolist())) != 1:
            raise RuntimeError(f"case {case} changes its ratio during the run")
        ratio = int(ratios[0])
        # read the retimer at power-up and at the first DIVCK edge
        start, settled = ([phase.upper() for phase in PHASES if np.interp(moment, *waves[f"on_{phase}"]) > level]
                          for moment in (time[0], clock_rises[0]))
        asked = [phase.upper() for phase in PHASES if waves[f"s{phase}"][1][0] > level]
        fb_rises = crossings(*waves["fb"], level, 1)
        cycles = cycles_until_right(fb_rises, period, ratio, time[0], time[-1])
        print(f"case {case}: ratio {ratio}, latches set at power-up: {' '.join(start) or 'none'} "
              f"(at the first DIVCK edge: {' '.join(settled) or 'none'}), pointer asks for {' '.join(asked) or 'none'}, "
              f"{len(fb_rises)} FB edges, right after {cycles} output cycles")
        worst = max(worst, cycles)
    print(f"worst_cycles = {worst}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        sys.exit(f"divider_startup_post: {error}")
