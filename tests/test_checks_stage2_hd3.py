import math

import numpy as np
import pytest

from conftest import assert_fails, figures

F0 = 100e3


@pytest.fixture
def stage2_file(tmp_path, wrdata):
    """stage2.dat from an inverting cubic stage: vout = -(g x - c x^3) on a differential x."""
    def write(peak_per_side=0.25, cm_error=0.0, names=("time", "vout", "vsrc", "vocm_err"),
              drive_peak=0.25):
        gain, cubic = 14.0, 20.0
        time = 10e-6 + np.linspace(0, 5 / F0, 25001)
        # input that gives the asked swing, from fundamental = g A - 3/4 c A^3
        target = 2 * peak_per_side
        amplitude = target / gain
        for _ in range(50):
            amplitude = target / (gain - 0.75 * cubic * amplitude**2)
        source = amplitude * np.cos(2 * np.pi * F0 * time)
        output = -(gain * source - cubic * source**3) + 1e-6 * np.cos(4 * np.pi * F0 * time)
        common = np.full_like(time, cm_error)
        wrdata(tmp_path / "stage2.dat", names, time, output, source, common)
        (tmp_path / "drive.txt").write_text(
            f"gain_small = 1.425291e+01\namp_new = 1.782443e-02\npeak_per_side = {drive_peak:e}\n")
        third = cubic * amplitude**3 / 4
        return tmp_path, 20 * math.log10(third / target)
    return write


def test_known_cubic(stage2_file, post):
    folder, expected = stage2_file()
    result = figures(post("measure.stage2_hd3", folder))
    assert result["ol_hd3_db"] == pytest.approx(expected, abs=0.01)
    assert result["out_peak_v"] == pytest.approx(0.25, rel=1e-4)
    assert result["ol_gain"] < 0


def test_wrong_swing_fails(stage2_file, post):
    folder, _ = stage2_file(peak_per_side=0.2)
    assert_fails(post("measure.stage2_hd3", folder), "peak per side")


def test_hv_peak_of_1_v_a_side(stage2_file, post):
    folder, expected = stage2_file(peak_per_side=1.0, drive_peak=1.0)
    result = figures(post("measure.stage2_hd3", folder))
    assert result["out_peak_v"] == pytest.approx(1.0, rel=1e-4)
    assert result["ol_hd3_db"] == pytest.approx(expected, abs=0.01)


def test_lv_swing_in_an_hv_run_fails(stage2_file, post):
    folder, _ = stage2_file(peak_per_side=0.25, drive_peak=1.0)
    assert_fails(post("measure.stage2_hd3", folder), "not 1 V within 3%")


def test_missing_target_fails(stage2_file, post):
    folder, _ = stage2_file()
    (folder / "drive.txt").write_text("gain_small = 1.425291e+01\namp_new = 1.782443e-02\n")
    assert_fails(post("measure.stage2_hd3", folder), "no single peak_per_side line")


def test_garbled_target_fails(stage2_file, post):
    folder, _ = stage2_file()
    (folder / "drive.txt").write_text("peak_per_side = 0.2x5\n")
    assert_fails(post("measure.stage2_hd3", folder), "is not a number")


def test_output_cm_off_fails(stage2_file, post):
    folder, _ = stage2_file(cm_error=0.01)
    assert_fails(post("measure.stage2_hd3", folder), "servo did not hold it")


def test_missing_file_fails(tmp_path, post):
    assert_fails(post("measure.stage2_hd3", tmp_path), "cannot read")


def test_wrong_vectors_fail(stage2_file, post):
    folder, _ = stage2_file(names=("time", "vout", "vsrc", "vcm"))
    assert_fails(post("measure.stage2_hd3", folder), "header is")


def test_garbled_value_fails(stage2_file, post):
    folder, _ = stage2_file()
    data = folder / "stage2.dat"
    lines = data.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    data.write_text("\n".join(lines) + "\n")
    assert_fails(post("measure.stage2_hd3", folder), "is not a number")
