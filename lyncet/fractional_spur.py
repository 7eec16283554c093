"""Fractional spurs from the quadrature phases"""

import math

import numpy as np

from lyncet import model

# Quadrature phases in lagging order, the order the pointer steps through
PHASES = ("x", "y", "xb", "yb")

# Loop shapes the spur is judged over: the calibration's targets (fc 1.855 MHz, wc/wz 4.85) with its trim tolerance
# of 6 % and 15 % lie inside this box, which also holds fc 1.5 to 2.2 MHz and wc/wz 3.2 to 5.5. The closed loop
# peaks near 6.25 MHz at the box's highest fc and lowest wc/wz.
FC_HZ = np.linspace(1.5e6, 2.2e6, 8)
RATIO_CZ = np.linspace(3.2, 5.6, 13)

# Rp·Cp of the proportional path, the largest of the three corners' pump decks (ss_hot, 1835 ohm and 4.09 pF)
TAU_S = 7.5e-9


def closed_loop_gain(frequency_hz, fc_hz, ratio_cz, tau_s=TAU_S):
    """|H| = |L/(1 + L)| with L(s) = wc·[1/(1 + s·tau) + wc/(ratio·s)]·e^(-sT/2)/s, the model's loop with G/N = wc."""
    omega = 2 * math.pi * fc_hz
    s = 2j * math.pi * frequency_hz
    loop = omega * (1 / (1 + s * tau_s) + omega / (ratio_cz * s)) * np.exp(-s * model.PERIOD / 2) / s
    return float(abs(loop / (1 + loop)))


def largest_gain(frequency_hz):
    """The closed loop's most gain at one frequency over the loop shapes that calibration and trim allow."""
    return max(closed_loop_gain(frequency_hz, fc, ratio) for fc in FC_HZ for ratio in RATIO_CZ)


def phase_errors(delays, period):
    """Each phase's MUXOUT delay from the mean of the four, in seconds; delays are taken modulo one input period."""
    if set(delays) != set(PHASES):
        raise ValueError(f"MUXOUT delays of phases {sorted(delays)} only")
    values = [delays[phase] for phase in PHASES]
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"a MUXOUT delay is not a finite number: {values}")
    offsets = np.array([(value - values[0] + period / 2) % period - period / 2 for value in values])
    return offsets - offsets.mean()


def describe(errors):
    """One line of each phase's MUXOUT delay from the mean of the four."""
    return "MUXOUT delay from the mean of the four phases: " + ", ".join(
        f"{phase.upper()} {error * 1e12:+.1f} ps" for phase, error in zip(PHASES, errors))


def pointer_sequences(k):
    """Phase indices that FB comes from in successive output cycles, one list for each start that gives a different
    tone: the pointer steps K phases a cycle, so K odd visits all four and K = 2 one of two pairs."""
    if k not in (1, 2, 3):
        raise ValueError(f"K = {k} moves no phase")
    starts = (0,) if k % 2 else (0, 1)
    return [[(start + k * cycle) % 4 for cycle in range(4)] for start in starts]


def tones(sequence):
    """(harmonic of fref/4, amplitude) of a timing error sequence of period four output cycles."""
    spectrum = np.fft.fft(sequence) / len(sequence)
    return [(1, 2 * abs(spectrum[1])), (2, abs(spectrum[2]))]


def spurs(errors, ratio_for_k):
    """Largest fractional spur in dBc for each K, with its tone in Hz.

    errors holds each phase's FB timing error in seconds; ratio_for_k gives the ratio whose carrier carries K's spur.
    An FB timing error tone of amplitude a at f moves the output by |H(f)|·a, a phase of 2π·fout·|H(f)|·a, and each
    sideband of that narrow phase modulation lies at half of it.
    """
    found = {}
    for k in (1, 2, 3):
        carrier = ratio_for_k(k) * model.FREF
        worst = (-math.inf, math.nan)
        for sequence in pointer_sequences(k):
            for harmonic, amplitude in tones([errors[index] for index in sequence]):
                frequency = harmonic * model.FREF / 4
                if amplitude <= 0:
                    continue
                phase = 2 * math.pi * carrier * largest_gain(frequency) * amplitude
                worst = max(worst, (20 * math.log10(phase / 2), frequency))
        found[k] = worst
    return found


def top_ratio(ratios):
    """The highest ratio with each K, whose carrier gives that K's largest spur for the same timing error."""
    def pick(k):
        chosen = [ratio for ratio in ratios if ratio % 4 == k]
        if not chosen:
            raise ValueError(f"no ratio has K = {k}")
        return max(chosen)
    return pick
