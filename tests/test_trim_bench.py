"""Checks of the trim bench's decks, readings, interactive ngspice run and search glue."""
import importlib.util
import math
import shutil
from pathlib import Path

import pytest

from balcor import trim_bench as bench
from balcor.measure import MeasurementError, read_wrdata, value_at
from balcor.trim_bench import Core

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NAMES = ["mu30", "mu3"]


# Line timing

def test_short_line_schedule():
    schedule = bench.line_schedule(70, 0)
    assert schedule["scan"] == [(0, 10), (92, 162)]
    assert schedule["pre"] == [(91, 171)]
    assert schedule["bal"] == [(46, 90)]
    assert schedule["prog"] == [(92, 168)]
    assert schedule["gm_c"] == [(46, 90), (92, 168)]
    assert schedule["gm_m"] == []
    assert schedule["gm_f"] == []
    assert schedule["upper"] == []


def test_high_codes_step_gm_down_late():
    schedule = bench.line_schedule(310, 1000)
    # Every program step opens at the coarse level for 20 clocks, as the sequencer does
    assert schedule["gm_c"] == [(92, 112)]
    assert schedule["gm_m"] == [(46, 70), (112, 382)]
    assert schedule["gm_f"] == [(70, 90), (382, 408)]
    assert schedule["upper"] == [(0, 412)]


def test_middle_codes_end_at_the_settling_level():
    for code in (256, 511):
        schedule = bench.line_schedule(70, code)
        assert schedule["gm_c"] == [(46, 70), (92, 112)]
        assert schedule["gm_m"] == [(70, 90), (112, 168)]
        assert schedule["gm_f"] == [] and schedule["upper"] == []
    assert bench.line_schedule(70, 255)["gm_c"] == [(46, 90), (92, 168)]
    assert bench.line_schedule(70, 512)["upper"] == [(0, 172)]


@pytest.mark.parametrize("cycles, code", [(0, 0), (70, 1024), (70, -1), (70.0, 0), (True, 0)])
def test_bad_line_raises(cycles, code):
    with pytest.raises(MeasurementError):
        bench.line_schedule(cycles, code)


def test_line_starts_and_reading_time():
    settle = bench.SETTLE * 50e-9
    assert bench.SETTLE == 200
    assert bench.line_start(0, 70) == pytest.approx(settle + 200e-9)
    assert bench.line_start(1, 70) == pytest.approx(settle + 185 * 50e-9)
    assert bench.programmed_time(0, 310) == pytest.approx(settle + 200e-9 + 408 * 50e-9 - 5e-9)
    assert bench.programmed_time(1, 310) == pytest.approx(settle + (425 + 408) * 50e-9 - 5e-9)


def test_pwl_levels_and_edges():
    assert bench.pwl([(2, 5)], "vdd") == "pwl(0 0 1e-07 0 1.01e-07 {vdd} 2.5e-07 {vdd} 2.51e-07 0)"
    assert bench.pwl([(2, 5)], "vdd", idle_on=True) == "pwl(0 {vdd} 1e-07 {vdd} 1.01e-07 0 2.5e-07 0 2.51e-07 {vdd})"
    assert bench.pwl([], "vdd") == "0"
    assert bench.pwl([], "vdd", idle_on=True) == "{vdd}"


@pytest.mark.parametrize("intervals, level", [([(5, 2)], "vdd"), ([(2, 5), (4, 8)], "vdd"), ([(0, 3)], "vdd"),
                                              ([(2, 5)], "3.3"), ([(2, 5)], None)])
def test_bad_pwl_raises(intervals, level):
    with pytest.raises(MeasurementError):
        bench.pwl(intervals, level)


def test_session_offsets_lines_and_bits():
    shared, bits = bench.session_intervals(70, [{"mu30": 0, "mu3": 2}, {"mu30": 1, "mu3": 0}])
    period = bench.line_period(70)
    assert period == 181
    settle = bench.SETTLE
    assert shared["prog"] == [(settle + 96, settle + 172), (settle + period + 96, settle + period + 172)]
    assert bits["mu30", 0] == [(settle + period + 108, settle + period + 172)]
    assert bits["mu30", 3] == [(settle + period + 96, settle + period + 108)]
    assert bits["mu3", 1] == [(settle + 108, settle + 172)]
    assert bits["mu3", 4] == [(settle + 96, settle + 108)]
    assert bits["mu3", 0] == [] and bits["mu30", 1] == [] and bits["mu30", 4] == []


def test_bit_intervals_boost_low_codes():
    # code 10 runs as 80 for the first 40 program cycles
    assert bench.bit_intervals(310, 10, 4) == [(92, 132)]
    assert bench.bit_intervals(310, 10, 6) == [(92, 132)]
    assert bench.bit_intervals(310, 10, 1) == [(132, 408)]
    assert bench.bit_intervals(310, 10, 3) == [(132, 408)]
    assert bench.bit_intervals(310, 10, 0) == []

    # a short line boosts for 12 cycles; a bit set in both codes stays on through the whole step
    assert bench.bit_intervals(70, 9, 3) == [(92, 168)]
    assert bench.bit_intervals(70, 9, 6) == [(92, 104)]
    assert bench.bit_intervals(70, 9, 0) == [(104, 168)]


def test_bit_intervals_boost_codes_to_255_four_times():
    # 200 runs as 800 for the first 12 cycles of a short line
    assert bench.bit_intervals(70, 200, 3) == [(104, 168)]
    assert bench.bit_intervals(70, 200, 5) == [(92, 104)]
    assert bench.bit_intervals(70, 200, 7) == [(104, 168)]
    assert bench.bit_intervals(70, 200, 9) == [(92, 104)]
    assert bench.bit_intervals(70, 200, 0) == []
    assert bench.bit_intervals(70, 128, 7) == [(104, 168)]
    assert bench.bit_intervals(310, 128, 9) == [(92, 132)]
    assert bench.bit_intervals(70, 127, 0) == [(104, 168)]


def test_bit_intervals_codes_from_256_have_no_boost():
    assert bench.bit_intervals(70, 256, 8) == [(92, 168)]
    assert bench.bit_intervals(70, 1000, 3) == [(92, 168)]
    assert bench.bit_intervals(70, 1000, 0) == []


@pytest.mark.parametrize("cycles, code, bit", [(70, 10, 10), (70, 10, -1), (70, 1024, 0), (0, 10, 0)])
def test_bad_bit_intervals_raise(cycles, code, bit):
    with pytest.raises(MeasurementError):
        bench.bit_intervals(cycles, code, bit)


@pytest.mark.parametrize("codes", [[], [{"mu30": 10, "mu3": 300}], [{"mu30": 300, "mu3": 600}], [{"mu30": 0, "mu3": 0}, {"mu30": 0}],
                                   [{}]])
def test_bad_session_raises(codes):
    with pytest.raises(MeasurementError):
        bench.session_intervals(70, codes)


# Decks

def deck(cores=(Core("mu30", 30, 37), Core("mu3", 3)), codes=({"mu30": 0, "mu3": 0}, {"mu30": 1, "mu3": 1})):
    return bench.session_deck("Title", "head.spice", "cells.spice", "/project", 27, list(cores), 70,
                              list(codes), ["v(dl_mu30)", "v(dl_mu3)"], 3.3)


def test_deck_sets_27_c_after_the_header():
    lines = deck().split("\n")
    assert lines[0] == "Title"
    assert lines.index(".include head.spice") < lines.index(".temp 27") < lines.index(".include cells.spice")
    assert lines.index(".include head.spice") < lines.index(".option reltol=1e-05")
    assert lines[-3:] == [".endc", ".end", ""]


def test_deck_has_a_core_and_panel_each():
    text = deck()
    assert text.count(" balcor_core") == 2 and text.count(" panel icol=10u") == 2
    assert "xpanel_mu3 nc_mu3 dl_mu3 scan 0 pix_mu3 panel icol=10u mu=3\n" in text
    assert "vtrim0_mu30 trim0_mu30 0 dc 3.3\nvtrim1_mu30 trim1_mu30 0 dc 0\n" in text
    assert "vtrim5_mu3 trim5_mu3 0 dc 3.3\n" in text
    assert f".tran 20n {(bench.SETTLE + 2 * 181) * 50e-9:.9g}\n" in text


@pytest.mark.parametrize("cores, codes", [
    ((Core("mu30", 30), Core("mu30", 3)), ({"mu30": 0},)),
    ((Core("mu30", 30), Core("mu3", 3)), ({"mu30": 0},)),
    ((Core("Mu30", 30),), ({"Mu30": 0},)),
    ((Core("mu30", 30, 64),), ({"mu30": 0},)),
    ((Core("mu30", math.nan),), ({"mu30": 0},)),
    ((), ({},)),
])
def test_bad_deck_raises(cores, codes):
    with pytest.raises(MeasurementError):
        deck(cores, codes)


def test_trim_pins_of_a_code():
    assert bench.trim_levels(37, 3.3) == [3.3, 0.0, 3.3, 0.0, 0.0, 3.3]
    assert bench.trim_commands("mu3", 2, 3.0)[:2] == ["alter vtrim0_mu3 dc = 0", "alter vtrim1_mu3 dc = 3"]
    with pytest.raises(MeasurementError):
        bench.trim_levels(64, 3.3)


# Logs

def test_clean_output_passes():
    text = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNote: Dynamic gmin stepping completed\n"
    assert bench.check_output(text, 27) == text


@pytest.mark.parametrize("text", [
    "Doing analysis at TEMP = 27.000000\nError: unknown model nokit_nmos\n",
    "Doing analysis at TEMP = 27.000000\ndoAnalyses: TRAN:  Timestep too small\n",
    "Doing analysis at TEMP = -20.000000 and TNOM = 27.000000\n",
    "Note: no analysis ran\n",
    None,
])
def test_failed_output_raises(text):
    with pytest.raises(MeasurementError):
        bench.check_output(text, 27)


# Readings

def test_data_line_slopes_in_the_window():
    slopes = bench.data_line_slopes(CASES / "trim_bench_slopes.txt", NAMES, 200e-9)
    assert slopes["mu30"] == pytest.approx(300.0, rel=1e-6)
    assert slopes["mu3"] == pytest.approx(-500.0, rel=1e-6)


@pytest.mark.parametrize("path, names, start", [
    ("trim_bench_slopes_garbled.txt", NAMES, 200e-9),
    ("trim_bench_slopes_railed.txt", NAMES, 200e-9),
    ("trim_bench_missing.txt", NAMES, 200e-9),
    ("trim_bench_slopes.txt", ["mu30", "mu10"], 200e-9),
    ("trim_bench_slopes.txt", NAMES, 2e-6),
])
def test_bad_slope_input_raises(path, names, start):
    with pytest.raises(MeasurementError):
        bench.data_line_slopes(CASES / path, names, start)


def test_pixel_currents_after_the_scan_falls():
    # The case file holds the first line without the idle settling time before it
    moment = bench.programmed_time(0, 310) - bench.SETTLE * 50e-9
    currents = bench.pixel_currents_na(CASES / "trim_bench_pixel.txt", NAMES, moment)
    assert currents["mu30"] == pytest.approx(9.9, rel=1e-6)
    assert currents["mu3"] == pytest.approx(8.5, rel=1e-6)
    with pytest.raises(MeasurementError):
        bench.pixel_currents_na(CASES / "trim_bench_pixel.txt", NAMES, 25e-6)


def test_residuals_from_slopes_and_step():
    residuals = bench.residuals_na({"mu30": 430.0, "mu3": -645.0}, {"mu30": 2150.0, "mu3": 2150.0}, NAMES)
    assert residuals["mu30"] == pytest.approx(0.2)
    assert residuals["mu3"] == pytest.approx(-0.3)


@pytest.mark.parametrize("slopes, step", [
    ({"mu30": 430.0}, {"mu30": 2150.0, "mu3": 2150.0}),
    ({"mu30": 430.0, "mu3": 1.0}, {"mu30": 2150.0, "mu3": 0.0}),
    ({"mu30": 430.0, "mu3": 1.0}, {"mu30": 2150.0, "mu3": -2150.0}),
    ({"mu30": 430.0, "mu3": "1"}, {"mu30": 2150.0, "mu3": 2150.0}),
])
def test_bad_residual_input_raises(slopes, step):
    with pytest.raises(MeasurementError):
        bench.residuals_na(slopes, step, NAMES)


# Search

STEP_NA = 0.115
PER_NA = 2150.0


def falling_part(offset_na):
    return lambda code: offset_na - STEP_NA * (code - 32)


def best_code(offset_na):
    return min(range(64), key=lambda code: abs(falling_part(offset_na)(code)))


def fake_lines(parts):
    """A simulation run whose second line runs at DAC code 1; each line returns the cores' slopes."""
    log = []

    def run_line(codes):
        dac = 1 if len(log) == 1 else 0
        log.append(dict(codes))
        return {name: PER_NA * (parts[name](code) + dac) for name, code in codes.items()}

    return run_line, log


@pytest.mark.parametrize("offsets", [(0.12, -0.9), (-0.9, 0.12)])
def test_calibrated_search_finds_each_core_in_both_orders(offsets):
    parts = {name: falling_part(offset) for name, offset in zip(NAMES, offsets)}
    run_line, log = fake_lines(parts)
    results, step, lines = bench.calibrated_search(NAMES, run_line, rising=False)
    for name, offset in zip(NAMES, offsets):
        assert results[name].code == best_code(offset)
        assert results[name].residual_before_na == pytest.approx(offset)
        assert results[name].residual_after_na == pytest.approx(parts[name](best_code(offset)))
        assert step[name] == pytest.approx(PER_NA)
    assert log[0] == log[1] == {"mu30": 32, "mu3": 32}
    assert lines == len(log) <= 8


def test_falling_trim_searched_as_rising_is_caught():
    parts = {name: falling_part(0.12) for name in NAMES}
    run_line, _ = fake_lines(parts)
    with pytest.raises(MeasurementError):
        bench.calibrated_search(NAMES, run_line, rising=True)


def test_garbled_reading_raises():
    with pytest.raises(MeasurementError):
        bench.calibrated_search(NAMES, lambda codes: {"mu30": 1.0}, rising=False)
    with pytest.raises(MeasurementError):
        bench.lockstep_search(NAMES, lambda codes: {"mu30": 0.1, "mu3": math.nan}, rising=False)


@pytest.mark.parametrize("readings, rising", [({32: 0.1, 33: 0.2}, False), ({32: 0.2, 33: 0.1}, True),
                                              ({32: 0.1, 40: 0.1}, False)])
def test_wrong_direction_raises(readings, rising):
    with pytest.raises(MeasurementError):
        bench.check_direction(readings, rising)


# Interactive ngspice run

@pytest.fixture
def rc_deck(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    for name in ("trim_bench_rc.sp", "trim_bench_broken.sp"):
        shutil.copy(CASES / name, tmp_path / name)
    return tmp_path


def test_session_pauses_alters_and_resumes(rc_deck):
    with bench.Session(rc_deck / "trim_bench_rc.sp", rc_deck / "rc.log", 27) as simulation:
        assert simulation.advance(1e-6) == pytest.approx(1e-6, rel=1e-2)
        simulation.command("alter v1 dc = 0")
        simulation.advance(2e-6)
        simulation.write("rc.txt", ["v(b)"])
    data = read_wrdata(rc_deck / "rc.txt", ["v(b)"])
    charged = 1 - math.exp(-1)
    assert value_at(data["x"], data["v(b)"], 1e-6) == pytest.approx(charged, abs=1e-3)
    assert value_at(data["x"], data["v(b)"], 2e-6) == pytest.approx(charged / math.e, abs=1e-3)


def test_session_past_the_end_raises(rc_deck):
    with pytest.raises(MeasurementError):
        with bench.Session(rc_deck / "trim_bench_rc.sp", rc_deck / "rc.log", 27) as simulation:
            simulation.advance(5e-6)


def test_session_at_another_temperature_raises(rc_deck):
    with pytest.raises(MeasurementError):
        with bench.Session(rc_deck / "trim_bench_rc.sp", rc_deck / "rc.log", -20) as simulation:
            simulation.advance(1e-6)


def test_broken_deck_raises(rc_deck):
    with pytest.raises(MeasurementError):
        with bench.Session(rc_deck / "trim_bench_broken.sp", rc_deck / "broken.log", 27) as simulation:
            simulation.advance(0.5e-6)
    with pytest.raises(MeasurementError):
        bench.Session(rc_deck / "no_such_deck.sp", rc_deck / "none.log", 27)


# Bench settings

def load_bench():
    spec = importlib.util.spec_from_file_location("trim_command", ROOT / "benches" / "trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_needs_the_signoff_settings(monkeypatch, tmp_path, capsys):
    command = load_bench()
    for name in ("DIR", "HEADER", "NETLIST", "TEMP", "VDD"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert command.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
    for name, value in (("DIR", tmp_path), ("HEADER", tmp_path), ("NETLIST", tmp_path), ("VDD", "3.3")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.setenv("SIGNOFF_TEMP", "cold")
    with pytest.raises(MeasurementError):
        command.settings()


def test_slope_window_opens_after_the_boost():
    assert bench.slope_window(0) == (120, 160)
    assert bench.slope_window(1) == (134, 160)
    assert bench.slope_window(127) == (134, 160)
    assert bench.slope_window(255) == (134, 160)
    assert bench.slope_window(256) == (120, 160)
    assert bench.BOOSTED_SLOPE_WINDOW[0] > 92 + bench.SHORT_BOOST
    with pytest.raises(MeasurementError):
        bench.slope_window(1024)



def test_park_step_reads_parked_less_balanced():
    steps = bench.park_steps_mv(CASES / "trim_bench_ns.txt", NAMES, 10e-6)
    assert steps["mu30"] == pytest.approx(50.0, abs=1e-6)
    assert steps["mu3"] == pytest.approx(-20.0, abs=1e-6)


def test_park_step_needs_the_whole_line():
    with pytest.raises(MeasurementError):
        bench.park_steps_mv(CASES / "trim_bench_ns.txt", NAMES, 12e-6)
    with pytest.raises(MeasurementError):
        bench.park_steps_mv(CASES / "trim_bench_pixel.txt", NAMES, 10e-6)
