import subprocess
import sys
from pathlib import Path

import pytest

from balcor import flow_report
from balcor.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]


def read(name):
    return flow_report.read_report(CASES / name)


def test_one_corner():
    report = read("flow_timing_slow.log")
    assert report["corner"] == "slow"
    assert report["setup_ns"] == pytest.approx(8.1271)
    assert report["hold_ns"] == pytest.approx(0.3930)
    assert report["route_violations"] == 0


def test_negative_slack_keeps_its_sign():
    report = read("flow_timing_failing.log")
    assert report["setup_ns"] == pytest.approx(-1.25)
    assert report["hold_ns"] == pytest.approx(0.02)
    assert report["route_violations"] == 3


def test_picoseconds_are_converted():
    report = read("flow_timing_slow_ps.log")
    assert report["setup_ns"] == pytest.approx(8.1271)
    assert report["hold_ns"] == pytest.approx(0.3930)


@pytest.mark.parametrize("names", [("flow_timing_slow.log", "flow_timing_fast.log"),
                                   ("flow_timing_fast.log", "flow_timing_slow.log")])
def test_worst_of_two_corners(names):
    # Setup is worst at the slow corner, hold at the fast one
    figures = flow_report.worst([read(name) for name in names])
    assert figures["setup_slack_ns"] == pytest.approx(8.1271)
    assert figures["hold_slack_ns"] == pytest.approx(0.1049)
    assert figures["route_violations"] == 0


@pytest.mark.parametrize("names", [("flow_timing_slow.log", "flow_timing_failing.log"),
                                   ("flow_timing_failing.log", "flow_timing_slow.log")])
def test_failing_corner_wins(names):
    figures = flow_report.worst([read(name) for name in names])
    assert figures["setup_slack_ns"] == pytest.approx(-1.25)
    assert figures["hold_slack_ns"] == pytest.approx(0.02)
    assert figures["route_violations"] == 3


def test_same_corner_twice_fails():
    with pytest.raises(MeasurementError):
        flow_report.worst([read("flow_timing_slow.log"), read("flow_timing_slow_ps.log")])


@pytest.mark.parametrize("name", ["flow_timing_no_hold.log", "flow_timing_garbled.log",
                                  "flow_timing_truncated.log"])
def test_bad_report_fails(name):
    with pytest.raises(MeasurementError):
        read(name)


def run_cli(*names):
    return subprocess.run([sys.executable, "-m", "balcor.flow_report",
                           *[str(CASES / name) for name in names]],
                          capture_output=True, text=True, cwd=ROOT)


def test_cli_prints_figures():
    result = run_cli("flow_timing_fast.log", "flow_timing_slow.log")
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert lines == {"setup_slack_ns": "8.1271", "hold_slack_ns": "0.1049",
                     "route_violations": "0"}


@pytest.mark.parametrize("names", [("flow_timing_slow.log", "flow_timing_missing.log"),
                                   ("flow_timing_slow.log", "flow_timing_garbled.log")])
def test_cli_fails_without_figures(names):
    result = run_cli(*names)
    assert result.returncode != 0
    assert " = " not in result.stdout
