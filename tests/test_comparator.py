"""Checks of the comparator leaf cell through its bench; run as a script to get one corner's figures."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kit import netlist as netlist_cell, read_figures, spiceinit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELL = "comparator"
PORTS = ["inp", "vpre", "out", "en", "ib", "vdda", "vddl", "vss"]
VDDL_TYPICAL = 1.2
FIGURES = ["trip_rise_mv", "trip_fall_mv", "hysteresis_mv", "delay_ns", "supply_on_ua", "supply_off_ua",
           "supply_high_ua", "supply_low_ua", "out_high_v", "out_low_v", "out_off_v",
           "delay_rise_ns", "delay_fall_ns", "ready_ns"]

# model sections, supplies and temperature of each corner, as sign-off names them
CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "vdd": 3.3, "vddl": 1.2, "temp": 27},
    "ss_cold": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "vdd": 3.0, "vddl": 1.08, "temp": -20},
    "ff_hot": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "vdd": 3.6, "vddl": 1.32, "temp": 70},
}

# limits
TRIP_MV = (850, 1150)
HYSTERESIS_MV = (10, 35)
DELAY_NS = 200
READY_NS = 1000
SUPPLY_ON_UA = 6
SUPPLY_OFF_UA = 0.01


def check_comparator(figures, vddl):
    """List what fails the limits: threshold, hysteresis, delays, currents and output levels."""
    failures = []

    for name in ("trip_rise_mv", "trip_fall_mv"):
        if not TRIP_MV[0] <= figures[name] <= TRIP_MV[1]:
            failures.append(f"{name} is {figures[name]:.1f} mV, outside {TRIP_MV[0]} to {TRIP_MV[1]} mV")
    hysteresis = figures["trip_rise_mv"] - figures["trip_fall_mv"]
    if abs(figures["hysteresis_mv"] - hysteresis) > 1e-3:
        failures.append("hysteresis_mv is not trip_rise_mv less trip_fall_mv")
    if not HYSTERESIS_MV[0] <= hysteresis <= HYSTERESIS_MV[1]:
        failures.append(f"hysteresis is {hysteresis:.1f} mV, outside {HYSTERESIS_MV[0]} to {HYSTERESIS_MV[1]} mV")

    # the bench reports the worse of the two edges and of the two output states
    if abs(figures["delay_ns"] - max(figures["delay_rise_ns"], figures["delay_fall_ns"])) > 1e-6:
        failures.append("delay_ns is not the later of delay_rise_ns and delay_fall_ns")
    for name in ("delay_rise_ns", "delay_fall_ns"):
        if not 0 < figures[name] <= DELAY_NS:
            failures.append(f"{name} is {figures[name]:.3g} ns, not within {DELAY_NS} ns")
    if not 0 < figures["ready_ns"] <= READY_NS:
        failures.append(f"ready_ns is {figures['ready_ns']:.3g} ns, not within {READY_NS} ns of en")
    if abs(figures["supply_on_ua"] - max(figures["supply_high_ua"], figures["supply_low_ua"])) > 1e-6:
        failures.append("supply_on_ua is not the larger of supply_high_ua and supply_low_ua")
    for name in ("supply_high_ua", "supply_low_ua"):
        if not 0 < figures[name] <= SUPPLY_ON_UA:
            failures.append(f"{name} is {figures[name]:.3g} uA, not within {SUPPLY_ON_UA} uA")
    if not abs(figures["supply_off_ua"]) < SUPPLY_OFF_UA:
        failures.append(f"supply_off_ua is {figures['supply_off_ua'] * 1e3:.3g} nA, not leakage")

    high, low = 0.9 * vddl, 0.1 * vddl
    if not (figures["out_high_v"] >= high and figures["out_low_v"] <= low):
        failures.append("out does not follow dl against the threshold")
    if not figures["out_off_v"] <= low:
        failures.append("out is not low while en is low")
    return failures


def corner_deck(text, corner):
    """Return the bench deck moved to a corner: model sections, supplies and temperature."""
    values = CORNERS[corner]
    swaps = [
        (r"(cornerMOShv\.lib) mos_tt$", rf"\1 {values['mos']}"),
        (r"(cornerMOSlv\.lib) mos_tt$", rf"\1 {values['mos']}"),
        (r"(cornerRES\.lib) res_typ$", rf"\1 {values['res']}"),
        (r"(cornerCAP\.lib) cap_typ$", rf"\1 {values['cap']}"),
        (r"^\.param vdd=3\.3 vddl=1\.2$", f".param vdd={values['vdd']} vddl={values['vddl']}"),
        (r"^\.temp 27$", f".temp {values['temp']}"),
    ]
    for pattern, replacement in swaps:
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        if count != 1:
            raise ValueError(f"the deck has {count} lines matching {pattern}")
    return text


def simulate(folder, deck, temp=27):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    spiceinit(folder)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                            timeout=300)
    log = result.stdout + result.stderr
    (folder / f"{deck.stem}.log").write_text(log)
    assert result.returncode == 0, log[-2000:]
    assert f"TEMP = {temp:.6f}" in log
    return log


def run_corner(corner, folder):
    """Netlist the cell into FOLDER, run the bench there at CORNER and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist_cell(CELL, folder)
    deck = folder / f"{CELL}_{corner}.spice"
    deck.write_text(corner_deck((ROOT / "benches" / f"{CELL}.spice").read_text(), corner))
    return simulate(folder, deck, CORNERS[corner]["temp"])


def typical():
    return read_figures((CASES / "comparator_typical.log").read_text(), FIGURES)


# log parsing

def test_reads_typical_log():
    figures = typical()
    assert figures["trip_rise_mv"] == pytest.approx(1006.879)
    assert figures["trip_fall_mv"] == pytest.approx(988.0259)
    assert figures["delay_ns"] == pytest.approx(95.45613)
    assert figures["delay_fall_ns"] == pytest.approx(36.82519)
    assert figures["supply_on_ua"] == pytest.approx(5.069745)
    assert figures["out_high_v"] == pytest.approx(1.2)


def test_garbled_value_raises():
    with pytest.raises(ValueError):
        read_figures((CASES / "comparator_garbled.log").read_text(), FIGURES)


def test_missing_figure_raises():
    with pytest.raises(ValueError, match="hysteresis_mv"):
        read_figures((CASES / "comparator_missing.log").read_text(), FIGURES)


# limit checks

def test_typical_log_passes():
    assert check_comparator(typical(), VDDL_TYPICAL) == []


@pytest.mark.parametrize("late", ["delay_rise_ns", "delay_fall_ns"])
def test_worst_delay_is_taken_from_either_edge(late):
    figures = typical()
    figures["delay_rise_ns"], figures["delay_fall_ns"] = 40.0, 40.0
    figures[late] = 150.0
    figures["delay_ns"] = 150.0
    assert check_comparator(figures, VDDL_TYPICAL) == []
    figures["delay_ns"] = 40.0
    assert check_comparator(figures, VDDL_TYPICAL) == [
        "delay_ns is not the later of delay_rise_ns and delay_fall_ns"]


@pytest.mark.parametrize("slow", ["delay_rise_ns", "delay_fall_ns"])
def test_slow_decision_fails_on_either_edge(slow):
    figures = typical()
    figures[slow] = 210.0
    figures["delay_ns"] = 210.0
    assert check_comparator(figures, VDDL_TYPICAL) == [f"{slow} is 210 ns, not within 200 ns"]


@pytest.mark.parametrize("large", ["supply_high_ua", "supply_low_ua"])
def test_supply_is_the_larger_state(large):
    figures = typical()
    figures["supply_high_ua"], figures["supply_low_ua"] = 4.0, 4.0
    figures[large] = 5.5
    figures["supply_on_ua"] = 5.5
    assert check_comparator(figures, VDDL_TYPICAL) == []
    figures["supply_on_ua"] = 4.0
    assert check_comparator(figures, VDDL_TYPICAL) == [
        "supply_on_ua is not the larger of supply_high_ua and supply_low_ua"]
    figures[large] = figures["supply_on_ua"] = 12.0
    assert check_comparator(figures, VDDL_TYPICAL) == [f"{large} is 12 uA, not within 6 uA"]


def test_swapped_trip_points_fail():
    figures = typical()
    figures["trip_rise_mv"], figures["trip_fall_mv"] = figures["trip_fall_mv"], figures["trip_rise_mv"]
    figures["hysteresis_mv"] = -figures["hysteresis_mv"]
    assert check_comparator(figures, VDDL_TYPICAL) == ["hysteresis is -18.9 mV, outside 10 to 35 mV"]


def test_hysteresis_must_match_the_trip_points():
    figures = typical()
    figures["hysteresis_mv"] *= 2
    assert check_comparator(figures, VDDL_TYPICAL) == ["hysteresis_mv is not trip_rise_mv less trip_fall_mv"]


@pytest.mark.parametrize("shift, fails", [(-150, "trip_fall_mv"), (150, "trip_rise_mv")])
def test_threshold_window(shift, fails):
    figures = typical()
    figures["trip_rise_mv"] += shift
    figures["trip_fall_mv"] += shift
    assert check_comparator(figures, VDDL_TYPICAL) == [
        f"{fails} is {figures[fails]:.1f} mV, outside 850 to 1150 mV"]


def test_off_current_and_level():
    figures = typical()
    figures["supply_off_ua"] = 0.009
    assert check_comparator(figures, VDDL_TYPICAL) == []
    figures["supply_off_ua"] = 0.02
    figures["out_off_v"] = 1.2
    assert check_comparator(figures, VDDL_TYPICAL) == ["supply_off_ua is 20 nA, not leakage",
                                                       "out is not low while en is low"]


def test_inverted_output_fails():
    figures = typical()
    figures["out_high_v"], figures["out_low_v"] = figures["out_low_v"], figures["out_high_v"]
    assert check_comparator(figures, VDDL_TYPICAL) == ["out does not follow dl against the threshold"]


# corner decks

def test_corner_deck_moves_models_supplies_and_temperature():
    deck = (ROOT / "benches" / f"{CELL}.spice").read_text()
    cold = corner_deck(deck, "ss_cold")
    assert cold.count(" mos_ss\n") == 2 and "mos_tt" not in cold
    assert "cornerRES.lib res_wcs\n" in cold and "cornerCAP.lib cap_wcs\n" in cold
    assert "\n.param vdd=3.0 vddl=1.08\n" in cold and "\n.temp -20\n" in cold
    assert corner_deck(deck, "tt") == deck


def test_corner_deck_without_a_temperature_raises():
    deck = (ROOT / "benches" / f"{CELL}.spice").read_text().replace(".temp 27\n", "")
    with pytest.raises(ValueError, match="temp"):
        corner_deck(deck, "ff_hot")


# schematic and bench

def test_bench_typical(tmp_path):
    text = netlist_cell(CELL, tmp_path)
    header = re.search(rf"^\.subckt {CELL} (.*?)\n(?!\+)", text, re.S | re.M)
    assert header, f"no .subckt {CELL} line"
    assert header.group(1).replace("\n+", " ").split() == PORTS

    # kit devices only: hv transistors, rppd, one sg13g2 cell and wire estimates
    body = text[header.end():text.index(".ends")]
    devices = [line.split() for line in body.splitlines() if line.strip() and line[0] not in "*+"]
    kinds = ("sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cparasitic")
    assert all(fields[0][0] in "xX" for fields in devices)
    assert all(any(kind in fields for kind in kinds) or fields[-1].startswith("sg13g2_")
               for fields in devices), devices
    assert sum(fields[-1].startswith("sg13g2_") for fields in devices) == 1

    log = simulate(tmp_path, ROOT / "benches" / f"{CELL}.spice")
    assert check_comparator(read_figures(log, FIGURES), VDDL_TYPICAL) == []


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in CORNERS:
        sys.exit(f"usage: python3 tests/test_comparator.py {{{','.join(CORNERS)}}}")
    corner = sys.argv[1]
    figures = read_figures(run_corner(corner, ROOT / "build" / CELL / corner), FIGURES)
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    failures = check_comparator(figures, CORNERS[corner]["vddl"])
    print("\n".join(failures) or "all limits hold")
    sys.exit(1 if failures else 0)
