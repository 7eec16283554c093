"""Lock transient plot"""

import csv
import sys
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
    return [[float(row[name]) for row in rows] for name in names]


def main(errors_path, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # read the per-cycle error and the control voltages
    time, error = read_columns(errors_path, ["time_s", "error_s"])
    controls = Path(errors_path).with_name("lock_controls.csv")
    control_time, vi, vp = read_columns(controls, ["time_s", "vi_v", "vp_v"])

    # draw both panels
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True, dpi=100)
    top.plot([t * 1e6 for t in time], [e * 1e9 for e in error], "o-", markersize=3)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("FB - REF (ns)")
    top.set_title("Lock transient at tt, 800 MHz, transistor loop (schematic)")
    bottom.plot([t * 1e6 for t in control_time], vi, label="VI")
    bottom.plot([t * 1e6 for t in control_time], vp, label="VP")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("V")
    bottom.legend(loc="best")
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m lyncet.plot_lock LOCK_ERRORS_CSV OUTPUT_PNG")
    main(sys.argv[1], sys.argv[2])
