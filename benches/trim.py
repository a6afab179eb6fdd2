#!/usr/bin/env python3
"""Trim bench: search the code at 27 C on zero-data lines, then program 10 nA and 1 nA at the corner."""

import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from balcor.measure import MeasurementError  # noqa: E402
from balcor.trim_bench import (  # noqa: E402
    CLOCK, LEAD, LONG_PROGRAM, R_NS_NOMINAL, SHORT_PROGRAM, TRIM_BITS, Core, Session, calibrated_search,
    data_line_slopes, line_start, park_steps_mv, pixel_currents_na, programmed_time, session_deck, slope_window, trim_commands)

SEARCH_TEMP = 27

# A real panel has one mobility, so each core with its own panel stands for one part and gets
# its own search. Under mismatch the two cores are two draws, and both mobilities add to the spread.
CORES = (Core("mu30", 30), Core("mu3", 3))

# A higher trim code lowers the programming reference and so programs more current.
TRIM_RAISES_CURRENT = True


def settings():
    names = ("DIR", "HEADER", "NETLIST", "TEMP", "VDD")
    missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise MeasurementError("not set: " + ", ".join(f"SIGNOFF_{name}" for name in missing))
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (folder, header, netlist):
        if not path.exists():
            raise MeasurementError(f"{path}: no such file or folder")
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError as error:
        raise MeasurementError(f"unreadable corner setting: {error}") from None
    return folder, header, netlist, temp, vdd


def pause_after(index, program_cycles):
    return line_start(index + 1, program_cycles) - (LEAD + 2) * CLOCK


def search(folder, header, netlist, vdd):
    names = [core.name for core in CORES]
    lines = TRIM_BITS + 2
    dac_codes = [{name: 1 if index == 1 else 0 for name in names} for index in range(lines)]
    saves = [f"v(dl_{name})" for name in names] + [f"v(ns_{name})" for name in names]
    deck = folder / "search.sp"
    deck.write_text(session_deck("Trim search at 27 C, zero-data lines", header, netlist, ROOT, SEARCH_TEMP,
                                 CORES, SHORT_PROGRAM, dac_codes, saves, vdd))

    with Session(deck, folder / "search.log", SEARCH_TEMP) as simulation:
        pins = {core.name: core.trim_code for core in CORES}
        line = 0
        park = {}

        def run_line(codes):
            nonlocal line
            for name, code in codes.items():
                if pins[name] != code:
                    simulation.command(*trim_commands(name, code, vdd))
                    pins[name] = code
            simulation.advance(pause_after(line, SHORT_PROGRAM))
            data = f"search_{line}.txt"
            simulation.write(data, saves)
            window = slope_window(max(dac_codes[line].values()))
            slopes = data_line_slopes(folder / data, names, line_start(line, SHORT_PROGRAM), window)
            if line == 0:
                park.update(park_steps_mv(folder / data, names, line_start(line, SHORT_PROGRAM)))
            line += 1
            return slopes

        results, step, lines = calibrated_search(names, run_line, rising=TRIM_RAISES_CURRENT)
        return results, step, lines, park


def program(folder, header, netlist, temp, vdd, codes):
    names = [core.name for core in CORES]
    cores = [Core(core.name, core.mobility, codes[core.name]) for core in CORES]
    dac_codes = [{name: 10 for name in names}, {name: 1 for name in names}]
    saves = [f"i(vpix_{name})" for name in names]
    deck = folder / "program.sp"
    deck.write_text(session_deck(f"Trimmed 10 nA and 1 nA lines at {temp:g} C", header, netlist, ROOT, temp,
                                 cores, LONG_PROGRAM, dac_codes, saves, vdd))

    with Session(deck, folder / "program.log", temp) as simulation:
        simulation.advance(pause_after(1, LONG_PROGRAM))
        simulation.write("program.txt", saves)
    ten = pixel_currents_na(folder / "program.txt", names, programmed_time(0, LONG_PROGRAM))
    one = pixel_currents_na(folder / "program.txt", names, programmed_time(1, LONG_PROGRAM))
    return ten, one


def cpu_seconds():
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def report(folder, results, step, lines, ten, one, cpu):
    rows = ["| Core | Code | Residual at 32 (nA) | Residual trimmed (nA) | Slope per nA (V/s) | "
            "Range exceeded | 10 nA line (nA) | 1 nA line (nA) |",
            "|---|---|---|---|---|---|---|---|"]
    for core in CORES:
        result = results[core.name]
        rows.append(f"| {core.name} | {result.code} | {result.residual_before_na:.4f} | "
                    f"{result.residual_after_na:.4f} | {step[core.name]:.4g} | {result.range_exceeded} | "
                    f"{ten[core.name]:.4f} | {one[core.name]:.4f} |")
    rows.append("")
    for core in CORES:
        tried = ", ".join(f"{code}: {value:.4f}" for code, value in results[core.name].tried)
        rows.append(f"Readings of {core.name} (code: nA) in order: {tried}")
    rows.append(f"Search lines: {lines}. CPU time of the bench: {cpu:.1f} s.")
    (folder / "trim_report.md").write_text("\n".join(rows) + "\n")


def main():
    try:
        folder, header, netlist, temp, vdd = settings()
        results, step, lines, park = search(folder, header, netlist, vdd)
        codes = {name: result.code for name, result in results.items()}
        ten, one = program(folder, header, netlist, temp, vdd, codes)
    except (MeasurementError, OSError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1

    cpu = cpu_seconds()
    report(folder, results, step, lines, ten, one, cpu)
    for core in CORES:
        result = results[core.name]
        print(f"code = {result.code}")
        print(f"residual_before_na = {result.residual_before_na:.6g}")
        print(f"residual_na = {result.residual_after_na:.6g}")
        print(f"err_10n_na = {ten[core.name] - 10:.6g}")
        print(f"err_1n_na = {one[core.name] - 1:.6g}")
        print(f"park_step_mv = {park[core.name]:.4g}")
        print(f"park_less_balanced_ua = {1e3 * park[core.name] / R_NS_NOMINAL:.4g}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
