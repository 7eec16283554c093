"""Flow bench: slack, routing violations and power of the routed controller"""

import argparse
import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
SIDES = ("setup", "hold")

# Power is taken at the fast corner (-40 C, 1.95 V), the higher of the two, so it bounds the typical figure. The
# activity is OpenSTA's default, as the flow sets none: both clocks toggle at their constrained rates (REF at
# 25 MHz, FB at 83.3 MHz although it runs at 25 MHz in lock) and every other input 0.1 times a cycle.
POWER_CORNER = "fast"

# The metrics round slack to about five digits and the corner report to four
AGREEMENT_NS = 1e-3

HEADING = re.compile(r"^corner (\S+) (setup|hold)$")
GROUP = re.compile(r"^(\S.*?)\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")


def read_corner_slacks(text):
    """Worst slack of each corner and side from the corner report.

    Each "corner NAME SIDE" heading is followed by OpenSTA's slack_only table, one slack for each path group.
    Returns {corner: {side: least slack in ns}}.
    """
    slacks = {}
    current = None
    groups = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        heading = HEADING.match(line)
        if heading:
            current = heading.groups()
            if current[1] in slacks.get(current[0], {}):
                raise ValueError(f"line {number}: corner {current[0]} {current[1]} appears twice")
            groups[current] = []
            slacks.setdefault(current[0], {})[current[1]] = None
            continue
        if not line or set(line) == {"-"} or line.split() == ["Group", "Slack"]:
            continue
        group = GROUP.match(line)
        if current is None or not group:
            raise ValueError(f"line {number} of the corner report is not understood: {raw!r}")
        groups[current].append(float(group.group(2)))
    for (corner, side), values in groups.items():
        if not values:
            raise ValueError(f"corner {corner} {side} lists no path group")
        slacks[corner][side] = min(values)
    return slacks


def worst_slacks(slacks, corners=CORNERS):
    """Least setup and hold slack over the corners, each with the corner that sets it."""
    worst = {}
    for side in SIDES:
        found = []
        for corner in corners:
            if side not in slacks.get(corner, {}):
                raise ValueError(f"the corner report has no {side} slack at the {corner} corner")
            found.append((slacks[corner][side], corner))
        worst[side] = min(found)
    return worst


def read_power(text, corner=POWER_CORNER):
    """Total power in W of one corner from the final report's report_power tables.

    The tables follow the report's "finish report_power" heading, each under a "Corner: NAME" line. Paths printed
    earlier in the report carry "Corner:" lines of their own, so the search starts at the heading.
    """
    lines = [line.strip() for line in text.splitlines()]
    try:
        section = lines.index("finish report_power")
        start = lines.index(f"Corner: {corner}", section)
    except ValueError:
        raise ValueError(f"the final report has no power table for the {corner} corner") from None
    for line in lines[start + 1:]:
        if line.startswith("Corner:") or line.startswith("====="):
            break
        fields = line.split()
        if fields and fields[0] == "Total":
            try:
                return float(fields[4])
            except (IndexError, ValueError):
                raise ValueError(f"the {corner} power total is not understood: {line!r}") from None
    raise ValueError(f"the {corner} power table has no Total row")


def read_metric(metrics, key):
    """One number from a stage's metrics."""
    if key not in metrics:
        raise ValueError(f"the metrics hold no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{key} is not a number: {value!r}")
    return value


def read_json(path):
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not JSON: {error}") from None


def figures(work, platform="sky130hd", design="lyncet_ctrl", variant="base"):
    """Figures of one flow run from its work folder."""
    reports = work / "reports" / platform / design / variant
    logs = work / "logs" / platform / design / variant
    for path in (reports / "6_corners.rpt", reports / "6_finish.rpt", logs / "5_2_route.json", logs / "6_report.json"):
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing: the flow did not finish")

    # worst slack of the two corners
    slacks = read_corner_slacks((reports / "6_corners.rpt").read_text())
    worst = worst_slacks(slacks)
    for corner in CORNERS:
        print(f"{corner}: setup {slacks[corner]['setup']:.4f} ns, hold {slacks[corner]['hold']:.4f} ns")

    # agree with the flow's own worst slack
    final = read_json(logs / "6_report.json")
    for side in SIDES:
        metric = read_metric(final, f"finish__timing__{side}__ws")
        if abs(metric - worst[side][0]) > AGREEMENT_NS:
            raise ValueError(f"worst {side} slack {worst[side][0]:.4f} ns from the corner report against "
                             f"{metric:.4f} ns in the flow's metrics")

    # violations after detailed routing
    violations = read_metric(read_json(logs / "5_2_route.json"), "detailedroute__route__drc_errors")
    if violations != int(violations) or violations < 0:
        raise ValueError(f"routing violations {violations!r} is not a count")

    power = read_power((reports / "6_finish.rpt").read_text())
    return {
        "setup_slack_ns": worst["setup"][0],
        "setup_corner": worst["setup"][1],
        "hold_slack_ns": worst["hold"][0],
        "hold_corner": worst["hold"][1],
        "route_violations": int(violations),
        "power_mw": power * 1e3,
        "cells": int(read_metric(final, "finish__design__instance__count__stdcell")),
        "area_um2": read_metric(final, "finish__design__instance__area__stdcell"),
        "die_area_um2": read_metric(final, "finish__design__die__area"),
    }


def cpu_seconds(work, platform="sky130hd", design="lyncet_ctrl", variant="base"):
    """CPU time of every step that logged one."""
    total = 0.0
    for path in sorted((work / "logs" / platform / design / variant).glob("*.log")):
        for user, system in re.findall(r"CPU time: user ([\d.]+) sys ([\d.]+)", path.read_text(errors="replace")):
            total += float(user) + float(system)
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the controller's run through the stock OpenROAD flow")
    parser.add_argument("work", type=Path, help="the flow's WORK_HOME")
    arguments = parser.parse_args(argv)

    print(f"reading the flow's reports in {arguments.work}")
    found = figures(arguments.work)
    print(f"worst setup at the {found['setup_corner']} corner, worst hold at the {found['hold_corner']} corner")
    print(f"{found['cells']} cells with taps, {found['area_um2']:.1f} um2 on a die of {found['die_area_um2']:.0f} um2")
    print(f"flow CPU time {cpu_seconds(arguments.work):.0f} s")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"route_violations = {found['route_violations']}")
    print(f"power_mw = {found['power_mw']:.3f}")
    print(f"cells = {found['cells']}")
    print(f"area_um2 = {found['area_um2']:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        sys.exit(1)
