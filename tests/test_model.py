"""Known answers for the model: the loop, the square-law pixel, kT/C and the block readings."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from model import loop, noise, parameters
from model.blocks import GM_OUTPUTS, gm_levels
from model.parameters import GM_OUTPUT
from model.parameters import GmLevel, Parameters
from balcor.measure import MeasurementError
from model.simulation import SimulationError, check_log, figures
from model.sweep import outside_bound, page, ranges_text
from model.transient import level_at, program_step

CASES = Path(__file__).resolve().parent / "cases"


# Second-order loop

def test_critically_damped_step():
    assert loop.step_error(1e-6, 1e6, 1.0) == pytest.approx(2 / math.e, rel=1e-6)


def test_underdamped_overshoot_at_known_zeta():
    w0, z = 2e6, 0.5
    peak = math.pi / (w0 * math.sqrt(1 - z * z))
    overshoot = -loop.step_error(peak, w0, z)
    assert overshoot == pytest.approx(math.exp(-math.pi * z / math.sqrt(1 - z * z)), rel=1e-6)
    assert overshoot == pytest.approx(0.163, abs=1e-3)


def test_overdamped_step_is_slower_than_critical():
    assert loop.step_error(1e-6, 1e6, 2.0) > loop.step_error(1e-6, 1e6, 1.0) > 0


def test_omega0_and_zeta_of_equations_5_17_and_5_18():
    wb, ga, c = 1e6, 4e-3, 1e-9
    assert loop.omega0(wb, ga, c) == pytest.approx(2e6)
    assert loop.zeta(wb, ga, c) == pytest.approx(1.0)
    low, high = loop.placement_limits(c, wb)
    assert low == pytest.approx(0.0, abs=1e-12) and high == pytest.approx(ga)


def test_poles_have_the_damping_asked_for():
    first, second = loop.poles(1e6, 0.6)
    assert -first.real / abs(first) == pytest.approx(0.6)
    assert first.imag == pytest.approx(-second.imag)


# Panel

def test_square_law_pixel_current():
    b = parameters.beta(60e-6, 3e-6, 3)
    assert b == pytest.approx(1.038e-6, rel=1e-3)
    current = parameters.tft_current(b, 1.5, 1.5, 0.0)
    assert current == pytest.approx(0.5 * b * 1.0 ** 2 * (1 + 0.02 * 1.5), rel=1e-6)


def test_pixel_gate_inverts_the_square_law():
    gate = parameters.pixel_gate_for(1e-6, 30, 1.5)
    assert parameters.tft_current(parameters.beta(60e-6, 3e-6, 30), 1.5, gate, 0.0) == pytest.approx(1e-6, rel=1e-6)


def test_ladder_share_at_full_column():
    share = parameters.ladder_share(183e-6)
    assert 0.0055 < share < 0.0061
    assert parameters.ladder_share(0.0) == 0.0


def test_scan_pole_at_low_mobility():
    assert loop.scan_resistance(1.87, 3) == pytest.approx(345e3, rel=0.02)


# Noise

def test_ktc_current():
    assert noise.ktc_current(1e-12, 1e-6, 300) == pytest.approx(64.36e-12, rel=1e-3)


def test_noise_bandwidth_of_a_first_order_loop():
    assert loop.noise_bandwidth(4e6) == pytest.approx(1e6)


# Program step

def typical(**changes):
    levels = {name: GmLevel(gm, 4.2e-6, 1e-9) for name, gm in (("coarse", 66e-6), ("settling", 50e-6),
                                                                 ("fine", 22e-6))}
    values = dict(mobility=30.0, icol=183e-6, code=1000, temp=27.0, gm=levels, r_ns=160e3, sense_omega=3e7,
                  sense_zeta=0.75, gm_sens=340e-6, a1_gain=3e4, a1_pole=900.0, gm_sink=5e-6, gm_mreg=300e-6,
                  i_dac=1e-6, cb_step=0.0, balance_offset=0.0, c_nc=8e-12, cb_voltage=1.76)
    values.update(changes)
    return Parameters(**values)


def test_settled_line_carries_the_dac_current_and_the_ladder_share():
    current = float(program_step(typical())[0])
    assert current == pytest.approx(1e-6 * (1 + parameters.ladder_share(183e-6)), rel=2e-3)


def test_twice_the_dac_current_is_seen():
    current = float(program_step(typical(i_dac=2e-6, code=2000))[0])
    assert current == pytest.approx(2e-6, rel=0.01)


def test_sink_step_lowers_the_pixel():
    step = 1e-3
    low = float(program_step(typical(cb_step=step))[0])
    high = float(program_step(typical(cb_step=-step))[0])
    assert high - low == pytest.approx(2 * step * 5e-6, rel=0.05)


def test_half_the_fine_gm_settles_later_at_low_mobility():
    full = float(program_step(typical(mobility=3.0))[0])
    levels = dict(typical().gm, fine=GmLevel(11e-6, 4.2e-6, 1e-9))
    half = float(program_step(typical(mobility=3.0, gm=levels))[0])
    assert half < full


def test_levels_follow_the_code_range():
    codes = np.array([100, 300, 600])
    assert list(level_at(0.5e-6, codes)) == ["coarse", "coarse", "coarse"]
    assert list(level_at(2e-6, codes)) == ["coarse", "settling", "settling"]
    assert list(level_at(3e-6, codes)) == ["coarse", "settling", "fine"]


def test_codes_below_512_take_the_doubled_range():
    codes = np.array([300.0, 600.0])
    with pytest.raises(ValueError):
        program_step(typical(), codes)
    weak = program_step(typical(r_ns_low=10e3, sense_omega_low=3e7, sense_zeta_low=0.75), codes)
    doubled = program_step(typical(r_ns_low=320e3, sense_omega_low=3e7, sense_zeta_low=0.75), codes)
    assert doubled[0] == pytest.approx(300e-9, rel=0.02)
    assert weak[0] < 0.9 * 300e-9
    assert weak[1] == pytest.approx(doubled[1], rel=1e-6) == pytest.approx(600e-9, rel=0.02)


# Readings

def test_gm_levels_read_a_known_sweep(tmp_path):
    for name in ("coarse", "settling", "fine"):
        for k, output in enumerate(GM_OUTPUTS):
            side = "low" if output < GM_OUTPUT else "high"
            shutil.copy(CASES / f"model_gm_{side}.txt", tmp_path / f"gm_{name}_{k}.txt")
    levels = gm_levels(tmp_path)
    assert levels["fine"].gm == pytest.approx(20e-6, rel=1e-3)
    assert levels["fine"].limit == pytest.approx(4e-6 * math.tanh(2.0), rel=1e-3)
    assert levels["fine"].output_conductance == pytest.approx(0.3e-9 / (GM_OUTPUT - 1.4), rel=1e-3)
    assert float(levels["fine"].current(0.05, 1.8)) == pytest.approx(4e-6 * math.tanh(0.25), rel=1e-3)


def test_gm_levels_refuse_a_garbled_sweep(tmp_path):
    for name in ("coarse", "settling", "fine"):
        for k in range(len(GM_OUTPUTS)):
            shutil.copy(CASES / "model_gm_garbled.txt", tmp_path / f"gm_{name}_{k}.txt")
    with pytest.raises(MeasurementError):
        gm_levels(tmp_path)


def test_gm_levels_refuse_a_missing_sweep(tmp_path):
    with pytest.raises(MeasurementError):
        gm_levels(tmp_path)


def test_line_figures_are_read():
    text = check_log((CASES / "model_line_typical.log").read_text(), 27)
    assert figures(text, ["ipix_na", "err_pct"]) == {"ipix_na": 991.826, "err_pct": -0.81737}


def test_line_without_its_error_fails():
    with pytest.raises(SimulationError):
        figures((CASES / "model_line_missing.log").read_text(), ["ipix_na", "err_pct"])


def test_garbled_line_fails():
    with pytest.raises(SimulationError):
        figures((CASES / "model_line_garbled.log").read_text(), ["ipix_na", "err_pct"])


def test_line_at_another_temperature_fails():
    with pytest.raises(SimulationError):
        check_log((CASES / "model_line_typical.log").read_text(), 70)


# Codes outside the function rows' bound, from the sweep

def test_outside_bound_finds_known_runs_of_codes():
    codes = np.arange(1, 701)
    error = np.zeros(codes.shape)
    error[2:10] = -3.0              # codes 3 to 10: over 2 nA and over 2 %
    error[5] = -3.5                 # code 6 is the largest of that run
    error[19] = 2.5                 # code 20: over 2 nA but 0.4 nA is 2 %, so outside
    error[199] = 3.9                # code 200: over 2 nA but under 4 nA (2 %), inside
    error[511:600] = -16.0          # codes 512 to 600
    error[599] = 17.0               # code 600, the other sign and larger
    assert outside_bound(codes, error) == [(3, 10, -3.5), (20, 20, 2.5), (512, 600, 17.0)]


def test_outside_bound_picks_the_largest_magnitude_in_either_order():
    codes = np.arange(10, 13)
    assert outside_bound(codes, [-5.0, 4.0, 3.0]) == [(10, 12, -5.0)]
    assert outside_bound(codes, [3.0, 4.0, -5.0]) == [(10, 12, -5.0)]
    assert outside_bound(codes, [5.0, -4.0, 3.0]) == [(10, 12, 5.0)]


def test_outside_bound_splits_at_a_gap_in_the_codes():
    assert outside_bound([10, 11, 13], [-3.0, -3.0, -3.0]) == [(10, 11, -3.0), (13, 13, -3.0)]


def test_outside_bound_at_the_edge_is_inside():
    # 2 nA at code 10 and 2 % (20 nA) at code 1000 are on the bound, not over it
    assert outside_bound([10, 1000], [-2.0, 20.0]) == []
    assert outside_bound([10, 1000], [-2.01, 20.01]) == [(10, 10, -2.01), (1000, 1000, 20.01)]


@pytest.mark.parametrize("codes, error", [
    ([1, 2, 3], [0.0, 1.0]),
    ([], []),
    ([1, 2, 3], [0.0, float("nan"), 1.0]),
    ([3, 2, 1], [0.0, 0.0, 0.0]),
])
def test_outside_bound_refuses_garbled_sweeps(codes, error):
    with pytest.raises(ValueError):
        outside_bound(codes, error)


def test_ranges_text():
    assert ranges_text([]) == "none"
    assert ranges_text([(3, 10, -3.421), (20, 20, 2.5)]) == "3 to 10 (-3.42 nA); 20 (2.50 nA)"


@pytest.mark.parametrize("fulls, verdict", [
    ((2.6, 2.3, 2.8), "misses that row at tt and ff_hot only"),
    ((2.3, 2.6, 2.4), "misses that row at ss_cold only"),
    ((2.6, 2.7, 2.8), "misses that row at every corner"),
    ((2.4, 2.5, 2.3), "meets that row at every corner"),
])
def test_noise_page_names_the_corners_over_the_limit(fulls, verdict):
    tables = {"noise": [(corner, 2.0, full, 1.0) for corner, full in zip(("tt", "ss_cold", "ff_hot"), fulls)]}
    text = page(tables, {"noise": "make model-noise"}, "build/model/run")
    assert verdict in text
