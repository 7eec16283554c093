"""Table of the crossing runs"""

import argparse
import csv
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path


@dataclass
class Row:
    name: str
    figure: str
    about: str = ""
    unit: str = ""
    low: float | None = None
    high: float | None = None
    stretch: bool = False
    samples: int = 0
    at: dict = field(default_factory=dict)

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f">= {self.low:g}"
        if self.high is not None:
            return f"<= {self.high:g}"
        return "recorded"

    def margin(self, value):
        """Distance inside the nearer bound, negative outside it; None with no bound."""
        sides = []
        if self.low is not None:
            sides.append(value - self.low)
        if self.high is not None:
            sides.append(self.high - value)
        return min(sides) if sides else None


@dataclass
class Run:
    group: str
    config: Path
    benches: list
    at: dict


def read_config(path, seen=None):
    """Rows of a configuration and of every file that it includes."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise ValueError(f"{path} is included twice")
    seen.add(path.resolve())
    with path.open("rb") as handle:
        data = tomllib.load(handle)
    rows = []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows += read_config(include, seen)
    for entry in data.get("spec", []):
        rows.append(Row(name=entry["name"], figure=entry["figure"], about=entry.get("about", ""),
                        unit=entry.get("unit", ""), low=entry.get("min"), high=entry.get("max"),
                        stretch=entry.get("stretch", False), samples=entry.get("samples", 0),
                        at=entry.get("at", {})))
    return rows


def same_value(first, second):
    try:
        return math.isclose(float(first), float(second))
    except (TypeError, ValueError):
        return str(first) == str(second)


def expected_rows(rows, run):
    """Rows that a run of the benches at one crossing must give, without samples and at the run's settings."""
    chosen = []
    for row in rows:
        if row.bench not in run.benches or row.samples:
            continue
        if any(key in run.at and not same_value(value, run.at[key]) for key, value in row.at.items()):
            continue
        chosen.append(row)
    return chosen


def parse_run(text):
    """GROUP=CONFIG:BENCH,BENCH[:NAME=VALUE,NAME=VALUE]"""
    try:
        group, rest = text.split("=", 1)
        parts = rest.split(":")
        config, benches = parts[0], parts[1]
        settings = parts[2] if len(parts) > 2 else ""
        if len(parts) > 3 or not group or not config or not benches:
            raise ValueError
        at = dict(item.split("=", 1) for item in settings.split(",")) if settings else {}
    except ValueError:
        raise ValueError(f"run '{text}' is not GROUP=CONFIG:BENCH,BENCH[:NAME=VALUE]") from None
    return Run(group, Path(config), benches.split(","), at)


def read_values(path):
    """Rows of one values.csv as (row, where, value text, unit, netlist)."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: the run did not finish")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        needed = {"row", "where", "value", "unit", "netlist"}
        if reader.fieldnames is None or not needed <= set(reader.fieldnames):
            raise ValueError(f"{path} has no header with {', '.join(sorted(needed))}")
        return list(reader)


def place_of(where):
    return where.split(",")[0].split(" ")[0].strip()


@dataclass
class Cell:
    value: float | None
    unit: str
    netlist: str
    status: str
    note: str = ""

    def text(self):
        if self.value is None:
            return f"missing ({self.note})" if self.note else "missing"
        mark = {"schematic": " (S)", "layout": " (X)"}.get(self.netlist, f" ({self.netlist})" if self.netlist else "")
        return f"{self.value:.4g}{' ' + self.unit if self.unit else ''}{mark}, {self.status}"


def judge(row, values, crossing):
    """The worst value of a row at one crossing against its limit."""
    found = []
    for entry in values:
        if entry["row"] != row.name or place_of(entry["where"]) != crossing:
            continue
        try:
            value = float(entry["value"])
        except ValueError:
            return Cell(None, row.unit, "", "missed", f"unparsed value '{entry['value']}'")
        if not math.isfinite(value):
            return Cell(None, row.unit, "", "missed", f"value '{entry['value']}'")
        found.append((value, entry))
    if not found:
        return Cell(None, row.unit, "", "missed", "no value")
    margins = [row.margin(value) for value, _ in found]
    if margins[0] is None:
        value, entry = found[0]
        return Cell(value, entry["unit"] or row.unit, entry["netlist"], "recorded")
    index = min(range(len(found)), key=lambda item: margins[item])
    value, entry = found[index]
    status = "met" if margins[index] >= 0 else "missed"
    if row.stretch:
        status += " (stretch)"
    return Cell(value, entry["unit"] or row.unit, entry["netlist"], status)


def gather(root, crossings, runs):
    """Table lines and the number of misses, over every run and crossing."""
    root = Path(root)
    lines = ["| Row | Limit | Bench | " + " | ".join(crossings) + " |",
             "|---|---|---|" + "---|" * len(crossings)]
    misses = 0
    for run in runs:
        rows = expected_rows(read_config(run.config), run)
        if not rows:
            raise ValueError(f"run {run.group} has no row for benches {', '.join(run.benches)}")
        cells = {}
        for crossing in crossings:
            path = root / crossing / run.group / "spec" / "values.csv"
            try:
                values = read_values(path)
            except (OSError, ValueError) as error:
                print(f"crossings: {error}", flush=True)
                values = None
            for row in rows:
                cell = judge(row, values, crossing) if values is not None else \
                    Cell(None, row.unit, "", "missed", "run gave no values.csv")
                cells[row.name, crossing] = cell
                if cell.value is None or cell.status == "missed":
                    misses += 1
        for row in rows:
            settings = ", ".join(f"{key} {value}" for key, value in run.at.items())
            bench = row.bench + (f" ({settings})" if settings else "")
            unit = f" {row.unit}" if row.unit and row.limit() != "recorded" else ""
            lines.append(f"| {row.name} | {row.limit()}{unit} | {bench} | "
                         + " | ".join(cells[row.name, crossing].text() for crossing in crossings) + " |")
    return lines, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="One table of every crossing run's figures against its limits")
    parser.add_argument("root", help="folder that holds CROSSING/GROUP/spec/values.csv")
    parser.add_argument("--crossings", required=True, help="corner names, with commas between them")
    parser.add_argument("--run", action="append", required=True, help="GROUP=CONFIG:BENCH,BENCH[:NAME=VALUE]")
    parser.add_argument("--output", help="markdown file for the table")
    options = parser.parse_args(argv)

    crossings = [name for name in options.crossings.split(",") if name]
    runs = [parse_run(text) for text in options.run]
    print(f"crossings: reading {len(runs)} runs at {len(crossings)} crossings under {options.root}", flush=True)
    lines, misses = gather(options.root, crossings, runs)
    table = "\n".join(lines) + "\n"
    print(table, end="")
    if options.output:
        Path(options.output).write_text(table)
        print(f"crossings: table written to {options.output}")
    print(f"crossings: {misses} figures missed or missing")
    return 1 if misses else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"crossings table failed: {error}", file=sys.stderr)
        sys.exit(2)
