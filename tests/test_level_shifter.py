"""Checks of the level_shifter leaf cell through its bench at the typical corner."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kit import netlist as netlist_cell, read_figures, spiceinit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELL = "level_shifter"
PORTS = ["in", "inb", "out", "outb", "vdda", "vss"]
VDD_TYPICAL = 3.3
FIGURES = ["delay_rise_ns", "delay_fall_ns", "static_ua",
           "delay_out_rise_ns", "delay_outb_fall_ns", "delay_out_fall_ns", "delay_outb_rise_ns",
           "cross_rise_pct", "cross_fall_pct", "edge_ns",
           "out_in_high_v", "outb_in_high_v", "out_in_low_v", "outb_in_low_v",
           "out_both_low_v", "outb_both_low_v", "static_both_low_ua"]
DUT_LINE = "xdut in inb out outb vdda vss level_shifter"
SWAPPED_LINE = "xdut in inb outb out vdda vss level_shifter"
POWER_UP_DEVICES = ("XCpu ", "XMn5 ", "XMn6 ")



def check_level_shifter(figures, vdd):
    """List what fails the limits: delays, static current, output sense, power-up state, crossing and edges."""
    failures = []

    # the reported worst must be the later of the two outputs
    for worst, parts in (("delay_rise_ns", ("delay_out_rise_ns", "delay_outb_fall_ns")),
                         ("delay_fall_ns", ("delay_out_fall_ns", "delay_outb_rise_ns"))):
        if abs(figures[worst] - max(figures[part] for part in parts)) > 1e-6:
            failures.append(f"{worst} is not the later of {parts[0]} and {parts[1]}")
        if not 0 < figures[worst] < 5:
            failures.append(f"{worst} is {figures[worst]:.3g} ns, not within 5 ns after the edge")

    if not 0 <= figures["static_ua"] < 0.01:
        failures.append(f"static current {figures['static_ua'] * 1e3:.3g} nA is not below 10 nA")

    # out follows in, outb is its complement
    high, low = 0.9 * vdd, 0.1 * vdd
    if not (figures["out_in_high_v"] >= high and figures["out_in_low_v"] <= low):
        failures.append("out does not follow in")
    if not (figures["outb_in_high_v"] <= low and figures["outb_in_low_v"] >= high):
        failures.append("outb is not the complement of in")

    # with both inputs low the switch must power up open: out low, outb high, no current
    if not (figures["out_both_low_v"] <= low and figures["outb_both_low_v"] >= high):
        failures.append("out and outb do not power up low and high with both inputs low")
    if not 0 <= figures["static_both_low_ua"] < 0.01:
        failures.append(f"current with both inputs low {figures['static_both_low_ua'] * 1e3:.3g} nA is not below 10 nA")

    for name in ("cross_rise_pct", "cross_fall_pct"):
        if not 35 <= figures[name] <= 65:
            failures.append(f"out and outb cross at {figures[name]:.1f} % of vdda, away from mid-rail")
    if not 0 < figures["edge_ns"] < 5:
        failures.append(f"slowest output edge is {figures['edge_ns']:.3g} ns")
    return failures




def simulate(folder, deck):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    spiceinit(folder)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{deck.stem}.log").write_text(log)
    assert result.returncode == 0, log[-2000:]
    assert "TEMP = 27.000000" in log
    return log


def typical():
    return read_figures((CASES / "level_shifter_typical.log").read_text(), FIGURES)


# log parsing

def test_reads_typical_log():
    figures = typical()
    assert figures["delay_rise_ns"] == pytest.approx(1.00611)
    assert figures["delay_fall_ns"] == pytest.approx(1.036616)
    assert figures["static_ua"] == pytest.approx(9.946428e-07)
    assert figures["outb_in_low_v"] == pytest.approx(3.3)
    assert figures["out_both_low_v"] == pytest.approx(2.97186e-10)
    assert figures["static_both_low_ua"] == pytest.approx(1.638403e-06)


def test_garbled_value_raises():
    with pytest.raises(ValueError):
        read_figures((CASES / "level_shifter_garbled.log").read_text(), FIGURES)


def test_missing_figure_raises():
    with pytest.raises(ValueError, match="static_ua"):
        read_figures((CASES / "level_shifter_missing.log").read_text(), FIGURES)


def test_repeated_nan_or_trailing_text_raises():
    with pytest.raises(ValueError, match="twice"):
        read_figures("static_ua = 1e-06\nstatic_ua = 2e-06\n", ["static_ua"])
    with pytest.raises(ValueError):
        read_figures("static_ua = nan\n", ["static_ua"])
    with pytest.raises(ValueError, match="unreadable"):
        read_figures("static_ua = 1e-06 uA\n", ["static_ua"])


# limit checks

def test_typical_log_passes():
    assert check_level_shifter(typical(), VDD_TYPICAL) == []


def test_swapped_outputs_fail():
    figures = read_figures((CASES / "level_shifter_swapped.log").read_text(), FIGURES)
    failures = check_level_shifter(figures, VDD_TYPICAL)
    assert "out does not follow in" in failures
    assert "outb is not the complement of in" in failures
    assert any(text.startswith("delay_rise_ns is 51") for text in failures)


@pytest.mark.parametrize("late", ["delay_out_rise_ns", "delay_outb_fall_ns"])
def test_worst_rise_is_taken_from_either_output(late):
    figures = typical()
    figures["delay_out_rise_ns"], figures["delay_outb_fall_ns"] = 1.0, 1.0
    figures[late] = 4.2
    figures["delay_rise_ns"] = 4.2
    assert check_level_shifter(figures, VDD_TYPICAL) == []
    figures["delay_rise_ns"] = 1.0
    assert check_level_shifter(figures, VDD_TYPICAL) == [
        "delay_rise_ns is not the later of delay_out_rise_ns and delay_outb_fall_ns"]


@pytest.mark.parametrize("late", ["delay_out_fall_ns", "delay_outb_rise_ns"])
def test_slow_fall_fails_on_either_output(late):
    figures = typical()
    figures[late] = 5.6
    figures["delay_fall_ns"] = 5.6
    assert check_level_shifter(figures, VDD_TYPICAL) == ["delay_fall_ns is 5.6 ns, not within 5 ns after the edge"]


def test_static_current_limit():
    figures = typical()
    figures["static_ua"] = 0.009
    assert check_level_shifter(figures, VDD_TYPICAL) == []
    figures["static_ua"] = 0.02
    assert len(check_level_shifter(figures, VDD_TYPICAL)) == 1


def test_one_stuck_output_names_it():
    figures = typical()
    figures["outb_in_low_v"] = 0.0
    assert check_level_shifter(figures, VDD_TYPICAL) == ["outb is not the complement of in"]


@pytest.mark.parametrize("name, level", [("out_both_low_v", 3.3), ("outb_both_low_v", 0.0),
                                         ("out_both_low_v", 1.65), ("outb_both_low_v", 1.65)])
def test_wrong_or_undecided_power_up_state_fails(name, level):
    figures = typical()
    figures[name] = level
    assert check_level_shifter(figures, VDD_TYPICAL) == [
        "out and outb do not power up low and high with both inputs low"]


def test_current_with_both_inputs_low_limit():
    figures = typical()
    figures["static_both_low_ua"] = 0.009
    assert check_level_shifter(figures, VDD_TYPICAL) == []
    figures["static_both_low_ua"] = 0.02
    assert check_level_shifter(figures, VDD_TYPICAL) == [
        "current with both inputs low 20 nA is not below 10 nA"]


@pytest.mark.parametrize("level", [25.0, 75.0])
def test_crossing_away_from_mid_rail_fails(level):
    figures = typical()
    figures["cross_fall_pct"] = level
    assert len(check_level_shifter(figures, VDD_TYPICAL)) == 1


# schematic and bench

def test_bench_typical(tmp_path):
    text = netlist_cell(CELL, tmp_path)
    header = re.search(rf"^\.subckt {CELL} (.*?)\n(?!\+)", text, re.S | re.M)
    assert header, f"no .subckt {CELL} line"
    assert header.group(1).replace("\n+", " ").split() == PORTS

    # kit devices only, six to ten transistors
    body = text[header.end():text.index(".ends")]
    devices = [line.split() for line in body.splitlines() if line.strip() and line[0] not in "*+"]
    transistors = [fields for fields in devices if "sg13_hv_nmos" in fields or "sg13_hv_pmos" in fields]
    assert 6 <= len(transistors) <= 10
    for fields in devices:
        assert fields[0][0] in "xX", fields
        assert fields in transistors or "cparasitic" in fields or "cap_cmim" in fields, fields

    log = simulate(tmp_path, ROOT / "benches" / f"{CELL}.spice")
    assert check_level_shifter(read_figures(log, FIGURES), VDD_TYPICAL) == []


def test_bench_catches_swapped_outputs(tmp_path):
    netlist_cell(CELL, tmp_path)
    deck = (ROOT / "benches" / f"{CELL}.spice").read_text()
    assert deck.count(DUT_LINE) == 1
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(deck.replace(DUT_LINE, SWAPPED_LINE))
    failures = check_level_shifter(read_figures(simulate(tmp_path, swapped), FIGURES), VDD_TYPICAL)
    assert "out does not follow in" in failures
    assert "outb is not the complement of in" in failures


def test_bench_catches_a_latch_without_power_up_state(tmp_path):
    netlist = tmp_path / "build" / "netlist" / f"{CELL}.spice"
    text = netlist_cell(CELL, tmp_path)
    lines = text.splitlines()
    kept = [line for line in lines if not line.startswith(POWER_UP_DEVICES)]
    assert len(lines) - len(kept) == len(POWER_UP_DEVICES)
    netlist.write_text("\n".join(kept) + "\n")
    failures = check_level_shifter(read_figures(simulate(tmp_path, ROOT / "benches" / f"{CELL}.spice"), FIGURES),
                                   VDD_TYPICAL)
    assert "out and outb do not power up low and high with both inputs low" in failures
