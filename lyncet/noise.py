"""Random jitter estimate from the ring's impulse sensitivity and device noise"""

import csv
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import characterise, measure, model, spice

BAND_HZ = (10e3, 12.5e6)
POINTS_PER_DECADE = 10

# ngspice runs side by side
PROCESSES = 2

# Impulse sensitivity: small charge kicks on OUTP, one every few ring cycles, each a little later in its cycle
KICKS = 20
KICK_SPACING = 3
KICK_CHARGE = 2e-15
KICK_WIDTH = 10e-12
WARM_CYCLES = 8
TAIL_CYCLES = 4
KICK_SKIP = 1.5
ISF_POINTS_PER_CYCLE = 40

# Supply sensitivity: a small current step into the ring's supply node after the kicks
SUPPLY_STEP_A = 20e-6
SUPPLY_SETTLE_CYCLES = 5
SUPPLY_MEASURE_CYCLES = 4

# Device noise of the ring's core, at this many points of one cycle
PHASES = 16
CORE_NODES = ("OUTP", "OUTN", "P1", "P2", "N1", "N2")
SUPPLY_NODE = "VR"
STAGES_SIDES = 6

PUMP_VI_INDUCTANCE = "1e6"


# Decks

def exposed_ring(netlist_text, nodes):
    """The ring's subcircuit again as ring_probe, with inner nodes added as ports."""
    text = re.sub(r"\n\+", " ", netlist_text)
    found = re.search(r"(?ims)^\.subckt\s+ring\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*", text)
    if not found:
        raise RuntimeError("the cells' netlist has no subcircuit ring")
    body = found.group(2)
    present = {word.upper() for line in body.split("\n") for word in line.split()[1:]}
    missing = [node for node in nodes if node.upper() not in present]
    if missing:
        raise RuntimeError(f"the ring has no inner node {', '.join(missing)}")
    return f".subckt ring_probe {found.group(1)} {' '.join(nodes)}\n{body}.ends ring_probe\n"


def probe_nets(inner):
    nets = characterise.ring_nets()
    nets.update({node: f"probe_{node.lower()}" for node in inner})
    return nets


def probe_instance(netlist_text, inner, nets):
    names = characterise.ports(netlist_text, "ring") + list(inner)
    missing = [port for port in names if port not in nets]
    if missing:
        raise RuntimeError(f"no bench net for ring port {', '.join(missing)}")
    return "xring " + " ".join(nets[port] for port in names) + " ring_probe"


def band_sources(band, vdd):
    return [f"vband{bit} band{bit}_source 0 {vdd * ((band >> bit) & 1):g}\n"
            f"xband{bit} band{bit}_source vss vss vdd vdd band{bit} sky130_fd_sc_hd__buf_1" for bit in range(4)]


def kick_times(period):
    """Centre of every kick; each lands 1/KICKS of a cycle later in its cycle than the one before."""
    return [(WARM_CYCLES + index * KICK_SPACING + index / KICKS) * period for index in range(KICKS)]


def isf_deck(header, netlist, vdd, band, vi, period, reference=False):
    """The ring at its lock point with charge kicks on OUTP, then a current step into its supply node.

    The reference deck runs the same transient with the kicks set to zero, for a second process.
    """
    lines, text = characterise.head(header, netlist, "Lyncet ring impulse sensitivity")
    inner = ("P1", "P2", "N1", "N2", SUPPLY_NODE)
    kicks = kick_times(period)
    amplitude = KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for centre in kicks:
        start = centre - KICK_WIDTH / 2
        points += [f"{start:.6e} 0", f"{start + 1e-12:.6e} {amplitude:.6e}",
                   f"{start + KICK_WIDTH - 1e-12:.6e} {amplitude:.6e}", f"{start + KICK_WIDTH:.6e} 0"]
    step_at = kicks[-1] + TAIL_CYCLES * period
    step = period / ISF_POINTS_PER_CYCLE
    tran = f"tran {step * 1e12:.3f}p {(step_at + (SUPPLY_SETTLE_CYCLES + SUPPLY_MEASURE_CYCLES) * period) * 1e9:.4f}n 0 " \
           f"{step * 1e12:.3f}p"
    lines += [
        "vring_supply vdd_ring 0 {vdd}",
        *characterise.bias_lines(text),
        *band_sources(band, vdd),
        f"vvi vi_source 0 dc {vi:.6f} ac 1",
        "rvi vi_source vi 1k",
        "evp vp_source 0 vmid 0 1",
        "rvp vp_source vp 1k",
        exposed_ring(text, inner),
        probe_instance(text, inner, probe_nets(inner)),
        *characterise.ring_load_lines(text),

        # kicks into OUTP, and the supply step into the ring's supply node
        "ikick vss outp pwl(" + " ".join(points) + ")",
        f"isupply vss probe_{SUPPLY_NODE.lower()} pwl(0 0 {step_at:.6e} 0 {step_at + 20e-12:.6e} {SUPPLY_STEP_A:.6e})",
        ".ic v(outp)=0 v(outn)={vdd}",
        ".control",
        "set num_threads=1",

    ]

    # the same run with the kicks and without them, to compare their crossings
    if reference:
        lines += ["alter @ikick[pwl] = [ " + " ".join(point.split()[0] + " 0" for point in points) + " ]",
                  tran, "wrdata isf_reference v(outp) v(outn)"]
    else:
        lines += [tran, "wrdata isf v(outp) v(outn) " + " ".join(f"v(probe_{node.lower()})" for node in inner)]
    lines += [".endc", ".end"]
    return "\n".join(lines).replace("{vdd}", f"{vdd}") + "\n", kicks, step_at


# Impulse sensitivity

def crossing_sequence(time, difference):
    """Every zero crossing of OUTP - OUTN in time order, and which of them rise."""
    rising = measure.crossings(time, difference, 0.0, 1)
    falling = measure.crossings(time, difference, 0.0, -1)
    edges = np.concatenate([rising, falling])
    order = np.argsort(edges)
    return edges[order], np.concatenate([np.ones(rising.size, bool), np.zeros(falling.size, bool)])[order]


def impulse_sensitivity(edges, rising, reference, kicks, period, charge=KICK_CHARGE, skip=KICK_SKIP):
    """Phase of each kick in its cycle (0 to 1, from a rising crossing) and the timing shift per charge in s/C.

    Each crossing of the kicked run is compared with the same crossing of a run without kicks; the shift of a kick
    is the change of that difference across it, each side averaged over the crossings between kicks, leaving out
    those within skip periods after a kick, where the ring is still recovering.
    """
    edges = np.asarray(edges, dtype=float)
    rising = np.asarray(rising, dtype=bool)
    reference = np.asarray(reference, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if edges.size < 8 or rising.shape != edges.shape or kicks.size == 0:
        raise ValueError("too few crossings or kicks for an impulse sensitivity")
    count = min(edges.size, reference.size)
    difference = edges[:count] - reference[:count]
    if np.any(np.abs(difference) > period / 4):
        raise ValueError("the kicked and reference runs do not cross together: the kicks are not small")
    edges = edges[:count]
    if kicks[0] < edges[2] or kicks[-1] > edges[-3]:
        raise ValueError("every kick needs crossings before and after it")

    # the difference on each side of every kick
    bounds = np.concatenate([[edges[0] - 1.0], kicks, [edges[-1] + 1.0]])
    levels = []
    for index in range(bounds.size - 1):
        settled = bounds[index] + (skip * period if index > 0 else 0.0)
        inside = (edges > settled) & (edges < bounds[index + 1])
        if not np.any(inside):
            raise ValueError("no settled crossing between two kicks")
        levels.append(float(np.mean(difference[inside])))
    shifts = np.diff(levels)

    # phase of each kick after the last rising crossing before it
    phases = []
    rising_edges = edges[rising[:count]]
    for kick in kicks:
        before = rising_edges[rising_edges <= kick]
        if before.size < 2:
            raise ValueError("a kick comes before two rising crossings")
        local = before[-1] - before[-2]
        phases.append(((kick - before[-1]) / local) % 1.0)
    return np.array(phases), shifts / charge


def supply_sensitivity(edges, rising, step_at, period, step=SUPPLY_STEP_A):
    """Change of ring frequency per ampere into the supply node, in Hz/A, from the periods before and after."""
    rising_edges = np.asarray(edges, dtype=float)[np.asarray(rising, dtype=bool)]
    before = rising_edges[(rising_edges < step_at) & (rising_edges > step_at - (TAIL_CYCLES - 0.5) * period)]
    after = rising_edges[rising_edges > step_at + SUPPLY_SETTLE_CYCLES * period]
    if before.size < 2 or after.size < 2:
        raise ValueError("too few cycles around the supply step")
    f_before = (before.size - 1) / (before[-1] - before[0])
    f_after = (after.size - 1) / (after[-1] - after[0])
    return (f_after - f_before) / step, f_before


# Noise runs

def frequencies():
    decades = math.log10(BAND_HZ[1] / BAND_HZ[0])
    return np.logspace(math.log10(BAND_HZ[0]), math.log10(BAND_HZ[1]), int(round(decades * POINTS_PER_DECADE)) + 1)


def noise_command(output, name):
    """A .noise sweep over the jitter band with every device's share, written to name."""
    # the sweep leaves its integrated totals as the current plot, and the spectra one before it
    return [f"noise v({output}) vvi dec {POINTS_PER_DECADE} {BAND_HZ[0]:g} {BAND_HZ[1]:g} 1", "setplot previous",
            "set wr_vecnames", "set wr_singlescale", f"wrdata {name} all", "destroy all"]


def transfer_commands(source, name):
    """The magnitude from one small-signal source to the supply pin current over the band, written to name."""
    # the noise runs' input source must be silent here
    return ["alter @vvi[acmag] = 0", f"alter @{source}[acmag] = 1",
            f"ac dec {POINTS_PER_DECADE} {BAND_HZ[0]:g} {BAND_HZ[1]:g}",
            "let gain = mag(v(supply_current))", "set wr_vecnames", "set wr_singlescale", f"wrdata {name} gain",
            f"alter @{source}[acmag] = 0", "alter @vvi[acmag] = 1", "destroy all"]


def read_transfer(path):
    """Frequencies and magnitudes from a wrdata of one transfer."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path} was not written")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise RuntimeError(f"{path} holds a value that is not a number") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path} is not a transfer of two columns")
    return data[:, 0], data[:, 1]


def name_separator(name, names):
    return "." if f"{name}.1overf" in names else "_"


def read_spectra(path):
    """Frequencies, the total output density and each device's density (V/rtHz) from a wrdata of a noise plot."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path} was not written")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 2:
        raise RuntimeError(f"{path} holds no noise data")
    names = lines[0]
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise RuntimeError(f"{path} holds a value that is not a number") from None
    if data.shape[1] != len(names) or "onoise_spectrum" not in names or not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path} is not a noise spectrum with a total")
    columns = {name: data[:, index] for index, name in enumerate(names)}

    # a device's own column is one that other columns (its generators) extend by one word; ngspice joins the
    # words with "_" for some device kinds and with "." for others
    generators = {}
    for name in names:
        found = re.match(r"^(onoise[._].+)[._]([A-Za-z0-9]+)$", name)
        if found and found.group(1) in columns and found.group(1) != "onoise_spectrum":
            generators.setdefault(found.group(1), []).append(found.group(2))
    devices = {name[len("onoise_"):]: columns[name] for name in generators}
    flicker = {name[len("onoise_"):]: columns[f"{name}{name_separator(name, names)}1overf"]
               for name, words in generators.items() if "1overf" in words}
    if not devices:
        raise RuntimeError(f"{path} names no device")
    summed = np.sqrt(sum(value ** 2 for value in devices.values()))
    if not np.allclose(summed, columns["onoise_spectrum"], rtol=0.02, atol=1e-30):
        raise RuntimeError(f"{path}: the devices' shares do not add up to the total")
    return columns["frequency"], columns["onoise_spectrum"], devices, flicker


def core_deck(header, netlist, vdd, band, vi, levels):
    """The ring with its core and supply nodes pinned at each phase; output is the current into OUTP's pin."""
    lines, text = characterise.head(header, netlist, "Lyncet ring core noise")
    inner = ("P1", "P2", "N1", "N2", SUPPLY_NODE)
    nets = probe_nets(inner)
    nets.update({"OUTP": "core_outp", "OUTN": "core_outn"})
    pinned = [*CORE_NODES, SUPPLY_NODE]
    node_net = {node: nets[node] for node in pinned}
    lines += [
        "vring_supply vdd_ring 0 {vdd}",
        *characterise.bias_lines(text),
        *band_sources(band, vdd),
        f"vvi vi_source 0 dc {vi:.6f} ac 1",
        "rvi vi_source vi 1k",
        "evp vp_source 0 vmid 0 1",
        "rvp vp_source vp 1k",
        exposed_ring(text, inner),
        probe_instance(text, inner, nets),
        *(f"vpin_{node.lower()} pin_{node.lower()} 0 {levels[node][0]:.6f}\n"
          f"vsense_{node.lower()} pin_{node.lower()} {node_net[node]} 0" for node in pinned),
        "hcore core_current 0 vsense_outp 1",
        ".control",
        "set num_threads=1",
    ]
    for phase in range(len(levels["OUTP"])):
        lines += [f"alter vpin_{node.lower()} dc = {levels[node][phase]:.6f}" for node in pinned]
        lines += noise_command("core_current", f"core_{phase}")
    lines += [".endc", ".end"]
    return "\n".join(lines).replace("{vdd}", f"{vdd}") + "\n"


def front_deck(header, netlist, vdd, band, codes, vi, levels, supply_level):
    """Bias, both pumps and the ring at lock, ring core and supply node pinned.

    With the pumps off, the first run's output is the current into the ring's supply pin, which carries the noise of
    the ring's own bias devices, the bias block, VMID through Rp and VP, and VI. Then both pumps are forced on
    together, with VP and VI held, for the noise of the pump currents.
    """
    lines, text = characterise.head(header, netlist, "Lyncet loop front end noise")
    inner = ("P1", "P2", "N1", "N2", SUPPLY_NODE)
    nets = probe_nets(inner)
    nets.update({"OUTP": "core_outp", "OUTN": "core_outn", SUPPLY_NODE: "ring_supply_node"})
    pcode, icode = codes
    bias = characterise.bias_nets() | {"IRING": "iring_bias", "VMID": "vmid_bias"}
    lines += [
        "vring_supply vdd_ring 0 {vdd}",
        characterise.instance(text, "bias", "xbias", bias),

        # IRING and VMID reach the ring through a sense and a series source, for their noise and sensitivity
        "vsense_iring iring_bias iring 0",
        "hiring iring_current 0 vsense_iring 1",
        "vvmid_ac vmid_bias vmid dc 0 ac 0",
        "iiring_ac 0 iring dc 0 ac 0",
        *band_sources(band, vdd),
        *(f"vcode_p{bit} code_p{bit}_source 0 {vdd * ((pcode >> bit) & 1):g}\n"
          f"xcode_p{bit} code_p{bit}_source vss vss vdd vdd pcode{bit} sky130_fd_sc_hd__buf_1" for bit in range(4)),
        *(f"vcode_i{bit} code_i{bit}_source 0 {vdd * ((icode >> bit) & 1):g}\n"
          f"xcode_i{bit} code_i{bit}_source vss vss vdd vdd icode{bit} sky130_fd_sc_hd__buf_1" for bit in range(4)),
        "vforce force_source 0 0",
        "xforce force_source vss vss vdd vdd force sky130_fd_sc_hd__buf_1",
        characterise.instance(text, "pump_p", "xpump_p", {
            "VDD": "vdd", "VSS": "vss", "UP": "tie_lo", "UPB": "tie_hi", "DN": "tie_lo", "DNB": "tie_hi",
            "FUP": "force", "FDN": "force", "IPU": "ipu", "VMID": "vmid", "VP": "vp",
            **{f"PCODE{bit}": f"pcode{bit}" for bit in range(4)}}),
        characterise.instance(text, "pump_i", "xpump_i", {
            "VDD": "vdd", "VSS": "vss", "UP": "tie_lo", "UPB": "tie_hi", "DN": "tie_lo", "DNB": "tie_hi",
            "KUP": "force", "KDN": "force", "HOLD": "tie_lo", "FLAGM": "tie_lo", "IIU": "iiu", "VMID": "vmid",
            "VI": "vi", "VILO": "vilo", "VIHI": "vihi", **{f"ICODE{bit}": f"icode{bit}" for bit in range(4)}}),
        "xvilo vilo vss vss vdd vdd vilo_load sky130_fd_sc_hd__buf_1",
        "xvihi vihi vss vss vdd vdd vihi_load sky130_fd_sc_hd__buf_1",

        # VI sits at the lock point through an inductor, which leaves it free inside the jitter band
        f"vvi vi_source 0 dc {vi:.6f} ac 1",
        f"lvi vi_source vi_hold {PUMP_VI_INDUCTANCE}",
        "vhold_i vi_hold vi 0",

        # VP is held at VMID only while the pumps are forced on
        "evp vp_held 0 vmid 0 1",
        "vhold_p vp_held vp_switch 0",
        "rhold_p vp_switch vp 1e15",

        exposed_ring(text, inner),
        probe_instance(text, inner, nets),
        *(f"vpin_{node.lower()} pin_{node.lower()} 0 {levels[node]:.6f}\n"
          f"vsense_{node.lower()} pin_{node.lower()} {nets[node]} 0" for node in CORE_NODES),
        f"vpin_supply pin_supply 0 {supply_level:.6f}",
        "vsense_supply pin_supply ring_supply_node 0",
        "hsupply supply_current 0 vsense_supply 1",
        "hpump_p pump_p_current 0 vhold_p 1",
        "hpump_i pump_i_current 0 vhold_i 1",
        ".control",
        "set num_threads=1",
        *noise_command("supply_current", "front_supply"),
        *noise_command("vmid", "front_vmid"),
        *noise_command("iring_current", "front_iring"),
        *transfer_commands("vvmid_ac", "front_vmid_gain"),
        *transfer_commands("iiring_ac", "front_iring_gain"),
        "alter rhold_p = 1e-3",
        "alter lvi = 1e-12",
        f"alter vforce dc = {vdd}",
        *noise_command("pump_p_current", "front_pump_p"),
        *noise_command("pump_i_current", "front_pump_i"),
        ".endc",
        ".end",
    ]
    return "\n".join(lines).replace("{vdd}", f"{vdd}") + "\n"


# Budget

def integrate(frequency, density):
    """The integral of a one-sided density over the jitter band, trapezoids on a fine log grid."""
    grid = np.logspace(math.log10(BAND_HZ[0]), math.log10(BAND_HZ[1]), 2001)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    return float(np.trapezoid(values, grid))


def group_of(device, rp_devices):
    """Source group of a device in the front-end run, from its instance path."""
    name = device.lower()
    if any(f".xpump_p.{rp.lower()}." in name or name.endswith(f".xpump_p.{rp.lower()}") for rp in rp_devices):
        return "Rp"
    for prefix, group in ((".xbias.", "bias through IRING and VMID"), (".xpump_p.", "pump_p off"),
                          (".xpump_i.", "pump_i and Ci"), (".xring.", "ring bias devices")):
        if prefix in name:
            return group
    return "kit buffers on the control pins"


def resistors_between(netlist_text, cell, first, second):
    """Names of resistor instances in a cell whose two ends are the nets first and second."""
    text = re.sub(r"\n\+", " ", netlist_text)
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\s+[^\n]*\n(.*?)^\.ends", text)
    if not found:
        raise RuntimeError(f"the cells' netlist has no subcircuit {cell}")
    names = []
    for line in found.group(1).split("\n"):
        words = line.split()
        if len(words) >= 4 and words[0][0] in "xXrR" and "res" in " ".join(words).lower():
            if {words[1].upper(), words[2].upper()} == {first, second}:
                names.append(words[0])
    return names


def jitter_budget(header, netlist, folder, vdd, parameters, entry, vi, write_spectra=True):
    """Random jitter in s rms at the ratio's output, integrated over the band, for each noise source.

    Every figure is an estimate from simulated sensitivities and device noise, with the reference taken as ideal.
    """
    folder = Path(folder)
    period = 1 / (entry.ratio * model.FREF)
    text = Path(netlist).read_text(errors="replace")

    # impulse and supply sensitivity from the kicked run, beside a plain run
    print(f"noise: ring impulse sensitivity, {KICKS} kicks of {KICK_CHARGE * 1e15:g} fC on OUTP, "
          f"band {entry.band}, VI {vi:.3f} V", flush=True)
    deck, kicks, step_at = isf_deck(header, netlist, vdd, entry.band, vi, period)
    plain_deck, _, _ = isf_deck(header, netlist, vdd, entry.band, vi, period, reference=True)
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        characterise.results([pool.submit(spice.run, deck, folder / "isf", "isf", outputs=["isf"]),
                              pool.submit(spice.run, plain_deck, folder / "isf", "isf_reference",
                                          outputs=["isf_reference"])])
    names = ["outp", "outn", "p1", "p2", "n1", "n2", "vr"]
    traces = spice.read_wrdata(folder / "isf" / "isf", names)
    time, outp = traces["outp"]
    edges, rising = crossing_sequence(time, outp - traces["outn"][1])
    plain = spice.read_wrdata(folder / "isf" / "isf_reference", ["outp", "outn"])
    reference, _ = crossing_sequence(plain["outp"][0], plain["outp"][1] - plain["outn"][1])
    phases, sensitivity = impulse_sensitivity(edges, rising, reference, kicks, period)
    supply_gain, f0 = supply_sensitivity(edges, rising, step_at, period)
    print(f"noise: ring at {f0 / 1e6:.1f} MHz, impulse sensitivity {np.abs(sensitivity).max() * 1e-3:.3f} ps/fC at "
          f"most, supply sensitivity {supply_gain / 1e6 * 1e-6:.3f} MHz/uA", flush=True)

    # node levels through one cycle before the kicks, for pinning
    rising_edges = edges[rising]
    reference = rising_edges[rising_edges < kicks[0] - period][-2]
    cycle = rising_edges[rising_edges > reference][0] - reference
    points = reference + (np.arange(PHASES) + 0.5) / PHASES * cycle
    named = {"OUTP": "outp", "OUTN": "outn", "P1": "p1", "P2": "p2", "N1": "n1", "N2": "n2", SUPPLY_NODE: "vr"}
    levels = {node: np.interp(points, *traces[key]) for node, key in named.items()}
    window = (time >= reference) & (time <= reference + cycle)
    supply_level = float(np.mean(traces["vr"][1][window]))

    # core and front-end .noise runs side by side
    print(f"noise: ring core .noise at {PHASES} points of the cycle", flush=True)
    print("noise: bias, pumps, Rp and the ring's bias devices by .noise at lock", flush=True)
    outputs = [f"core_{phase}" for phase in range(PHASES)]
    levels_static = {node: float(levels[node][0]) for node in CORE_NODES}
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        characterise.results([
            pool.submit(spice.run, core_deck(header, netlist, vdd, entry.band, vi, levels), folder / "core", "core",
                        outputs=outputs),
            pool.submit(spice.run, front_deck(header, netlist, vdd, entry.band, (entry.pcode, entry.icode), vi,
                                              levels_static, supply_level), folder / "front", "front",
                        outputs=["front_supply", "front_pump_p", "front_pump_i", "front_vmid", "front_iring",
                                 "front_vmid_gain", "front_iring_gain"])])

    # core device noise at each phase, weighted by the sensitivity there
    order = np.argsort(phases)
    weights = np.interp((np.arange(PHASES) + 0.5) / PHASES, phases[order], sensitivity[order], period=1.0)
    frequency = None
    drive = 0.0
    for phase, output in enumerate(outputs):
        frequency, total, _, _ = read_spectra(folder / "core" / output)
        drive = drive + weights[phase] ** 2 * total ** 2
    drive = STAGES_SIDES * drive / PHASES
    ring_core = drive / (2 * np.pi * frequency) ** 2

    # front end: supply node current with the pumps off, then the pump currents forced on
    rp_devices = resistors_between(text, "pump_p", "VP", "VMID")
    frequency_front, _, devices, _ = read_spectra(folder / "front" / "front_supply")
    if not np.allclose(frequency_front, frequency):
        raise RuntimeError("the noise runs do not share their frequencies")
    ring_referred = {"ring core (ISF-weighted device noise)": ring_core}
    for device, density in devices.items():
        group = group_of(device, rp_devices)
        timing = (supply_gain * density) ** 2 / (f0 ** 2 * (2 * np.pi * frequency) ** 2)
        ring_referred[group] = ring_referred.get(group, 0.0) + timing

    # IRING and VMID apart, each as its own noise times the ring's measured sensitivity to it
    attributed = {}
    for output, label in (("iring", "IRING"), ("vmid", "VMID")):
        _, total, _, _ = read_spectra(folder / "front" / f"front_{output}")
        _, gain = read_transfer(folder / "front" / f"front_{output}_gain")
        attributed[label] = (supply_gain * gain * total) ** 2 / (f0 ** 2 * (2 * np.pi * frequency) ** 2)
        unit, scale = ("pA", 1e12) if label == "IRING" else ("nV", 1e9)
        per = 1e-6 if label == "IRING" else 1.0
        print(f"noise: {label} {total[frequency.size // 2] * scale:.3g} {unit}/rtHz at "
              f"{frequency[frequency.size // 2] / 1e3:.0f} kHz, ring sensitivity "
              f"{supply_gain * gain[0] * per / 1e6:.4g} MHz/{'uA' if label == 'IRING' else 'V'}", flush=True)

    # pump current noise while the pumps conduct, for the reset pulse of every cycle; the bias's share of it
    # comes through IPU and IIU
    duty = parameters.pumps.reset_delay_s / model.PERIOD
    detector_referred = {}
    for pump, current, reference in (("pump_p", parameters.pumps.ip(entry.pcode), "IPU"),
                                     ("pump_i", parameters.pumps.ii(entry.icode), "IIU")):
        _, _, devices, flicker = read_spectra(folder / "front" / f"front_{pump}")
        for device, density in devices.items():
            slow = flicker.get(device, np.zeros_like(density)) ** 2
            equivalent = duty * np.maximum(density ** 2 - slow, 0.0) + duty ** 2 * slow
            name = f"{reference} from the bias" if ".xbias." in device.lower() else f"{pump} on"
            detector_referred[name] = detector_referred.get(name, 0.0) + equivalent * (model.PERIOD / current) ** 2

    # shape by the loop at the lock point
    proportional, integral = model.loop_paths(parameters, entry.band, entry.pcode, entry.icode, entry.ratio,
                                              float(np.clip(vi, parameters.table.vi[0], parameters.table.vi[-1])),
                                              frequency)
    loop = proportional + integral
    ring_shape = np.abs(1 / (1 + loop)) ** 2
    shaped = {name: density * ring_shape for name, density in ring_referred.items()}
    for name, density in detector_referred.items():
        path = proportional if name.startswith(("pump_p", "IPU")) else integral
        shaped[name] = density * np.abs(path / (1 + loop)) ** 2

    if write_spectra:
        with open(folder / "phase_noise.csv", "w", newline="") as out:
            writer = csv.writer(out)
            out.write(f"# phase noise at {f0 / 1e6:.1f} MHz by source, closed loop, an estimate from simulated "
                      "sensitivities and device noise\n")
            writer.writerow(["frequency_hz", *shaped])
            for index, value in enumerate(frequency):
                writer.writerow([f"{value:.6g}", *(f"{phase_noise_dbc(density[index], f0):.3f}"
                                                    for density in shaped.values())])
    budget = {name: math.sqrt(integrate(frequency, density)) for name, density in shaped.items()}
    shares = {name: math.sqrt(integrate(frequency, density * ring_shape)) for name, density in attributed.items()}
    return budget, shares


def phase_noise_dbc(timing_density, carrier_hz):
    """Single-sideband phase noise in dBc/Hz from a one-sided timing density in s^2/Hz."""
    return 10 * math.log10(max((2 * math.pi * carrier_hz) ** 2 * timing_density / 2, 1e-300))
