"""DVFS sequence plot"""

import argparse
import csv
import math
from pathlib import Path

COLUMNS = ("time_us", "peak_mhz")
STYLES = {"tt": ("C0", 1.2), "ss_hot": ("C3", 0.8), "ff_cold": ("C2", 0.8)}
DIVIDER_LIMIT_MHZ = 1000
REQUESTS = {"down_request": "400 MHz asked", "up_request": "800 MHz asked", "refused_request": "825 MHz asked, refused"}


def read_rows(path, names):
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path} does not exist: run the dvfs bench first")
    with open(path, newline="") as source:
        rows = list(csv.DictReader(source))
    if not rows or any(name not in rows[0] for name in names):
        raise RuntimeError(f"{path} lacks one of the columns {', '.join(names)}")
    return rows


def read_trace(path):
    """Time and highest output frequency of each half cycle in a dvfs_trace.csv, raising on a missing file,
    column or value."""
    rows = read_rows(path, COLUMNS)
    try:
        columns = [[float(row[name]) for row in rows] for name in COLUMNS]
    except (TypeError, ValueError):
        raise RuntimeError(f"{path} holds a value that is not a number") from None
    if not all(math.isfinite(value) for column in columns for value in column):
        raise RuntimeError(f"{path} holds a value that is not finite")
    if any(later <= earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise RuntimeError(f"{path} has times that do not rise")
    return columns


def read_requests(path):
    """Times of the three requests from the dvfs_events.csv beside a trace."""
    rows = read_rows(path, ("event", "time_us"))
    times = {}
    for row in rows:
        if row["event"] in REQUESTS:
            try:
                times[row["event"]] = float(row["time_us"])
            except (TypeError, ValueError):
                raise RuntimeError(f"{path} holds a time that is not a number") from None
    missing = [name for name in REQUESTS if name not in times or not math.isfinite(times[name])]
    if missing:
        raise RuntimeError(f"{path} has no time for {', '.join(missing)}")
    return times


def title(run):
    return f"DVFS sequence, {run}\nlyncet_ctrl in Icarus around the model (M)"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Output frequency against time through the DVFS sequence")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--trace", nargs=2, action="append", metavar=("CORNER", "CSV"), required=True,
                        help="a corner's name and its dvfs_trace.csv; repeat for more corners, the first marks "
                             "the requests from the dvfs_events.csv beside it")
    parser.add_argument("--run", required=True, help="the run that made the traces, for the title")
    arguments = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # read every file first, so a bad one draws nothing
    traces = [(corner, *read_trace(path)) for corner, path in arguments.trace]
    requests = read_requests(Path(arguments.trace[0][1]).with_name("dvfs_events.csv"))

    # draw the corners over each other, tt on top
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, time, frequency in sorted(traces, key=lambda trace: trace[0] == "tt"):
        colour, width = STYLES.get(corner, (None, 0.8))
        axes.plot(time, frequency, color=colour, linewidth=width, label=f"{corner}, highest {max(frequency):.0f} MHz")

    # mark the divider's tested speed and the requests
    axes.axhline(DIVIDER_LIMIT_MHZ, color="grey", linestyle="--", linewidth=0.7)
    axes.text(max(trace[1][-1] for trace in traces), DIVIDER_LIMIT_MHZ, "divider tested to 1 GHz ", fontsize=7,
              ha="right", va="bottom", color="grey")
    for name, label in REQUESTS.items():
        axes.axvline(requests[name], color="black", linestyle=":", linewidth=0.7)
        axes.text(requests[name], 0.03, f" {label}", fontsize=7, rotation=90, va="bottom",
                  transform=axes.get_xaxis_transform())
    axes.set_xlabel("time from the request for 400 MHz (us)")
    axes.set_ylabel("output frequency (MHz),\nhighest in each 20 ns")
    axes.set_title(title(arguments.run), fontsize=8)
    axes.legend(loc="upper left", bbox_to_anchor=(0.0, 0.92), fontsize=7)
    figure.tight_layout()
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output)
    print(f"plot_dvfs: wrote {arguments.output} from {len(traces)} traces ({arguments.run})")


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as error:
        raise SystemExit(f"plot_dvfs failed: {error}") from None
