"""Worst slack and routing violations of the sequencer's flow, from its timing reports.

flow/timing.tcl writes one report for each corner, with OpenSTA's units, its
worst slack of the max (setup, recovery, max delay) and min (hold, removal)
checks, and the detailed router's markers in the final database. We print the
worst of every corner in ns.
"""

import argparse
import re
import sys
from pathlib import Path

from balcor.measure import MeasurementError

SECONDS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PATTERNS = {
    "corner": re.compile(r"^corner (\S+)$"),
    "time_unit": re.compile(r"^time (" + NUMBER + r")?([munpf]?s)$"),
    "setup": re.compile(r"^worst slack max (\S+)$"),
    "hold": re.compile(r"^worst slack min (\S+)$"),
    "route_violations": re.compile(r"^route violations (\S+)$"),
}


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{what} is not a number: {text!r}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise MeasurementError(f"{what} is not a finite number: {text!r}")
    return value


def read_report(path):
    """One corner's figures: corner, setup_ns, hold_ns, route_violations."""
    found = {}
    for line in Path(path).read_text().splitlines():
        for key, pattern in PATTERNS.items():
            match = pattern.match(line.strip())
            if match:
                if key in found:
                    raise MeasurementError(f"{path}: '{key}' appears twice")
                found[key] = match
    missing = [key for key in PATTERNS if key not in found]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)} in the report")

    scale, prefix = found["time_unit"].groups()
    unit_ns = _number(scale or "1", "time unit") * SECONDS[prefix] / 1e-9
    violations = _number(found["route_violations"].group(1), "route violations")
    if violations < 0 or violations != int(violations):
        raise MeasurementError(f"{path}: route violations is not a count: {violations}")
    return {
        "corner": found["corner"].group(1),
        "setup_ns": _number(found["setup"].group(1), "setup slack") * unit_ns,
        "hold_ns": _number(found["hold"].group(1), "hold slack") * unit_ns,
        "route_violations": int(violations),
    }


def worst(reports):
    """Worst setup and hold slack and most violations over the corners' reports."""
    if not reports:
        raise MeasurementError("no corner reports")
    corners = [report["corner"] for report in reports]
    if len(set(corners)) != len(corners):
        raise MeasurementError(f"a corner is reported twice: {corners}")
    return {
        "setup_slack_ns": min(report["setup_ns"] for report in reports),
        "hold_slack_ns": min(report["hold_ns"] for report in reports),
        "route_violations": max(report["route_violations"] for report in reports),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("reports", nargs="+", type=Path)
    args = parser.parse_args(argv)
    try:
        reports = [read_report(path) for path in args.reports]
        figures = worst(reports)
    except (MeasurementError, OSError) as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1

    for report in reports:
        print(f"corner {report['corner']}: setup slack {report['setup_ns']:.4f} ns, "
              f"hold slack {report['hold_ns']:.4f} ns")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
