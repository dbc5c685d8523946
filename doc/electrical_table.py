#!/usr/bin/env python3
"""Write the datasheet's electrical table from a whole sign-off run's spec/values.csv files."""

import argparse
import csv
import statistics
import sys
import tomllib
from pathlib import Path

# configuration, its locked limits, and the values.csv that its run writes
CONFIGURATIONS = [
    ("strathmix", "signoff/strathmix.limits.toml", "signoff/strathmix.toml"),
    ("core", "signoff/core.limits.toml", "signoff/core.toml"),
]
SOURCES = {"model": "model", "model_simulators": "model, Icarus and Verilator",
           "seq": "RTL, Verilator", "reset": "RTL, Icarus",
           "flow": "routed gates"}
HEADER = ["Parameter", "Limit", "Worst", "Typical (tt)", "Best", "Bench", "Netlist"]


class TableError(Exception):
    pass


def read_rows(root, name, limits, project):
    """Every [[spec]] row of a configuration: the locked ones first."""
    rows = []
    for path, origin in ((limits, "specification"), (project, "project")):
        if path is None:
            continue
        try:
            with open(root / path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: {error}") from None
        for row in data.get("spec", []):
            rows.append(dict(row, configuration=name, origin=origin))
    return rows


def drawn_cell(root, project):
    """The cell that a configuration lists with its layout, or None."""
    try:
        with open(root / project, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{project}: {error}") from None
    drawn = [entry["name"] for entry in data.get("cell", []) if "layout" in entry]
    return drawn[0] if drawn else None


def read_values(path):
    """{row: [(where, value, netlist)]} from a values.csv."""
    if not Path(path).is_file():
        raise TableError(f"{path}: no such file, run the whole sign-off first")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise TableError(f"{path}: not a signoff values.csv (columns {reader.fieldnames})")
        for number, line in enumerate(reader, 2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: line {number} has no number") from None
            values.setdefault(line["row"], []).append((line["where"], value, line["netlist"]))
    return values


def read_pending(path):
    if not Path(path).is_file():
        return set()
    return {line.split()[0] for line in Path(path).read_text().splitlines() if line.strip()}


def margin(row, value):
    """Distance inside the nearer limit, negative outside."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    if not margins:
        raise TableError(f"{row['name']}: no limit")
    return min(margins)


def worst_and_best(row, found):
    ordered = sorted(found, key=lambda item: margin(row, item[1]))
    return ordered[0], ordered[-1]


def typical(found):
    """The tt value, or the median of tt's values where tt ran several."""
    at_tt = [value for where, value, _ in found if where.split()[0] == "tt"]
    if not at_tt:
        return "not run at tt"
    if len(at_tt) == 1:
        return number(at_tt[0])
    return f"{number(statistics.median(at_tt))} (median of {len(at_tt)})"


def number(value):
    return f"{value:.4g}" if abs(value) < 100 else f"{value:.0f}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    if "min" in row:
        return f"at least {number(row['min'])}{unit}"
    return f"at most {number(row['max'])}{unit}"


def netlist_text(row, drawn):
    bench = row["figure"].split(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    # signoff marks a row "schematic" when any block of its deck has no
    # layout, and the passives and the kit's buffers have none by design. The
    # drawn cell is extracted wherever its configuration gives it a layout,
    # since a whole run never takes --schematic.
    if drawn[row["configuration"]]:
        return f"extracted {drawn[row['configuration']]}"
    return "schematic"


def describe(row):
    about = row.get("about", row["name"])
    if row.get("stretch"):
        about += " (stretch)"
    if row["origin"] == "project":
        about += " (project)"
    return about


def table_lines(rows, values, pending, drawn):
    lines = []
    for row in rows:
        about = describe(row)
        found = values.get((row["configuration"], row["name"]), [])
        bench = row["figure"].split(".")[0]
        if found:
            (worst_where, worst, _), (best_where, best, _) = worst_and_best(row, found)
            cells = [f"{number(worst)} ({worst_where})", typical(found),
                     f"{number(best)} ({best_where})", bench,
                     netlist_text(row, drawn)]
        elif f"{row['configuration']}:spec:{row['name']}" in pending:
            cells = ["not yet measured", "", "", bench, ""]
        else:
            raise TableError(f"{row['configuration']}: row {row['name']} has no value "
                             "and is not pending")
        lines.append([about, limit_text(row), *cells])
    return lines


def rst(lines, run, sources):
    text = [f".. Generated by doc/electrical_table.py from {' and '.join(sources)}. "
            "Edit the script or rerun it, not this file.", "",
            f".. list-table:: Electrical characteristics ({run})",
            "   :header-rows: 1", ""]
    for cells in [HEADER, *lines]:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", type=Path, default=Path("."), help="the project's root")
    given = parser.add_mutually_exclusive_group(required=True)
    given.add_argument("--values", nargs=2, metavar=("STRATHMIX", "CORE"), type=Path,
                       help="values.csv of signoff/strathmix.toml's run and of signoff/core.toml's")
    given.add_argument("--limits-only", action="store_true",
                       help="every row with its limit and no figures, before a whole run")
    parser.add_argument("--block", action="append", default=[], metavar="NAME=VALUES",
                        help="a configuration with no locked limits, signoff/NAME.toml, "
                             "and the values.csv of its run")
    parser.add_argument("--run", required=True, help="the run's name, for the caption")
    parser.add_argument("--out", type=Path, required=True, help="the .rst include to write")
    args = parser.parse_args(argv)

    try:
        configurations = list(CONFIGURATIONS)
        block_values = []
        for block in args.block:
            name, equals, path = block.partition("=")
            if not equals or not name or not path:
                raise TableError(f"--block {block}: not NAME=VALUES")
            configurations.append((name, None, f"signoff/{name}.toml"))
            block_values.append(Path(path))
        rows = []
        values = {}
        for name, limits, project in configurations:
            rows += read_rows(args.root, name, limits, project)
        if args.limits_only:
            lines = [[describe(row), limit_text(row), "after the whole run",
                      "", "", row["figure"].split(".")[0], ""] for row in rows]
            sources = ["the limits alone, before a whole sign-off run"]
        else:
            paths = [*args.values, *block_values]
            for (name, _, _), path in zip(configurations, paths):
                for row, found in read_values(path).items():
                    values[(name, row)] = found
            pending = read_pending(args.root / "signoff" / "pending")
            drawn = {name: drawn_cell(args.root, project)
                     for name, _, project in configurations}
            lines = table_lines(rows, values, pending, drawn)
            sources = [str(path) for path in paths]
    except TableError as error:
        print(f"electrical_table.py: error: {error}", file=sys.stderr)
        return 1
    args.out.write_text(rst(lines, args.run, sources))
    return 0


if __name__ == "__main__":
    sys.exit(main())
