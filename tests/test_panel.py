import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MODEL = ROOT / "models" / "tft.va"
PANEL = ROOT / "benches" / "panel.spice"

BOLTZMANN = 1.380649e-23
ROOM = 300.15

# Card
COX = 1.73e-4
VT = 0.5
LAMBDA = 0.02

VCOL = 1.8
SECTION = 300.0

FAILURE_MARKERS = (
    "error",
    "singular matrix",
    "transient op",
    "gmin stepping failed",
    "timestep too small",
    "no convergence",
)


def require(tool):
    path = shutil.which(tool)
    if path is None:
        pytest.fail(f"{tool} is not installed")
    return path


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    openvaf = require("openvaf")
    target = tmp_path_factory.mktemp("osdi") / "tft.osdi"
    result = subprocess.run(
        [openvaf, str(MODEL), "-o", str(target)], capture_output=True, text=True
    )
    if result.returncode != 0 or not target.exists():
        pytest.fail(f"openvaf failed:\n{result.stdout}{result.stderr}")
    return target


def run_deck(case, workdir, **fields):
    ngspice = require("ngspice")
    if not PANEL.exists():
        raise FileNotFoundError(PANEL)
    text = (CASES / case).read_text().replace("@PANEL@", str(PANEL))
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    leftover = re.findall(r"@[A-Z_]+@", text)
    if leftover:
        raise ValueError(f"{case}: unfilled fields {leftover}")

    deck = workdir / case
    deck.write_text(text)
    result = subprocess.run(
        [ngspice, "-b", deck.name], cwd=workdir, capture_output=True, text=True
    )
    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise RuntimeError(f"{case}: ngspice exited {result.returncode}\n{log}")
    lowered = log.lower()
    for marker in FAILURE_MARKERS:
        if marker in lowered:
            raise RuntimeError(f"{case}: ngspice reported '{marker}'\n{log}")
    return log


def scalars(log, names):
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"no value for {missing} in ngspice output\n{log}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise ValueError(f"non-finite value for {bad}")
    return values


def pixel_beta(mu):
    return mu * 1e-4 * COX * 60e-6 / 3e-6


def far_end(icol):
    # Ten equal banks, so section k carries (11 - k) tenths of icol
    return VCOL - SECTION * icol / 10 * sum(range(1, 11))


def assert_close(value, expected, tolerance, label):
    assert abs(value - expected) <= tolerance * abs(expected), (
        f"{label}: {value:.6e} against {expected:.6e}"
    )


@pytest.mark.parametrize("mu", [3, 30])
def test_black_column_draws_nothing(mu, osdi, tmp_path):
    log = run_deck("panel_dc.cir", tmp_path, ICOL=0, MU=mu, VDL=0.4, OSDI=osdi)
    values = scalars(log, ["supply", "pixel", "banks", "far"])
    assert all(math.isfinite(value) for value in values.values())
    assert abs(values["banks"]) < 1e-9
    assert abs(values["far"] - VCOL) < 1e-4


@pytest.mark.parametrize("icol", [10e-6, 183e-6])
@pytest.mark.parametrize("mu", [3, 30])
def test_banks_carry_icol(icol, mu, osdi, tmp_path):
    log = run_deck("panel_dc.cir", tmp_path, ICOL=icol, MU=mu, VDL=0.4, OSDI=osdi)
    values = scalars(log, ["supply", "pixel", "banks", "far"])
    assert_close(values["banks"], icol, 0.02, "bank current")
    assert abs(values["far"] - far_end(icol)) < 2e-3


@pytest.mark.parametrize("mu", [3, 30])
def test_pixel_off_at_precharge(mu, osdi, tmp_path):
    log = run_deck("panel_dc.cir", tmp_path, ICOL=183e-6, MU=mu, VDL=0.4, OSDI=osdi)
    values = scalars(log, ["pixel", "gate"])
    assert abs(values["gate"] - 0.4) < 1e-3
    assert 0 <= values["pixel"] < 1e-9


@pytest.mark.parametrize("mu", [3, 30])
def test_pixel_programmed_to_one_microamp(mu, osdi, tmp_path):
    vov = math.sqrt(2 * 1e-6 / pixel_beta(mu))
    log = run_deck(
        "panel_dc.cir", tmp_path, ICOL=183e-6, MU=mu, VDL=f"{VT + vov:.9f}", OSDI=osdi
    )
    values = scalars(log, ["pixel", "far"])
    assert_close(values["pixel"], 1e-6 * (1 + LAMBDA * values["far"]), 0.01, "pixel current")


@pytest.mark.parametrize("scan, expected", [(0, 6e-12), (1.2, 6.5e-12)])
def test_data_line_capacitance(scan, expected, osdi, tmp_path):
    log = run_deck("panel_data_line.cir", tmp_path, SCAN=scan, OSDI=osdi)
    values = scalars(log, ["capacitance"])
    assert_close(values["capacitance"], expected, 0.02, "data line capacitance")


def test_bank_noise_follows_switch(osdi, tmp_path):
    icol = 183e-6
    vov = math.sqrt(2 * 1e-6 / pixel_beta(30))
    expected = 8 / 3 * BOLTZMANN * ROOM * 2 * icol / vov

    on = scalars(run_deck("panel_noise.cir", tmp_path, NOISE=1, OSDI=osdi), ["density"])
    assert_close(on["density"], expected, 0.1, "bank noise")

    off = scalars(run_deck("panel_noise.cir", tmp_path, NOISE=0, OSDI=osdi), ["density"])
    assert off["density"] < 0.01 * expected


def test_pixel_noise_follows_switch(osdi, tmp_path):
    vov = math.sqrt(2 * 1e-6 / pixel_beta(30))
    fields = dict(VDL=f"{VT + vov:.9f}", OSDI=osdi)
    names = ["pixel", "density"]

    # The data line's own 3 kOhm stays noisy with pixnoise off
    on = scalars(run_deck("panel_pixel_noise.cir", tmp_path, PIXNOISE=1, **fields), names)
    gm = 2 * on["pixel"] / vov
    scan_conductance = 30 * 1e-4 * COX * 40e-6 / 4e-6 * (8 - (VT + vov) - VT)
    drive = 8 / 3 * BOLTZMANN * ROOM * gm
    scan = 4 * BOLTZMANN * ROOM * gm**2 / scan_conductance
    line = 4 * BOLTZMANN * ROOM * gm**2 * 10 * SECTION
    assert_close(on["density"], drive + scan + line, 0.05, "pixel noise")

    off = scalars(run_deck("panel_pixel_noise.cir", tmp_path, PIXNOISE=0, **fields), names)
    assert_close(off["density"], line, 0.05, "data line noise")


@pytest.mark.parametrize("vddl, temperature", [(1.08, -20), (1.2, 27), (1.32, 70)])
def test_gate_driver_levels_and_edges(vddl, temperature, osdi, tmp_path):
    log = run_deck("panel_driver.cir", tmp_path, VDDL=vddl, TEMP=temperature, OSDI=osdi)
    names = ["low", "high", "rise_time", "fall_time", "rise_delay"]
    values = scalars(log, names)
    assert f"TEMP = {temperature:.6f}" in log
    assert abs(values["low"] + 2) < 0.02
    assert abs(values["high"] - 8) < 0.02
    assert 120e-9 <= values["rise_time"] <= 220e-9
    assert 120e-9 <= values["fall_time"] <= 220e-9
    assert 0 < values["rise_delay"] < 150e-9


def test_missing_value_raises():
    with pytest.raises(ValueError):
        scalars("banks = 1.83e-04\n", ["banks", "far"])
    with pytest.raises(ValueError):
        scalars("banks = inf\n", ["banks"])
