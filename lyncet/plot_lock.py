"""Lock transient plot"""

import argparse
import csv
from pathlib import Path


def read_columns(path, names):
    """Columns of a CSV file as lists of floats, raising on a missing file, column or value."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path} does not exist: run the lock bench first")
    with open(path, newline="") as source:
        rows = list(csv.DictReader(source))
    if not rows or any(name not in rows[0] for name in names):
        raise RuntimeError(f"{path} lacks one of the columns {names}")
    try:
        return [[float(row[name]) for row in rows] for name in names]
    except (TypeError, ValueError):
        raise RuntimeError(f"{path} holds a value that is not a number") from None


def title(run):
    return f"Lock transient, {run}\nwhole transistor loop (schematic) against the model"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Per-cycle error and control voltages of a lock bench run")
    parser.add_argument("errors", help="lock_errors.csv of a lock bench run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--run", required=True, help="the run that made the records, for the title")
    arguments = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # read the per-cycle errors and the control voltages
    time, error, predicted = read_columns(arguments.errors, ["time_s", "error_s", "model_error_s"])
    controls = Path(arguments.errors).with_name("lock_controls.csv")
    control_time, vi, vp = read_columns(controls, ["time_s", "vi_v", "vp_v"])

    # draw both panels
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True, dpi=100)
    top.plot([t * 1e6 for t in time], [e * 1e9 for e in error], "o-", markersize=3, label="transistors")
    top.plot([t * 1e6 for t in time], [e * 1e9 for e in predicted], "--", linewidth=1,
             label="model from the measured free-running offset")
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("FB - REF (ns)")
    top.set_title(title(arguments.run), fontsize=9)
    top.legend(loc="best", fontsize=7)
    bottom.plot([t * 1e6 for t in control_time], vi, label="VI")
    bottom.plot([t * 1e6 for t in control_time], vp, label="VP")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("V")
    bottom.legend(loc="best")
    figure.tight_layout()
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output)
    print(f"plot_lock: wrote {arguments.output} from {arguments.errors} ({arguments.run})")


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as error:
        raise SystemExit(f"plot_lock failed: {error}") from None
