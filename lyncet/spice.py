"""ngspice runs for the command benches"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open input file|could not find a valid modelname", re.M)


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


def run(deck, folder, name, minutes=60):
    """Write the deck, run ngspice in batch mode on one thread, and return its log. Any error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.spice"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                              timeout=minutes * 60)
    text = log.read_text(errors="replace")
    errors = [line for line in text.split("\n") if ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed on {path} (exit {done.returncode}): {(errors or ['no error line'])[0].strip()}")
    return text


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, as {name: (time, value)}; the file holds a time and value pair per vector."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise RuntimeError(f"{path} has {data.shape[1]} columns, not {2 * len(names)} for {len(names)} vectors")
    return {name: (data[:, 2 * index], data[:, 2 * index + 1]) for index, name in enumerate(names)}
