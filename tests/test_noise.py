"""Checks of the noise measurements against known answers."""
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from balcor import noise
from balcor.measure import BOLTZMANN, MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Two resistors on one capacitor, as in noise_rc.cir
R1, R2, C = 1e3, 3e3, 10e-12
KELVIN = 300.15


def rc_rms(f_lo, f_hi, share=1.0):
    """Rms of the RC noise over a band, times the variance share of the generators kept."""
    parallel = R1 * R2 / (R1 + R2)
    corner = 1 / (2 * math.pi * parallel * C)
    variance = 4 * BOLTZMANN * KELVIN * parallel * corner * (math.atan(f_hi / corner) - math.atan(f_lo / corner))
    return math.sqrt(variance * share)


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    """The ASCII raw file of noise_rc.cir, run here, and broken copies of it."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("noise_rc")
    result = subprocess.run(["ngspice", "-b", str(CASES / "noise_rc.cir")], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, (result.stdout + result.stderr)[-2000:]
    good = folder / "noise_rc.raw"
    lines = good.read_text().splitlines(keepends=True)
    values = lines.index("Values:\n")
    assert lines[values + 2].startswith("\t"), "the raw file's value lines have moved"

    def variant(name, text):
        (folder / name).write_text(text)

    variant("noise_rc_truncated.raw", "".join(lines[:-5]))
    variant("noise_rc_garbled.raw", "".join(lines[:values + 2] + ["\t2.2101421508x6000e-23\n"] + lines[values + 3:]))
    variant("noise_rc_nan.raw", "".join(lines[:values + 2] + ["\tnan\n"] + lines[values + 3:]))
    variant("noise_rc_complex.raw", "".join(lines).replace("Flags: real", "Flags: complex", 1))
    return folder


def plot_of(**vectors):
    names = list(vectors)
    return noise.RawPlot("test", names, np.column_stack([np.asarray(vectors[name], float) for name in names]))


# Raw files

def test_reads_noise_plot(rc_raw):
    plot = noise.read_raw(rc_raw / "noise_rc.raw")
    assert plot.names[0] == "frequency" and "onoise_spectrum" in plot.names
    freq = plot.vector("frequency")
    assert freq.size == 201
    assert freq[0] == pytest.approx(1.0) and freq[-1] == pytest.approx(10e9)

    # The resistors' densities add up to the total, and R1's is three times R2's
    total = plot.vector("onoise_spectrum")
    assert plot.vector("onoise_r1") + plot.vector("onoise_r2") == pytest.approx(total, rel=1e-12)
    assert plot.vector("onoise_r1") == pytest.approx(3 * plot.vector("onoise_r2"), rel=1e-9)


@pytest.mark.parametrize("case, message", [
    ("noise_rc_missing.raw", "no such file"),
    ("noise_rc_truncated.raw", "numbers where"),
    ("noise_rc_garbled.raw", "unreadable value"),
    ("noise_rc_nan.raw", "is nan"),
    ("noise_rc_complex.raw", "only real plots"),
])
def test_bad_raw_file_raises(rc_raw, case, message):
    with pytest.raises(MeasurementError, match=message):
        noise.read_raw(rc_raw / case)


def test_deck_is_not_a_raw_file():
    with pytest.raises(MeasurementError, match="not an ASCII raw file"):
        noise.read_raw(CASES / "noise_rc.cir")


def test_vector_missing_or_repeated_raises():
    plot = noise.RawPlot("test", ["frequency", "a", "a"], np.ones((3, 3)))
    with pytest.raises(MeasurementError, match="no vector"):
        plot.vector("b")
    with pytest.raises(MeasurementError, match="2 vectors"):
        plot.vector("a")


# Sampled noise

def test_sample_rms_is_the_rc_answer(rc_raw):
    plot = noise.read_raw(rc_raw / "noise_rc.raw")
    f_lo, f_hi = noise.sweep_band(plot, 1, 10e9)
    assert noise.sample_rms(plot, f_lo, f_hi) == pytest.approx(rc_rms(f_lo, f_hi), rel=0.005)

    # Part of the band, which must not be the whole
    assert noise.sample_rms(plot, 1e3, 10e6) == pytest.approx(rc_rms(1e3, 10e6), rel=0.005)
    assert noise.sample_rms(plot, 1e3, 10e6) < 0.8 * rc_rms(f_lo, f_hi)


@pytest.mark.parametrize("excluded, kept", [("onoise_r1", R1 / (R1 + R2)), ("onoise_r2", R2 / (R1 + R2))])
def test_sample_rms_leaves_out_a_generator(rc_raw, excluded, kept):
    plot = noise.read_raw(rc_raw / "noise_rc.raw")
    f_lo, f_hi = noise.sweep_band(plot, 1, 10e9)
    assert noise.sample_rms(plot, f_lo, f_hi, [excluded]) == pytest.approx(rc_rms(f_lo, f_hi, kept), rel=0.005)


def test_sample_rms_needs_each_excluded_name(rc_raw):
    plot = noise.read_raw(rc_raw / "noise_rc.raw")
    with pytest.raises(MeasurementError, match="no vector"):
        noise.sample_rms(plot, 1, 1e9, ["onoise_r3"])


def test_leaves_are_each_generator_once(rc_raw):
    plot = noise.read_raw(rc_raw / "noise_rc.raw")
    f_lo, f_hi = noise.sweep_band(plot, 1, 10e9)
    leaves = noise.leaf_contributions(plot, f_lo, f_hi)
    assert [name for name, _ in leaves][:2] == ["onoise_r1_thermal", "onoise_r2_thermal"]
    assert {name for name, _ in leaves} == {"onoise_r1_thermal", "onoise_r1_1overf",
                                            "onoise_r2_thermal", "onoise_r2_1overf"}
    assert math.sqrt(sum(value ** 2 for _, value in leaves)) == pytest.approx(noise.sample_rms(plot, f_lo, f_hi))


def test_leaves_keep_repeated_generators_apart_from_similar_devices():
    # m1 has two generators of one name, and m10 is another device, not a generator of m1
    names = ["frequency", "onoise_m1", "onoise_m1_flicker", "onoise_m1_flicker", "onoise_m10", "onoise_m10_id"]
    columns = [[1, 2], [5, 5], [1, 1], [4, 4], [9, 9], [9, 9]]
    plot = noise.RawPlot("test", names, np.array(columns, float).T)
    leaves = noise.leaf_contributions(plot, 1, 2)
    assert leaves == [("onoise_m10_id", 3.0), ("onoise_m1_flicker", 2.0), ("onoise_m1_flicker", 1.0)]


def test_sweep_band_checks_the_ends():
    plot = plot_of(frequency=[1e3, 1e6, 999999999.9999907], onoise_spectrum=[1, 1, 1])
    assert noise.sweep_band(plot, 1e3, 1e9) == (1e3, 999999999.9999907)
    with pytest.raises(MeasurementError, match="stop"):
        noise.sweep_band(plot, 1e3, 2e9)
    with pytest.raises(MeasurementError, match="start"):
        noise.sweep_band(plot, 1e2, 1e9)


@pytest.mark.parametrize("first, second", [([2e-20, -1e-22], [1e-20, 3e-20]), ([1e-20, 3e-20], [2e-20, -1e-22])])
def test_lowest_density_finds_a_negative_one_in_either_place(first, second):
    plot = plot_of(frequency=[1e3, 1e4], onoise_a=first, onoise_b=second, inoise_spectrum=[-5, -5])
    lowest, name, freq = noise.lowest_density(plot)
    assert lowest == -1e-22
    assert name == ("onoise_a" if first[1] < 0 else "onoise_b")
    assert freq == 1e4


def test_negative_density_cannot_be_integrated():
    plot = plot_of(frequency=[1e3, 1e4, 1e5], onoise_spectrum=[1e-20, -1e-22, 1e-20])
    with pytest.raises(MeasurementError, match="negative"):
        noise.sample_rms(plot, 1e3, 1e5)


# Terms

def test_transconductance_from_two_points():
    assert noise.transconductance(1.0e-6, 1.01e-6, 0.9, 0.902, +1) == pytest.approx(5e-6)
    assert noise.transconductance(1.0e-6, 0.7e-6, 1.782, 1.783, -1) == pytest.approx(300e-6)
    with pytest.raises(MeasurementError, match="sign"):
        noise.transconductance(1.0e-6, 0.7e-6, 1.782, 1.783, +1)
    with pytest.raises(MeasurementError, match="sign"):
        noise.transconductance(1.0e-6, 1.01e-6, 0.9, 0.902, -1)
    with pytest.raises(MeasurementError, match="same voltage"):
        noise.transconductance(1.0e-6, 1.01e-6, 0.9, 0.9, +1)
    with pytest.raises(MeasurementError):
        noise.transconductance(1.0e-6, math.nan, 0.9, 0.902, +1)
    with pytest.raises(MeasurementError):
        noise.transconductance(1.0e-6, 1.01e-6, 0.9, 0.902, 0)


def test_root_sum_square():
    assert noise.root_sum_square([3, 4]) == pytest.approx(5)
    assert noise.root_sum_square([4, 3, 0]) == pytest.approx(5)
    for bad in ([], [3, -4], [3, math.nan], ["x"]):
        with pytest.raises(MeasurementError):
            noise.root_sum_square(bad)


def test_share_in_both_orders():
    assert noise.share(5, 4) == pytest.approx(3)
    assert noise.share(5, 5) == 0
    with pytest.raises(MeasurementError, match="noisier"):
        noise.share(4, 5)
    for bad in ((math.nan, 4), (5, None), (-5, 4)):
        with pytest.raises(MeasurementError):
            noise.share(*bad)


# Live run

def test_ngspice_run_gives_the_rc_answer(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    result = subprocess.run(["ngspice", "-b", str(CASES / "noise_rc.cir")], cwd=tmp_path,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    plot = noise.read_raw(tmp_path / "noise_rc.raw")
    f_lo, f_hi = noise.sweep_band(plot, 1, 10e9)
    assert noise.sample_rms(plot, f_lo, f_hi) == pytest.approx(rc_rms(f_lo, f_hi), rel=0.005)
    assert noise.lowest_density(plot)[0] >= 0


def one_pole(corner_hz, floor=4e-16):
    freq = np.logspace(0, 9, 2000)
    density = floor / (1 + (freq / corner_hz) ** 2)
    return noise.RawPlot("test", ["frequency", "onoise_spectrum"], np.column_stack([freq, density]))


@pytest.mark.parametrize("corner_hz", [1e5, 2e5])
def test_effective_bandwidth_of_one_pole(corner_hz):
    assert noise.effective_bandwidth(one_pole(corner_hz), 1, 1e9) == pytest.approx(math.pi / 2 * corner_hz, rel=0.01)


def test_effective_bandwidth_needs_a_density():
    with pytest.raises(MeasurementError):
        noise.effective_bandwidth(one_pole(1e5, floor=0), 1, 1e9)
    with pytest.raises(MeasurementError):
        noise.effective_bandwidth(one_pole(1e5), 1e-3, 1e9)
