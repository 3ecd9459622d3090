import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import assert_fails, figures

BOLTZMANN = 1.380649e-23
F0 = 100e3
ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def tone_file(tmp_path, wrdata):
    """tran.dat with a tone of gain -4 and 1 % third harmonic over `periods` periods."""
    def write(periods=10.0, per_period=1000, names=("time", "vout", "vsrc")):
        time = np.linspace(0, periods / F0, round(periods * per_period) + 1)
        source = 0.25 * np.sin(2 * np.pi * F0 * time)
        output = -1.0 * np.sin(2 * np.pi * F0 * time) - 0.01 * np.sin(6 * np.pi * F0 * time)
        wrdata(tmp_path / "tran.dat", names, time, output, source)
        return tmp_path
    return write


# TRANSIENT

def test_tran_known_tone(tone_file, post):
    result = figures(post("measure.tran", tone_file()))
    assert list(result) == ["thd_db", "hd2_db", "hd3_db", "gain"]
    assert result["hd3_db"] == pytest.approx(-40, abs=0.1)
    assert result["thd_db"] == pytest.approx(-40, abs=0.1)
    assert result["hd2_db"] < -150
    assert result["gain"] == pytest.approx(-4, rel=1e-4)


def test_tran_run_folder_from_environment(tone_file):
    folder = tone_file()
    result = subprocess.run(
        [sys.executable, "-m", "measure.tran"], cwd=ROOT,
        env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True,
    )
    assert figures(result)["hd3_db"] == pytest.approx(-40, abs=0.1)


def test_tran_without_run_folder_fails():
    environment = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    result = subprocess.run(
        [sys.executable, "-m", "measure.tran"], cwd=ROOT,
        env=environment, capture_output=True, text=True,
    )
    assert_fails(result, "no run folder")


def test_tran_from_ngspice(tmp_path, cases, ngspice, post, deck_values):
    deck = cases / "measure_tran_polynomial.cir"
    ngspice(deck, tmp_path)
    p = deck_values(deck)
    a, square, cube = p["amplitude"], p["square"], p["cube"]

    # x (1 + q x + k x^2) with x = a sin(wt) has a fundamental of a (1 + 3 k a^2 / 4),
    # a second harmonic of q a^2 / 2 and a third of k a^3 / 4
    fundamental = 1 + 3 * cube * a**2 / 4
    hd2 = square * a / 2 / fundamental
    hd3 = cube * a**2 / 4 / fundamental
    result = figures(post("measure.tran", tmp_path))
    assert result["hd2_db"] == pytest.approx(20 * math.log10(hd2), abs=0.1)
    assert result["hd3_db"] == pytest.approx(20 * math.log10(hd3), abs=0.1)
    assert result["thd_db"] == pytest.approx(10 * math.log10(hd2**2 + hd3**2), abs=0.1)
    assert result["gain"] == pytest.approx(-4 * fundamental, rel=1e-4)


def test_tran_missing_file(tmp_path, post):
    assert_fails(post("measure.tran", tmp_path), "tran.dat: cannot read")


def test_tran_empty_file(tmp_path, post):
    (tmp_path / "tran.dat").write_text("")
    assert_fails(post("measure.tran", tmp_path), "empty")


def test_tran_truncated_file(tone_file, post):
    path = tone_file() / "tran.dat"
    text = path.read_text()
    path.write_text(text[: len(text) // 2 + 7])
    assert_fails(post("measure.tran", path.parent), "truncated")


def test_tran_truncated_row(tone_file, post):
    path = tone_file() / "tran.dat"
    lines = path.read_text().splitlines()
    lines[500] = " ".join(lines[500].split()[:2])
    path.write_text("\n".join(lines) + "\n")
    assert_fails(post("measure.tran", path.parent), "tran.dat:501: 2 columns, expected 3")


def test_tran_garbled_number(tone_file, post):
    path = tone_file() / "tran.dat"
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(post("measure.tran", path.parent), "is not a number")


def test_tran_wrong_header(tone_file, post):
    folder = tone_file(names=("time", "vsrc", "vout"))
    assert_fails(post("measure.tran", folder), "expected 'time vout vsrc'")


def test_tran_window_not_whole_periods(tone_file, post):
    assert_fails(post("measure.tran", tone_file(periods=10.3)), "not a whole number")


def test_tran_wrong_f0(tone_file, post):
    assert_fails(post("measure.tran", tone_file(), "--f0", "97e3"), "not a whole number")


def test_tran_too_few_samples(tone_file, post):
    assert_fails(post("measure.tran", tone_file(per_period=20)), "too few")


# NOISE

def test_noise_from_ngspice(tmp_path, cases, ngspice, post, deck_values):
    deck = cases / "measure_noise_rc.cir"
    ngspice(deck, tmp_path)
    p = deck_values(deck)
    pole = 1 / (2 * math.pi * p["resistance"] * p["capacitance"])
    power = 4 * BOLTZMANN * 300.15 * p["resistance"] * pole
    exact = math.sqrt(power * (math.atan(10e6 / pole) - math.atan(1e3 / pole)))
    result = figures(post("measure.noise", tmp_path))
    assert list(result) == ["vn_out_uv"]
    assert result["vn_out_uv"] == pytest.approx(exact * 1e6, rel=0.005)


def test_noise_in_microvolts(tmp_path, wrdata, post):
    frequency = np.geomspace(1e3, 10e6, 81)
    wrdata(tmp_path / "noise.dat", ("frequency", "onoise_spectrum"),
           frequency, np.full(frequency.shape, 2e-6))
    result = figures(post("measure.noise", tmp_path))
    assert result["vn_out_uv"] == pytest.approx(2 * math.sqrt(10e6 - 1e3), rel=1e-6)


def test_noise_band_not_covered(tmp_path, wrdata, post):
    frequency = np.geomspace(1e3, 1e6, 61)
    wrdata(tmp_path / "noise.dat", ("frequency", "onoise_spectrum"),
           frequency, np.full(frequency.shape, 1e-8))
    assert_fails(post("measure.noise", tmp_path), "not the band")


def test_noise_wrong_vector(tmp_path, wrdata, post):
    frequency = np.geomspace(1e3, 10e6, 81)
    wrdata(tmp_path / "noise.dat", ("frequency", "inoise_spectrum"),
           frequency, np.full(frequency.shape, 1e-8))
    assert_fails(post("measure.noise", tmp_path), "header")


def test_noise_missing_file(tmp_path, post):
    assert_fails(post("measure.noise", tmp_path), "noise.dat: cannot read")
