"""Stand-in presets for the lock bench"""

from dataclasses import dataclass

import numpy as np

from . import characterise, measure, model, spice

STANDIN_CELLS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__conb_1"]
VI_POINTS = (0.45, 0.65, 0.85, 1.05, 1.25)
VP_POINTS = (-0.1, 0.0, 0.1)


def _deck(header, netlist, vdd, settings):
    lines = ["* Lyncet lock bench stand-in ring runs",
             f'.include "{header}"',
             f'.include "{netlist}"',
             spice.kit_cells(STANDIN_CELLS),
             f"vdd vdd 0 {vdd}",
             "vss vss 0 0",
             "xtie vss vss vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1",
             "xbias vdd vss tie_hi iring ipu iiu vmid bias",
             "xipu ipu ipu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5",
             "xiiu iiu iiu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5",
             "vvi vi_source 0 0.85",
             "rvi vi_source vi 1k",
             "evp vp_level 0 vmid 0 1",
             "vstep vp_source vp_level 0",
             "rvp vp_source vp 1k",
             *(f"vband{bit} band{bit}_source 0 0\n"
               f"xband{bit} band{bit}_source vss vss vdd vdd band{bit} sky130_fd_sc_hd__buf_2" for bit in range(4)),
             "xring vdd vss vi vp band3 band2 band1 band0 iring outp outn ring",
             "xclkbuf vdd vss outp outn divck clkout clkbuf",
             "xroot clkout vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
             "xdivck divck vss vss vdd vdd divck_load sky130_fd_sc_hd__buf_2",
             ".control",
             "set num_threads=1"]
    for index, (band, vi, vp) in enumerate(settings):
        lines += [f"alter vband{bit} dc = {vdd * (band >> bit & 1):g}" for bit in range(4)]
        lines += [f"alter vvi dc = {vi}", f"alter vstep dc = {vp}", "tran 20p 30n 0 20p", f"wrdata run{index} v(divck)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _frequencies(header, netlist, folder, vdd, settings, name):
    outputs = [f"run{index}" for index in range(len(settings))]
    spice.run(_deck(header, netlist, vdd, settings), folder, name, outputs=outputs)
    result = []
    for output in outputs:
        time, value = spice.read_wrdata(folder / output, ["divck"])["divck"]
        result.append(measure.frequency(time, value, vdd / 2, skip=10e-9))
    return np.array(result)


def parameters(header, netlist, folder, vdd, corner):
    """A coarse table: every band at one point, and the band nearest 800 MHz on a 3 by 3 grid."""
    bands = _frequencies(header, netlist, folder, vdd, [(band, 0.85, 0.0) for band in range(16)], "standin_bands")
    chosen = int(np.argmin(np.abs(bands - 800e6)))
    grid = [(chosen, vi, vp) for vi in VI_POINTS for vp in VP_POINTS]
    shape = _frequencies(header, netlist, folder, vdd, grid, "standin_grid").reshape(len(VI_POINTS), len(VP_POINTS))
    table = np.array([shape / shape[2, 1] * bands[band] for band in range(16)])
    pumps = characterise.pumps(header, netlist, folder, vdd)
    return model.Parameters(model.TuningTable(np.array(VI_POINTS), np.array(VP_POINTS), table), pumps, corner=corner)


@dataclass
class Entry:
    ratio: int
    band: int
    pcode: int
    icode: int
    kick: int = 0
    valid: bool = True


def calibrate(parameters, ratios=range(16, 33)):
    """Codes that put fc nearest 1.9 MHz and wc/wz nearest 4.75 in the band nearest each ratio's frequency."""
    table, pumps = parameters.table, parameters.pumps
    result = {}
    for ratio in ratios:
        target = ratio * model.FREF
        band = int(np.argmin([abs(table.frequency(b, parameters.vi_preset) - target) for b in range(table.bands)]))
        vi = table.lock_vi(band, target)
        kvi, kvp = table.gains(band, vi)
        best = None
        for pcode in range(16):
            for icode in range(16):
                g = kvp * pumps.ip(pcode) * pumps.rp_ohm
                gi = kvi * pumps.ii(icode) / pumps.ci_f
                fc = g / (2 * np.pi * ratio)
                spread = (fc / 1.9e6 - 1) ** 2 + (2 * np.pi * fc * g / gi / 4.75 - 1) ** 2
                if best is None or spread < best[0]:
                    best = (spread, pcode, icode)
        result[ratio] = Entry(ratio, band, best[1], best[2], valid=bool(np.isfinite(vi)))
    return result

