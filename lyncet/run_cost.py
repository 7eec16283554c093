"""CPU time of a signoff run, by bench and run"""

import argparse
import re
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

# ngspice writes these with rusage. Its elapsed time counts from the start of the process; its analysis time
# counts the analyses since the circuit was loaded or reset, so it holds the whole run only in a deck without reset.
ELAPSED = re.compile(r"(?m)^Total elapsed time \(seconds\) = *(\S*)")
ANALYSIS = re.compile(r"(?m)^Total analysis time \(seconds\) = *(\S*)")
RESET = re.compile(r"(?im)^\s*reset\s*$")
CIRCUIT = re.compile(r"(?m)^Circuit: ")

# The CPU line that a command bench prints on exit (see usage_line); it covers the bench and every tool it waited for
USAGE = re.compile(r"(?m)^run_cost: CPU time (\S*) s\b")

# Logs that signoff writes for one run of a bench
BENCH_LOGS = ("run.log", "post.log", "command.log")


def usage_line():
    """The CPU time of this process and of the child processes it has waited for, as run_cost reads it."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own_seconds = own.ru_utime + own.ru_stime
    child_seconds = children.ru_utime + children.ru_stime
    return (f"run_cost: CPU time {own_seconds + child_seconds:.2f} s (own {own_seconds:.2f} s, "
            f"child processes {child_seconds:.2f} s)")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{what}: {text!r} is not a number of seconds") from None
    if not value >= 0 or value == float("inf"):
        raise ValueError(f"{what}: {text!r} is not a number of seconds")
    return value


def usage_seconds(path):
    """CPU seconds from the last usage line of a log, or None where it has none."""
    found = USAGE.findall(path.read_text(errors="replace"))
    return number(found[-1], str(path)) if found else None


def ngspice_seconds(path, deck=None):
    """ngspice's own seconds for the whole run from a log of rusage output, or None where it printed none.

    The last elapsed time is taken. Without one, the last analysis time stands for the run if the deck was read and
    never resets the circuit.
    """
    text = path.read_text(errors="replace")
    found = ELAPSED.findall(text)
    if found:
        return number(found[-1], str(path))
    found = ANALYSIS.findall(text)
    if found and deck is not None and deck.is_file() and not RESET.search(deck.read_text(errors="replace")):
        return number(found[-1], str(path))
    return None


def is_ngspice_log(path):
    return CIRCUIT.search(path.read_text(errors="replace")) is not None


def file_seconds(log):
    """Seconds from the tool's command line file, written as signoff starts it, to the last write of its log."""
    command = log.with_name(log.name + ".cmd")
    if not log.is_file() or not command.is_file():
        return None
    return max(0.0, log.stat().st_mtime - command.stat().st_mtime)


@dataclass
class Run:
    bench: str
    point: str
    folder: Path
    cpu: float = None
    worker: float = None
    source: str = ""
    notes: list = field(default_factory=list)


def command_cpu(run):
    """CPU of a command bench: its own usage line, or else the sum of its ngspice logs if every one is timed."""
    seconds = usage_seconds(run.folder / "command.log")
    if seconds is not None:
        return seconds, "usage line"
    logs = [path for path in sorted(run.folder.rglob("*.log"))
            if path.name not in BENCH_LOGS and is_ngspice_log(path)]
    if not logs:
        return None, "no usage line and no ngspice log"
    times = [ngspice_seconds(path, path.with_suffix(".spice")) for path in logs]
    untimed = sum(value is None for value in times)
    if untimed:
        return None, f"{untimed} of {len(logs)} ngspice logs untimed, no usage line"
    return sum(times), f"{len(logs)} ngspice logs, no usage line"


def deck_cpu(run):
    """CPU of a deck bench: ngspice's own time, and the post's usage line or else its time from file times."""
    seconds = ngspice_seconds(run.folder / "run.log", run.folder / "run.sp")
    if seconds is None:
        return None, "ngspice log untimed"
    post = run.folder / "post.log"
    if not post.is_file():
        return seconds, "ngspice"
    used = usage_seconds(post)
    if used is not None:
        return seconds + used, "ngspice and post usage line"
    timed = file_seconds(post)
    if timed is None:
        return None, "post untimed"
    return seconds + timed, "ngspice, post by file times"


def read_run(folder, bench, point):
    run = Run(bench, point, folder)
    if not (folder / "run.log").is_file() and not (folder / "command.log").is_file():
        run.source = "no log"
        return run
    run.cpu, run.source = (command_cpu if (folder / "command.log").is_file() else deck_cpu)(run)
    times = [file_seconds(folder / name) for name in BENCH_LOGS if (folder / name).is_file()]
    run.worker = None if None in times else sum(times)
    return run


def fault_name(parts):
    """The fault whose copy made a run, from the parts of its path below the output folder."""
    return parts[parts.index("faults") + 1] if "faults" in parts else ""


def find_runs(root):
    """Every bench run in a signoff output folder, faults' copies included; SPEC/BENCH/POINT holds one run."""
    root = Path(root)
    if not root.is_dir():
        raise RuntimeError(f"{root} is not a folder")
    runs = []
    for spec in sorted(path for path in root.rglob("spec") if path.is_dir()):
        for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
            fault = fault_name(folder.relative_to(root).parts)
            point = folder.name + (f" (fault {fault})" if fault else "")
            runs.append(read_run(folder, folder.parent.name, point))

    # add the commands of command faults, planted and clean, which run outside any spec folder
    for log in sorted([*root.rglob("faults/*/command.log"), *root.rglob("faults/clean-*.log")]):
        planted = log.name == "command.log"
        run = Run("fault commands", f"{log.parent.name if planted else log.stem}", log.parent)
        run.cpu = usage_seconds(log)
        run.source = "usage line" if run.cpu is not None else "no usage line"
        run.worker = file_seconds(log)
        runs.append(run)
    if not runs:
        raise RuntimeError(f"{root} holds no bench run (no spec/BENCH/POINT folder)")
    return runs


def minutes(seconds):
    return "unknown" if seconds is None else f"{seconds / 60:.1f}"


def by_bench(runs):
    """{bench: (runs, known CPU seconds, unknown runs, worker seconds, worker-unknown runs)} in order of first run."""
    table = {}
    for run in runs:
        count, cpu, unknown, worker, idle = table.get(run.bench, (0, 0.0, 0, 0.0, 0))
        table[run.bench] = (count + 1, cpu + (run.cpu or 0.0), unknown + (run.cpu is None),
                            worker + (run.worker or 0.0), idle + (run.worker is None))
    return table


def total_text(seconds, unknown):
    return f"{seconds / 60:.1f}" + (f" and {unknown} unknown" if unknown else "")


def report(runs, root):
    lines = [f"# CPU time of {root}", "",
             "CPU is a bench's usage line, or ngspice's own time (one thread, so its CPU time while the run had a "
             "core to itself) and a deck's post; worker is the time from signoff's command files to the last log "
             "write, which holds any wait for a core.", "",
             "| Bench | Run | CPU min | Worker min | Source |", "|---|---|---|---|---|"]
    for run in runs:
        lines.append(f"| {run.bench} | {run.point} | {minutes(run.cpu)} | {minutes(run.worker)} | {run.source} |")
    lines += ["", "| Bench | Runs | CPU min | Worker min |", "|---|---|---|---|"]
    table = by_bench(runs)
    for bench, (count, cpu, unknown, worker, idle) in table.items():
        lines.append(f"| {bench} | {count} | {total_text(cpu, unknown)} | {total_text(worker, idle)} |")
    cpu = sum(row[1] for row in table.values())
    unknown = sum(row[2] for row in table.values())
    worker = sum(row[3] for row in table.values())
    idle = sum(row[4] for row in table.values())
    lines += ["", f"total: {len(runs)} runs, CPU {total_text(cpu, unknown)} min, worker {total_text(worker, idle)} min"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU time of a signoff output folder, by bench and run")
    parser.add_argument("folders", nargs="+", help="signoff output folders, for example build/signoff/lyncet")
    options = parser.parse_args(argv)
    for root in options.folders:
        print(f"reading the runs in {root}", file=sys.stderr)
        runs = find_runs(root)
        print(report(runs, root))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"run_cost: {error}")
