#!/usr/bin/env python3
"""Write doc/crossings.rst from the sign-off run of the crossings configuration."""

import argparse
import csv
import datetime
import json
import math
import sys
import tomllib
from pathlib import Path

COLUMNS = ["row", "where", "value", "unit", "netlist"]

INTRODUCTION = """\
Sign-off judges every row at three corners: tt, ss_cold (ss, 3.0 V, -20 °C,
wcs passives) and ff_hot (ff, 3.6 V, 70 °C, bcs passives). The specification's
ranges also allow corners between those, where a block can be slower or faster
than at either end. Before the corners count as closed, each block's shortest
bench is run once at these crossings, outside CI, and held to the limit of its
locked row or of its own block test. The make target ``crossings`` runs them
and writes this page.
"""

READING = """\
Each cell holds the worst figure at that crossing, over the row's points (Icol,
mobility and code), and says so where the limit is missed. A crossing at which
a run gave no figure counts as missed. The block benches set their own
temperature for their tests, so the target runs copies of them without it.
The DAC bench holds vdda at 3.0 V at every corner.
"""


def read_config(path):
    config = tomllib.loads(Path(path).read_text())
    corners = config.get("corner", [])
    rows = config.get("spec", [])
    if not corners or not rows:
        raise ValueError(f"{path} has no corners or no spec rows")
    for row in rows:
        if "cell" not in row:
            raise ValueError(f"row {row['name']} names no cell")
        if "min" not in row and "max" not in row:
            raise ValueError(f"row {row['name']} has no limit")
    return corners, rows


def points(row):
    """Runs of the row at each corner: one for every combination of its points."""
    count = 1
    for value in row.get("at", {}).values():
        if isinstance(value, list):
            count *= len(value)
    return count


def read_values(run_folder, corner_names, row_names):
    """Map (row, corner) to the figures that the run wrote in values.csv."""
    path = Path(run_folder) / "spec" / "values.csv"
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise ValueError(f"{path} has no values table")
        for fields in reader:
            if len(fields) != len(COLUMNS):
                raise ValueError(f"unreadable line in {path}: {fields}")
            record = dict(zip(COLUMNS, fields))
            corner = record["where"].split()[0] if record["where"].strip() else ""
            if record["row"] not in row_names:
                raise ValueError(f"{path} has a value of row {record['row']}, which the configuration lacks")
            if corner not in corner_names:
                raise ValueError(f"{path} has a value at {record['where']!r}, at no crossing")
            try:
                value = float(record["value"])
            except ValueError:
                raise ValueError(f"unreadable value {record['value']!r} in {path}") from None
            if not math.isfinite(value):
                raise ValueError(f"value {record['value']} of row {record['row']} in {path}")
            values.setdefault((record["row"], corner), []).append(value)
    return values


def corner_of(run, corner_names):
    """The crossing of a run folder, named CORNER or CORNER_POINT..."""
    matches = [name for name in corner_names if run == name or run.startswith(name + "_")]
    if not matches:
        raise ValueError(f"run folder {run} is at no crossing")
    return max(matches, key=len)


def logged_values(run_folder, bench, figure, corner_names):
    """Map each crossing to the figure as the runs of BENCH printed it in their logs.

    Sign-off writes no value of a row in values.csv once any of its runs gave
    none, so we read the other runs' logs to show what they measured.
    """
    values = {}
    folder = Path(run_folder) / "spec" / bench
    if not folder.is_dir():
        return values
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        corner = corner_of(run.name, corner_names)
        found = []
        for log in ("run.log", "post.log"):
            if (run / log).is_file():
                for line in (run / log).read_text(errors="replace").splitlines():
                    fields = line.split()
                    if len(fields) == 3 and fields[0] == figure and fields[1] == "=":
                        found.append(fields[2])
        if len(found) > 1:
            raise ValueError(f"{run} prints {figure} {len(found)} times")
        if found:
            try:
                value = float(found[0])
            except ValueError:
                raise ValueError(f"unreadable {figure} = {found[0]} in {run}") from None
            if math.isfinite(value):
                values.setdefault(corner, []).append(value)
    return values


def margin(row, value):
    """Distance from the nearer limit, negative outside."""
    room = math.inf
    if "min" in row:
        room = min(room, value - row["min"])
    if "max" in row:
        room = min(room, row["max"] - value)
    return room


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def cell_text(row, found, expected=1):
    """The worst figure of a row at one crossing, and whether the row holds there."""
    if not found:
        return "no figure", False
    worst = min(found, key=lambda value: margin(row, value))
    text = f"{worst:.5g}"
    held = margin(row, worst) >= 0 and len(found) == expected
    if margin(row, worst) < 0:
        text += " (missed)"
    if len(found) < expected:
        text += f", {expected - len(found)} of {expected} runs gave no figure"
    return text, held


def read_report(run_folder):
    path = Path(run_folder) / "report.json"
    report = json.loads(path.read_text())
    if "verdict" not in report or "spec" not in report.get("checks", {}):
        raise ValueError(f"{path} holds no spec check")
    return report


def results(run_folder, config):
    """Table lines of block, bench, figure, limit and each crossing, the misses and the unjudged rows."""
    corners, rows = read_config(config)
    names = [corner["name"] for corner in corners]
    values = read_values(run_folder, names, {row["name"] for row in rows})
    status = {item["name"]: item for item in read_report(run_folder)["checks"]["spec"]["items"]}
    table = []
    misses = []
    unjudged = []
    for row in rows:
        bench, figure = row["figure"].split(".", 1)
        logged = {}
        recorded = any(key[0] == row["name"] for key in values)
        if not recorded and status.get(row["name"], {}).get("status") == "error":
            logged = logged_values(run_folder, bench, figure, names)
            unjudged.append((row["name"], status[row["name"]].get("text", "")))
        cells = []
        for name in names:
            found = values.get((row["name"], name), logged.get(name, []))
            if len(found) > points(row):
                raise ValueError(f"row {row['name']} has {len(found)} values at {name}, "
                                 f"more than its {points(row)} points")
            text, held = cell_text(row, found, points(row))
            cells.append(text)
            if not held:
                misses.append((row["name"], name, text))
        table.append([row["cell"], bench, figure, limit_text(row), *cells])
    return names, table, misses, unjudged


def corner_table(config):
    corners, _ = read_config(config)
    lines = []
    for corner in corners:
        kinds = [corner.get(kind, "typical") for kind in ("res", "cap", "hbt")]
        passives = kinds[0] if len(set(kinds)) == 1 else ", ".join(kinds)
        vddl = corner.get("params", {}).get("vddl")
        lines.append([corner["name"], corner["process"], f"{corner['vdd']:.1f} V", f"{corner['temp']:g} °C",
                      passives, f"{vddl:g} V" if vddl is not None else ""])
    return lines


def list_table(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header, *lines]:
        out.append(f"   * - {cells[0]}")
        out.extend(f"     - {cell}" for cell in cells[1:])
    return out


def render(run_folder, config, command):
    run_folder = Path(run_folder)
    report = read_report(run_folder)
    ended = datetime.datetime.fromtimestamp((run_folder / "report.json").stat().st_mtime, datetime.timezone.utc)
    names, table, misses, unjudged = results(run_folder, config)

    lines = [
        f".. Generated by scripts/crossings_table.py from {run_folder}; edit the script, not this file.",
        "",
        "Crossings of the corner ranges",
        "==============================",
        "",
        INTRODUCTION,
        "Crossings",
        "---------",
        "",
        *list_table(["Crossing", "Process", "vdda", "Temperature", "Passives (res, cap, hbt)", "vddl"],
                    corner_table(config)),
        "",
        "Results",
        "-------",
        "",
        f"The figures come from ``{command}``, which ended on {ended:%Y-%m-%d} with verdict "
        f"{report['verdict']} (signoff {report.get('version', 'unknown')}).",
        "",
        READING,
        *list_table(["Block", "Bench", "Figure", "Limit", *names], table),
        "",
        "Rows not met",
        "------------",
        "",
    ]
    if misses:
        lines.extend(f"- {row} at {corner}: {text}" for row, corner, text in misses)
    else:
        lines.append("Every row holds at every crossing.")
    if unjudged:
        lines += ["", "Sign-off recorded no value of these rows, because some of their runs gave none. "
                  "Their cells above are read from the logs of the runs that did.", ""]
        lines.extend(f"- {row}: {text}" for row, text in unjudged)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/balcor_crossings", type=Path)
    parser.add_argument("--config", default="crossings/balcor_crossings.toml")
    parser.add_argument("--command", default=None)
    parser.add_argument("--out", default="doc/crossings.rst", type=Path)
    args = parser.parse_args(argv)
    command = args.command or f"signoff run {args.config}"
    args.out.write_text(render(args.run, args.config, command))
    return 0


if __name__ == "__main__":
    sys.exit(main())
