"""Figures of the routed wake_seq from the stock flow's logs and reports."""

import argparse
import re
import sys

NUMBER = r"([-+0-9.eE]+|\S+)"

CORNER_LINES = {
    "setup_slack_ns": r"^worst slack max " + NUMBER + r"\s*$",
    "hold_slack_ns": r"^worst slack min " + NUMBER + r"\s*$",
    "max_slew": r"^max slew violations " + NUMBER + r"\s*$",
    "max_capacitance": r"^max capacitance violations " + NUMBER + r"\s*$",
    "max_fanout": r"^max fanout violations " + NUMBER + r"\s*$",
    "antenna_nets": r"^\[INFO ANT-0002\] Found " + NUMBER + r" net violations\.\s*$",
    "antenna_pins": r"^\[INFO ANT-0001\] Found " + NUMBER + r" pin violations\.\s*$",
    "cells": r"^logic cells " + NUMBER + r"\s*$",
    "area_um2": r"^logic area " + NUMBER + r"\s*$",
}
COUNTS = {"max_slew", "max_capacitance", "max_fanout", "antenna_nets", "antenna_pins", "cells"}


class ReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def to_number(text, integer, where):
    try:
        value = int(text) if integer else float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise ReportError(f"{where}: '{text}' is not a finite number")
    return value


def read_corner(path):
    """Each line that the corner script prints, exactly once."""
    text = read_text(path)
    values = {}
    for name, pattern in CORNER_LINES.items():
        found = re.findall(pattern, text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"{path}: {len(found)} lines for {name}, expected one")
        values[name] = to_number(found[0], name in COUNTS, f"{path}, {name}")
    return values


def read_route_violations(path):
    """Routing DRC count after the detailed router's last iteration."""
    found = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = " + NUMBER + r"\.\s*$",
                       read_text(path), re.MULTILINE)
    if not found:
        raise ReportError(f"{path}: no final violation count of the detailed router")
    return to_number(found[-1], True, f"{path}, routing violations")


def read_leakage(path, corners):
    """Leakage in watts at each corner, from the Total row of report_power."""
    sections = re.split(r"^=+\s*$", read_text(path), flags=re.MULTILINE)
    power = [section for section in sections if re.match(r"\s*\S+ report_power\s*$", section,
                                                         re.MULTILINE)]
    if len(power) != 1:
        raise ReportError(f"{path}: {len(power)} power reports, expected one")
    leakage = {}
    for corner in corners:
        match = re.search(r"^Corner: " + re.escape(corner) + r"[ \t]*\n(.*?)^Total[ \t]+(.*)$",
                          power[0], re.MULTILINE | re.DOTALL)
        if not match or "Corner:" in match.group(1):
            raise ReportError(f"{path}: no power report for corner {corner}")
        columns = match.group(2).split()
        if len(columns) < 4:
            raise ReportError(f"{path}: short Total row for corner {corner}")
        leakage[corner] = to_number(columns[2], False, f"{path}, leakage at {corner}")
    return leakage


def figures(route_log, finish_report, corners):
    """corners: list of (name, log path). Returns the figures in print order."""
    if not corners:
        raise ReportError("no timing corner given")
    per_corner = {name: read_corner(path) for name, path in corners}
    names = [name for name, _ in corners]
    leakage = read_leakage(finish_report, names)
    route = read_route_violations(route_log)

    antenna = max(values["antenna_nets"] + values["antenna_pins"] for values in per_corner.values())
    design_rules = sum(values["max_slew"] + values["max_capacitance"] + values["max_fanout"]
                       for values in per_corner.values())

    result = {
        "violations": route + antenna + design_rules,
        "route_drc": route,
        "antenna": antenna,
        "design_rule_violations": design_rules,
        "setup_slack_ns": min(values["setup_slack_ns"] for values in per_corner.values()),
        "hold_slack_ns": min(values["hold_slack_ns"] for values in per_corner.values()),
    }
    for name in names:
        result[f"setup_slack_{name}_ns"] = per_corner[name]["setup_slack_ns"]
        result[f"hold_slack_{name}_ns"] = per_corner[name]["hold_slack_ns"]
        result[f"leakage_{name}_nw"] = leakage[name] * 1e9
    cells = {values["cells"] for values in per_corner.values()}
    if len(cells) != 1:
        raise ReportError("the corners read different netlists")
    result["cells"] = cells.pop()
    result["area_um2"] = per_corner[names[0]]["area_um2"]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--finish-report", required=True)
    parser.add_argument("--corner", nargs=2, action="append", metavar=("NAME", "LOG"), default=[])
    args = parser.parse_args(argv)
    try:
        result = figures(args.route_log, args.finish_report, [tuple(pair) for pair in args.corner])
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
