"""Lock bench"""

import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import lockmeasure, measure, spice

ROOT = Path(__file__).resolve().parent.parent
FREF = 25e6
PHASE_STEP = 4e-9
RUN_AFTER_STEP = 2e-6
KIT_CELLS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__conb_1"]
NOMINAL_CODE = 8


def ratio_codes(ratio):
    """DIVN and DIVK bits for a ratio 4N + K, with K = 0 at N = 8."""
    if not 16 <= ratio <= 32:
        raise ValueError(f"ratio {ratio} is outside 16 to 32")
    n, k = divmod(ratio, 4)
    return {"DIVN2": (n - 1) >> 2 & 1, "DIVN1": (n - 1) >> 1 & 1, "DIVN0": (n - 1) & 1, "DIVK1": k >> 1 & 1, "DIVK0": k & 1}


def lock_point(levels, frequencies, target_hz):
    """VI for the target from a straight-line fit of frequency against VI; the ring must speed up with VI."""
    levels = np.asarray(levels, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if levels.size < 2 or levels.shape != frequencies.shape or not np.all(np.isfinite(frequencies)):
        raise ValueError("lock point needs at least two finite (VI, frequency) pairs")
    slope, offset = np.polyfit(levels, frequencies, 1)
    if slope <= 0:
        raise RuntimeError(f"ring frequency does not rise with VI: {frequencies}")
    return (target_hz - offset) / slope, slope


def bits(name, value, width):
    return {f"{name}{index}": value >> index & 1 for index in range(width)}


def kit_cells_missing(netlist):
    """The kit cells this bench needs that the cells' netlist does not already define."""
    defined = set(re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text(errors="replace")))
    return spice.kit_cells([name for name in KIT_CELLS if name.lower() not in {word.lower() for word in defined}])


def head(header, netlist, title):
    return "\n".join([
        f"* {title}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/spice/divider.spice"',
        f'.include "{ROOT}/spice/lyncet_pll.spice"',
        kit_cells_missing(netlist),
        "vdd_ip vdd_ip 0 {vdd}",
        "vdd_bench vdd_bench 0 {vdd}",
        "xtie vss vss vdd_bench vdd_bench tie_hi tie_lo sky130_fd_sc_hd__conb_1",
        "vss vss 0 0",
        "* KLU cuts a quarter of the run time; this bench runs no .noise, which KLU breaks",
        ".options klu",
    ])


def tie(level):
    """The kit tie cell's output for a static level."""
    return "tie_hi" if level else "tie_lo"


def characterise(header, netlist, folder, target_hz):
    """Pick the band for the target from the ring in its loop load, then interpolate VI to the lock point."""

    # sweep every band at VI = VMID, then three VI values in the nearest band
    deck = [head(header, netlist, "Lyncet lock bench presets"),
            "xbias vdd_ip vss tie_hi iring ipu iiu vmid bias",
            "xpump_p vdd_ip vss tie_lo tie_hi tie_lo tie_hi tie_lo tie_lo "
            + " ".join(tie(NOMINAL_CODE >> index & 1) for index in (3, 2, 1, 0)) + " ipu vmid vp pump_p",
            "xring vdd_ip vss vi vp band3 band2 band1 band0 iring outp outn ring",
            "xclkbuf vdd_ip vss outp outn divck clkout clkbuf",
            "xdivck divck vss vss vdd_bench vdd_bench divck_load sky130_fd_sc_hd__buf_2",
            "xroot clkout vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
            "vvi vi_src 0 0.85",
            "rvi vi_src vi 1k",
            *(f"vband{index} band{index}_src 0 0\nxband{index} band{index}_src vss vss vdd_bench vdd_bench band{index} sky130_fd_sc_hd__buf_2"
              for index in range(4)),
            ".ic v(outp)=0 v(outn)={vdd}",
            ".control",
            "set num_threads=1",
            "save v(divck)",
            "let band = 0",
            "while band < 16",
            "  alter vband0 dc = {vdd} * (band % 2)",
            "  alter vband1 dc = {vdd} * (floor(band / 2) % 2)",
            "  alter vband2 dc = {vdd} * (floor(band / 4) % 2)",
            "  alter vband3 dc = {vdd} * (floor(band / 8) % 2)",
            "  tran 20p 30n 0 20p",
            "  wrdata band$&band v(divck)",
            "  let band = band + 1",
            "end",
            ".endc",
            ".end"]
    text = "\n".join(deck).replace("{vdd}", os.environ["SIGNOFF_VDD"])
    spice.run(text, folder, "bands")
    frequencies = []
    for band in range(16):
        traces = spice.read_wrdata(folder / f"band{band}", ["divck"])
        time, value = traces["divck"]
        frequencies.append(measure.frequency(time, value, float(os.environ["SIGNOFF_VDD"]) / 2, skip=10e-9))
    frequencies = np.array(frequencies)
    band = int(np.argmin(np.abs(frequencies - target_hz)))
    print(f"presets: band frequencies at VI 0.85 V (MHz): {' '.join(f'{f / 1e6:.0f}' for f in frequencies)}", flush=True)

    # interpolate VI in the chosen band
    vdd = os.environ["SIGNOFF_VDD"]
    levels = [0.65, 0.85, 1.05]
    sweep = "\n".join(deck).replace("{vdd}", vdd)
    sweep = re.sub(r"(?s)let band = 0.*?\nend\n", "\n".join([
        *(f"alter vband{index} dc = {float(vdd) * (band >> index & 1)}" for index in range(4)),
        *(f"alter vvi dc = {level}\ntran 20p 30n 0 20p\nwrdata vi{index} v(divck)" for index, level in enumerate(levels)),
        ""]), sweep)
    spice.run(sweep, folder, "vi")
    points = []
    for index, level in enumerate(levels):
        time, value = spice.read_wrdata(folder / f"vi{index}", ["divck"])["divck"]
        points.append(measure.frequency(time, value, float(vdd) / 2, skip=10e-9))
    vi, slope = lock_point(levels, points, target_hz)
    print(f"presets: band {band}, VI {vi:.3f} V for {target_hz / 1e6:.0f} MHz "
          f"(Kvi {slope / 1e6:.0f} MHz/V)", flush=True)
    if not 0.45 <= vi <= 1.25:
        raise RuntimeError(f"the lock point VI = {vi:.3f} V in band {band} is outside 0.45 to 1.25 V")
    return band, vi


def loop_deck(header, netlist, ratio, band, vi, ref_start, stop, title):
    """The whole transistor loop: REF and control pins through kit cells, CLKOUT on the 200 fF clock root."""
    codes = ratio_codes(ratio) | bits("PCODE", NOMINAL_CODE, 4) | bits("ICODE", NOMINAL_CODE, 4) | bits("BAND", band, 4)
    codes |= {"FUP": 0, "FDN": 0, "HOLD": 0, "EN": 1}
    pins = {name: tie(level) for name, level in codes.items()}
    enable = ref_start - 8e-9
    lines = [head(header, netlist, title),
             "xpll vdd_ip vss ref {EN} pfden rstb {FUP} {FDN} {HOLD} {PCODE3} {PCODE2} {PCODE1} {PCODE0}".format(**pins),
             "+ {ICODE3} {ICODE2} {ICODE1} {ICODE0} {BAND3} {BAND2} {BAND1} {BAND0}".format(**pins),
             "+ {DIVN2} {DIVN1} {DIVN0} {DIVK1} {DIVK0} clkout fb vilo vihi lyncet_pll".format(**pins),
             "xroot clkout vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
             "xvilo vilo vss vss vdd_bench vdd_bench vilo_load sky130_fd_sc_hd__buf_2",
             "xvihi vihi vss vss vdd_bench vdd_bench vihi_load sky130_fd_sc_hd__buf_2",

             # reference through 100 ohm and two kit buffers
             f"vref ref_src 0 pulse(0 {{vdd}} {ref_start - 0.3e-9:.6e} 200p 200p {0.5 / FREF - 200e-12:.6e} {1 / FREF:.6e})",
             "rref ref_src ref_r 100",
             "xrefa ref_r vss vss vdd_bench vdd_bench ref_a sky130_fd_sc_hd__buf_2",
             "xrefb ref_a vss vss vdd_bench vdd_bench ref sky130_fd_sc_hd__buf_4",

             # reset release and detector enable from the controller's pins
             "vrstb rstb_src 0 pwl(0 0 5n 0 5.2n {vdd})",
             "xrstb rstb_src vss vss vdd_bench vdd_bench rstb sky130_fd_sc_hd__buf_2",
             f"vpfden pfden_src 0 pwl(0 0 {enable:.6e} 0 {enable + 0.2e-9:.6e} {{vdd}})",
             "xpfden pfden_src vss vss vdd_bench vdd_bench pfden sky130_fd_sc_hd__buf_2",

             # FB loaded as the controller's counter input would be
             "xfbload fb vss vss vdd_bench vdd_bench fb_load sky130_fd_sc_hd__buf_2",

             f".ic v(xpll.vi)={vi:.4f} v(xpll.outp)=0 v(xpll.outn)={{vdd}}",
             ".control",
             "set num_threads=1",
             "save v(ref) v(fb) v(xpll.vi) v(xpll.vp) v(xpll.vmid) i(vdd_ip)",
             f"tran 25p {stop:.6e} 0 25p",
             "wrdata loop v(ref) v(fb) v(xpll.vi) v(xpll.vp) v(xpll.vmid) i(vdd_ip)",
             ".endc",
             ".end"]
    return "\n".join(lines)


def main():
    header, netlist = spice.signoff_files()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    ratio = int(os.environ.get("SIGNOFF_RATIO", "32"))
    target = ratio * FREF
    print(f"lock bench: corner {os.environ.get('SIGNOFF_CORNER', '?')}, ratio {ratio}, {target / 1e6:.0f} MHz", flush=True)

    # presets from a short characterisation
    band, vi = characterise(header, netlist, folder, target)

    # find the FB edges with the detector held off
    print("pre-run: FB edges with the detector disabled", flush=True)
    names = ["ref", "fb", "vi", "vp", "vmid", "idd"]
    probe = loop_deck(header, netlist, ratio, band, vi, 1e-6, 5e-9 + 2.75 / FREF, "Lyncet lock bench pre-run")
    spice.run(probe.replace("{vdd}", str(vdd)), folder, "prerun")
    time, fb = spice.read_wrdata(folder / "loop", names)["fb"]
    edges = measure.crossings(time, fb, vdd / 2, 1)
    edges = edges[edges > 5e-9 + 1.5 / FREF]
    if edges.size < 1:
        raise RuntimeError("FB gave no rising edge in the pre-run")
    ref_start = edges[0] - PHASE_STEP
    print(f"pre-run: first settled FB edge at {edges[0] * 1e9:.2f} ns, REF starts {PHASE_STEP * 1e9:.0f} ns ahead", flush=True)

    # closed loop from the phase step
    stop = ref_start + RUN_AFTER_STEP
    print(f"closed loop: {stop * 1e6:.2f} us", flush=True)
    deck = loop_deck(header, netlist, ratio, band, vi, ref_start, stop, "Lyncet lock bench closed loop")
    spice.run(deck.replace("{vdd}", str(vdd)), folder, "loop")
    traces = spice.read_wrdata(folder / "loop", names)
    time = traces["ref"][0]
    ref_edges = measure.crossings(time, traces["ref"][1], vdd / 2, 1)
    fb_edges = measure.crossings(time, traces["fb"][1], vdd / 2, 1)
    result = lockmeasure.evaluate(ref_edges, fb_edges)

    # power of the IP over the last 400 ns, up to the last point ngspice wrote
    idd = -traces["idd"][1]
    power = measure.average_power(time, idd, vdd, time[-1] - 400e-9, time[-1])

    # keep the error trace for the plot
    with open(folder / "lock_errors.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["time_s", "error_s"])
        writer.writerows(zip(result.times, result.errors))
    with open(folder / "lock_controls.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["time_s", "vi_v", "vp_v", "vmid_v"])
        step = max(1, time.size // 4000)
        writer.writerows(zip(time[::step], traces["vi"][1][::step], traces["vp"][1][::step], traces["vmid"][1][::step]))

    for line in lockmeasure.figures(result):
        print(line)
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"vi_lock_v = {traces['vi'][1][-1]:.4f}")
    print(f"band = {band}")
    print(f"ratio = {ratio}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as error:
        print(f"lock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
