"""Phase noise plot by source"""

import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read_phase_noise(path):
    """Frequencies and {source: dBc/Hz} from the loop bench's phase_noise.csv, and its comment line."""
    path = Path(path)
    with open(path, newline="") as source:
        lines = source.read().split("\n")
    comment = " ".join(line.lstrip("# ") for line in lines if line.startswith("#"))
    rows = list(csv.reader(line for line in lines if line.strip() and not line.startswith("#")))
    if len(rows) < 3 or rows[0][0] != "frequency_hz" or len(rows[0]) < 2:
        raise ValueError(f"{path} is not a phase noise table")
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError:
        raise ValueError(f"{path} holds a value that is not a number") from None
    if data.shape[1] != len(rows[0]) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path} has rows of the wrong length or values that are not finite")
    return data[:, 0], {name: data[:, index] for index, name in enumerate(rows[0]) if index}, comment


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="phase_noise.csv of a loop bench run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--run", default="the loop bench at tt", help="the run that made the table, for the title")
    arguments = parser.parse_args()

    # each source and their power sum
    frequency, sources, comment = read_phase_noise(arguments.table)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=90)
    axes.set_prop_cycle(color=plt.cm.tab20.colors)
    total = 10 * np.log10(sum(10 ** (values / 10) for values in sources.values()))
    for name, values in sources.items():
        axes.semilogx(frequency, values, linewidth=1, label=name)
    axes.semilogx(frequency, total, color="black", linewidth=2, label="sum")
    # sources far below the sum would only stretch the scale
    axes.set_ylim(total.max() - 60, total.max() + 5)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise estimate by source, {arguments.run} (model)", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=6, loc="lower left")
    figure.text(0.01, 0.01, "Estimate from simulated sensitivities and device noise; reference ideal.", fontsize=6)
    figure.tight_layout()
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output)
    print(f"plot_noise: wrote {arguments.output} from {arguments.table} ({comment})")


if __name__ == "__main__":
    main()
