#!/usr/bin/env python3
"""Write the datasheet's results table, each row's figures at every corner, from a sign-off run."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from readme_results import replace_between  # noqa: E402

BEGIN = ".. results begin"
END = ".. results end"
CORNERS = ("tt", "ss_cold", "ff_hot")
SAMPLE = re.compile(r"^(\S+) sample \d+")
SOURCES = {"schematic": "schematic", "extracted": "extracted", "configured": "RTL"}


def spec_rows(config):
    """Every spec row of a configuration and the files it includes, in order, by name."""
    rows = {}
    pending = [Path(config)]
    while pending:
        data = tomllib.loads(pending.pop(0).read_text())
        for row in data.get("spec", []):
            rows[row["name"]] = row
        pending += [Path(name) for name in ([data["include"]] if isinstance(data.get("include"), str)
                                            else data.get("include", []))]
    return rows


def read_values(run_folder):
    """{row: {column: [values]}} and {row: sources}, with columns tt, ss_cold, ff_hot and mismatch."""
    path = Path(run_folder) / "spec" / "values.csv"
    try:
        handle = open(path, newline="")
    except FileNotFoundError:
        raise ValueError(f"{path}: no such file") from None
    values, sources = {}, {}
    with handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ValueError(f"{path} is not a values table")
        for record in reader:
            where = record["where"] or ""
            sample = SAMPLE.match(where)
            column = "mismatch" if sample else where.split(" ")[0]
            if column not in CORNERS and column != "mismatch":
                raise ValueError(f"{path}: unknown corner in {where!r}")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}: unreadable value {record['value']!r} in row {record['row']}") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}: value {value} in row {record['row']}")
            values.setdefault(record["row"], {}).setdefault(column, []).append(value)
            sources.setdefault(record["row"], set()).add(SOURCES.get(record["netlist"], record["netlist"]))
    if not values:
        raise ValueError(f"{path} holds no values")
    return values, sources


def span(numbers):
    low, high = min(numbers), max(numbers)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def render(run_folder, config):
    rows = spec_rows(config)
    values, sources = read_values(run_folder)
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - Unit", *(f"     - {corner}" for corner in CORNERS),
             "     - Mismatch (12 samples, tt)", "     - Source"]
    for name, row in rows.items():
        found = values.get(name, {})
        cells = [span(found[column]) if column in found else "not run" for column in (*CORNERS, "mismatch")]
        if not found:
            cells = ["not measured"] * len(cells)
        source = ", ".join(sorted(sources.get(name, {"none"})))
        tag = " (stretch)" if row.get("stretch") else ""
        lines += [f"   * - {name}{tag}", f"     - {limit_text(row)}", f"     - {row.get('unit', '')}",
                  *(f"     - {cell}" for cell in cells), f"     - {source}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/balcor", type=Path)
    parser.add_argument("--config", default="signoff/balcor.toml")
    parser.add_argument("--datasheet", default="doc/datasheet.rst", type=Path)
    args = parser.parse_args(argv)
    try:
        body = render(args.run, args.config)
    except (ValueError, OSError, KeyError) as error:
        print(f"datasheet results: {error}", file=sys.stderr)
        return 1
    text = args.datasheet.read_text()
    args.datasheet.write_text(replace_between(text, BEGIN, END, "\n" + body, args.datasheet))
    return 0


if __name__ == "__main__":
    sys.exit(main())
