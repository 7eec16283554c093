"""ngspice runs for the command benches"""

import os
import re
import subprocess
from functools import lru_cache
from pathlib import Path

import numpy as np

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal)\b|error:)|simulation\(s\) aborted|Simulation interrupted|"
                   r"no simulations run|Timestep too small|no such command|no such vector|Unable to open input file|"
                   r"could not find a valid modelname|can't find model|unknown subckt|Undefined parameter|"
                   r"is not a valid .* line, ignored|\bfailed!", re.M)


def signoff_files():
    """The header and netlist that signoff gives a command bench."""
    try:
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise RuntimeError(f"{missing.args[0]} is not set: run the bench through signoff (signoff sim CONFIG BENCH)") from None
    for path in (header, netlist):
        if not path.is_file():
            raise RuntimeError(f"{path} does not exist")
    return header, netlist


def signoff_run():
    """The run folder and supply that signoff gives a bench or a deck's post."""
    try:
        return Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise RuntimeError(f"{missing.args[0]} is not set: run the bench through signoff (signoff sim CONFIG BENCH)") from None


def run(deck, folder, name, outputs=(), allow=()):
    """Write the deck, run ngspice in batch mode on one thread, and return its log.

    The run is bounded by the deck's own simulated time and steps; the bench's time-out in signoff is the only
    clock on it.

    A non-zero exit, an error line in the log or a missing file of outputs (names in the folder) raises.
    Log lines that match a pattern of allow (for example a measure that a search expects to fail) are let through.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.spice"
    log = folder / f"{name}.log"

    # remove old outputs, so a failed run cannot leave the previous run's data behind
    targets = [folder / output for output in outputs]
    for target in targets + [log]:
        target.unlink(missing_ok=True)
    path.write_text(deck)

    # run ngspice on one thread
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, env=environment)
    except FileNotFoundError:
        raise RuntimeError("ngspice is not installed or not on PATH") from None

    # check the log and the outputs
    text = log.read_text(errors="replace")
    patterns = [re.compile(pattern) for pattern in allow]
    errors = [line.strip() for line in text.split("\n")
              if ERROR.search(line) and not any(pattern.search(line) for pattern in patterns)]
    if done.returncode != 0 or errors:
        first = errors[0] if errors else "no error line"
        raise RuntimeError(f"ngspice failed on {path} (exit {done.returncode}, {len(errors)} error lines): {first}")
    missing = [str(target) for target in targets if not target.is_file() or target.stat().st_size == 0]
    if missing:
        raise RuntimeError(f"ngspice did not write {', '.join(missing)} (log {log})")
    return text


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, as {name: (time, value)}; the file holds a time and value pair per vector.

    A header line (set wr_vecnames) is skipped. A wrong column count, a value that is not a number, unequal time
    columns or falling time raises.
    """
    path = Path(path)
    names = list(names)
    if not names:
        raise ValueError("no vector named")
    if not path.is_file():
        raise RuntimeError(f"{path} was not written")
    lines = [line for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if lines and not _is_number(lines[0].split()[0]):
        lines = lines[1:]
    if not lines:
        raise RuntimeError(f"{path} holds no data")

    # parse every row with the same column count
    columns = 2 * len(names)
    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) != columns:
            raise RuntimeError(f"{path} row {number} has {len(words)} columns, not {columns} for {len(names)} vectors")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise RuntimeError(f"{path} row {number} holds a value that is not a number: {line.strip()}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path} holds a value that is not finite")

    # check the scale columns
    time = data[:, 0]
    if any(not np.array_equal(data[:, 2 * index], time) for index in range(1, len(names))):
        raise RuntimeError(f"{path} has unequal scale columns")
    if np.any(np.diff(time) < 0):
        raise RuntimeError(f"{path} has a falling scale (two runs in one file?)")
    return {name: (data[:, 2 * index], data[:, 2 * index + 1]) for index, name in enumerate(names)}


def kit_library():
    """The kit's sky130_fd_sc_hd SPICE library."""
    try:
        root = Path(os.environ["PDK_ROOT"])
    except KeyError:
        raise RuntimeError("PDK_ROOT is not set") from None
    path = root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise RuntimeError(f"{path} does not exist")
    return path


@lru_cache(maxsize=4)
def _kit_subcircuits(path):
    blocks, name, lines = {}, None, []
    for line in Path(path).read_text().split("\n"):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if name is not None or len(words) < 2:
                raise RuntimeError(f"{path}: malformed .subckt line: {line.strip()}")
            name, lines = words[1].lower(), [line]
        elif name is not None:
            lines.append(line)
            if keyword == ".ends":
                blocks[name] = "\n".join(lines) + "\n"
                name = None
    if name is not None:
        raise RuntimeError(f"{path}: .subckt {name} has no .ends")
    return blocks


def _instantiated(block):
    cells = []
    for line in re.sub(r"\n\+", " ", block).split("\n"):
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0][0] in "xX":
            cells.append(words[-1].lower())
    return cells


def kit_cells(names):
    """The .subckt text of the named sky130_fd_sc_hd cells and of the cells they instantiate, each once.

    Names are full kit names (sky130_fd_sc_hd__buf_1). An unknown name raises and an empty list gives no text.
    """
    if isinstance(names, str):
        names = [names]
    blocks = _kit_subcircuits(str(kit_library()))
    wanted = [str(name).strip().lower() for name in names]
    unknown = [name for name in wanted if name not in blocks]
    if unknown:
        raise ValueError(f"not a sky130_fd_sc_hd cell: {', '.join(unknown)}")

    # collect instantiated cells depth first, dependencies ahead of their users
    order = []

    def visit(name):
        if name in order:
            return
        for cell in _instantiated(blocks[name]):
            if cell in blocks and cell != name:
                visit(cell)
        order.append(name)

    for name in wanted:
        visit(name)
    return "\n".join(blocks[name] for name in order)
