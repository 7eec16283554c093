"""Ring tuning plot"""

import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def read_tuning(path):
    """{band: ([VI], [MHz])} from a tuning.csv of the ring bench."""
    bands = {}
    with open(path, newline="") as source:
        for row in csv.DictReader(source):
            try:
                band, level, frequency = int(row["band"]), float(row["vi_v"]), float(row["f_mhz"])
            except (KeyError, TypeError, ValueError):
                raise ValueError(f"{path}: row without band, vi_v and f_mhz: {row}") from None
            levels, frequencies = bands.setdefault(band, ([], []))
            levels.append(level)
            frequencies.append(frequency)
    if sorted(bands) != list(range(16)):
        raise ValueError(f"{path} holds bands {sorted(bands)}, not 0 to 15")
    return bands


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tuning", nargs="?", default=ROOT / "build/signoff/lyncet.sim.ring/spec/ring/tt/tuning.csv")
    parser.add_argument("--output", default=ROOT / "doc/plots/ring_tuning_tt.png")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()

    # plot every band against VI
    bands = read_tuning(arguments.tuning)
    figure, axes = plt.subplots(figsize=(5, 4), dpi=100)
    colours = plt.cm.viridis
    for band, (levels, frequencies) in sorted(bands.items()):
        order = sorted(range(len(levels)), key=levels.__getitem__)
        axes.plot([levels[i] for i in order], [frequencies[i] for i in order], marker="o", markersize=3,
                  color=colours(band / 15), label=str(band) if band in (0, 5, 10, 15) else None)
    axes.set_xlabel("VI (V), VP at 0.85 V")
    axes.set_ylabel("ring frequency (MHz)")
    axes.set_title(f"Ring tuning, all 16 bands ({arguments.corner})")
    axes.grid(True, alpha=0.3)
    axes.legend(title="BAND", fontsize=8)
    figure.tight_layout()

    # write the figure
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
