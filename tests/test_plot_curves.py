import math
import shutil
import sys
from argparse import Namespace
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import plot_curves  # noqa: E402  (after the path is set)

F0 = 100e3


@pytest.fixture
def good(cases):
    return cases / "plot_curves"


@pytest.fixture
def garbled(cases):
    return cases / "plot_curves_garbled"


@pytest.fixture
def copy(tmp_path, good):
    shutil.copytree(good, tmp_path / "runs")
    return tmp_path / "runs"


# RUN FOLDERS

def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not exist, run the ac bench at ss_hot"):
        plot_curves.run_folder(tmp_path, "ac", "ss_hot")


def test_schematic_core_fails(copy):
    cells = copy / "ac.tt/spec/ac/tt/cells.spice"
    cells.write_text(cells.read_text().replace("extracted by Magic", "schematic"))
    with pytest.raises(MeasureError, match="not the Magic extraction"):
        plot_curves.run_folder(copy, "ac", "tt")


def test_failed_run_fails(copy):
    log = copy / "ac.tt/spec/ac/tt/run.log"
    log.write_text(log.read_text() + "Error: no such vector vout\n")
    with pytest.raises(MeasureError, match="ngspice reported"):
        plot_curves.run_folder(copy, "ac", "tt")


def test_main_fails_without_runs(tmp_path, capsys):
    assert plot_curves.main(Namespace(runs=tmp_path, out=tmp_path)) == 1
    assert "plot_curves: error:" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


# CLOSED LOOP

def test_closed_loop_typed_in(good):
    folder = plot_curves.run_folder(good, "ac", "tt")
    frequency, gain, bandwidth = plot_curves.closed_loop(folder)
    assert len(frequency) == 7
    assert abs(gain[0]) == pytest.approx(4 / math.hypot(1, 0.05), rel=1e-9)
    assert bandwidth == pytest.approx(20e6, rel=1e-3)
    printed = plot_curves.printed(folder / "run.log", "bw_mhz")
    assert printed == pytest.approx(bandwidth / 1e6, abs=1e-6)


def test_closed_loop_garbled_fails(garbled):
    folder = plot_curves.run_folder(garbled, "ac", "tt")
    with pytest.raises(MeasureError, match=r"ac.dat:5: .* is not a number"):
        plot_curves.closed_loop(folder)


def test_closed_loop_real_column_fails(tmp_path, wrdata):
    wrdata(tmp_path / "ac.dat", ["frequency", "vout"], [1e6, 2e6], [4.0, 3.9])
    with pytest.raises(MeasureError, match="header is"):
        plot_curves.closed_loop(tmp_path)


def test_printed_twice_fails(copy):
    log = copy / "ac.tt/spec/ac/tt/run.log"
    log.write_text(log.read_text() + "bw_mhz = 1.0000000000e+01\n")
    with pytest.raises(MeasureError, match="bw_mhz printed 2 times"):
        plot_curves.printed(log, "bw_mhz")


def test_closed_loop_from_ngspice(tmp_path, cases, kit, ngspice, deck_values):
    deck = cases / "plot_curves_rc.cir"
    ngspice(deck, tmp_path)
    p = deck_values(deck)
    pole = 1 / (2 * math.pi * 2 * p["resistance"] * p["capacitance"])
    frequency, gain, bandwidth = plot_curves.closed_loop(tmp_path)

    # The bench takes exactly 3 dB under the first point, not 10 log10(2).
    assert bandwidth == pytest.approx(pole * math.sqrt(10 ** 0.3 - 1), rel=2e-3)
    phase = np.interp(math.log(pole), np.log(frequency), np.angle(gain, deg=True))
    assert phase == pytest.approx(-45, abs=0.5)


# SPECTRUM

def tone(folder, wrdata, periods=5, per_period=500):
    time = np.linspace(0, periods / F0, periods * per_period + 1)
    source = 0.125 * np.sin(2 * np.pi * F0 * time)
    output = 0.5 * np.sin(2 * np.pi * F0 * time) + 0.5e-4 * np.sin(6 * np.pi * F0 * time)
    wrdata(folder / "tran.dat", ["time", "vout", "vsrc"], time, output, source)


def test_spectrum_of_a_known_tone(tmp_path, wrdata):
    tone(tmp_path, wrdata)
    frequency, level, result = plot_curves.spectrum(tmp_path)
    assert frequency[np.argmax(level)] == pytest.approx(F0)
    assert level[np.isclose(frequency, 3 * F0)][0] == pytest.approx(-80, abs=0.01)
    assert result.thd_db == pytest.approx(-80, abs=0.01)
    assert 2 * result.amplitude == pytest.approx(1.0, rel=1e-6)
    assert frequency.max() <= plot_curves.SPECTRUM_TOP


def test_spectrum_truncated_fails(tmp_path, wrdata):
    tone(tmp_path, wrdata)
    data = tmp_path / "tran.dat"
    data.write_text(data.read_text()[:-20])
    with pytest.raises(MeasureError, match="truncated"):
        plot_curves.spectrum(tmp_path)


# OFFSET

def test_offsets_typed_in(good):
    folders = plot_curves.sample_folders(good, "offset", "tt", 3)
    assert list(plot_curves.offsets(folders)) == [0.240111, -0.786002, -0.631449]


def test_offset_garbled_fails(garbled):
    folders = plot_curves.sample_folders(garbled, "offset", "tt", 1)
    with pytest.raises(MeasureError, match=r"vos_mv = '2.4O111e-01' is not a number"):
        plot_curves.offsets(folders)


def test_offset_missing_sample_fails(good):
    with pytest.raises(MeasureError, match=r"missing \['tt_sample_4'\]"):
        plot_curves.sample_folders(good, "offset", "tt", 4)


def test_offset_wrong_seed_fails(copy):
    deck = copy / "offset.tt/spec/offset/tt_sample_2/run.sp"
    deck.write_text(deck.read_text().replace("seed=2", "seed=1"))
    with pytest.raises(MeasureError, match=r"seed is \['1'\], expected 2"):
        plot_curves.sample_folders(copy, "offset", "tt", 3)


def test_offset_histogram_png(tmp_path, good, monkeypatch):
    monkeypatch.setattr(plot_curves, "OFFSET_SAMPLES", 3)
    png = plot_curves.plot_offset(good, tmp_path)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert png.stat().st_size < plot_curves.MAX_BYTES


# WAKE

def test_wake_typed_in(good):
    folder = plot_curves.run_folder(good, "wake", "tt")
    time, output, pd, final, later = plot_curves.wake(folder)
    assert len(time) == len(output) == len(pd) == 16
    assert final == pytest.approx(0.4, abs=1e-12)

    # The error dips under the band at 8.2 us and leaves it again, so the later fall counts.
    assert later == pytest.approx(0.3e-6, rel=1e-9)
    assert plot_curves.printed(folder / "run.log", "wake_us") == pytest.approx(later * 1e6, abs=1e-9)


def test_wake_garbled_fails(garbled):
    folder = plot_curves.run_folder(garbled, "wake", "tt")
    with pytest.raises(MeasureError, match=r"wake.dat:14: '3.99756OOOOOe-01' is not a number"):
        plot_curves.wake(folder)


def test_wake_missing_file_fails(copy):
    (copy / "wake.tt/spec/wake/tt/wake.dat").unlink()
    folder = plot_curves.run_folder(copy, "wake", "tt")
    with pytest.raises(MeasureError, match="wake.dat: cannot read"):
        plot_curves.wake(folder)


def test_wake_short_run_fails(copy):
    data = copy / "wake.tt/spec/wake/tt/wake.dat"
    data.write_text("".join(data.read_text().splitlines(keepends=True)[:-1]))
    with pytest.raises(MeasureError, match="ends at 1.5e-05 s, before 1.6e-05 s"):
        plot_curves.wake(data.parent)


def test_wake_printed_apart_from_data_fails(copy, tmp_path, monkeypatch):
    monkeypatch.setattr(plot_curves, "WAKE_CORNERS", ("tt",))
    log = copy / "wake.tt/spec/wake/tt/run.log"
    log.write_text(log.read_text().replace("wake_us = 3.0000000000e-01", "wake_us = 3.1000000000e-01"))
    with pytest.raises(MeasureError, match="wake_us off the curve is 0.3, but .* printed 0.31"):
        plot_curves.plot_wake(copy, tmp_path)
    assert not list(tmp_path.glob("*.png"))


def test_wake_png(tmp_path, good, monkeypatch):
    monkeypatch.setattr(plot_curves, "WAKE_CORNERS", ("tt",))
    png = plot_curves.plot_wake(good, tmp_path)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert png.stat().st_size < plot_curves.MAX_BYTES


# SETTLING

def test_settling_typed_in(good):
    folder = plot_curves.run_folder(good, "settle", "tt")
    time, error, settle = plot_curves.settling(folder)
    assert time[0] == pytest.approx(-0.1e-6, rel=1e-9)
    assert error[0] == pytest.approx(0.8, abs=1e-12)

    # The first fall through the band, near 39 ns, is not the settling time.
    assert settle == pytest.approx(60e-9, rel=1e-9)
    assert plot_curves.printed(folder / "run.log", "settle_ns") == pytest.approx(settle * 1e9, abs=1e-9)


def test_settling_garbled_fails(garbled):
    folder = plot_curves.run_folder(garbled, "settle", "tt")
    with pytest.raises(MeasureError, match=r"settle.dat:6: 1 columns, expected 2"):
        plot_curves.settling(folder)


def test_settling_after_the_step_fails(copy):
    data = copy / "settle.tt/spec/settle/tt/settle.dat"
    lines = data.read_text().splitlines(keepends=True)
    data.write_text("".join(lines[:1] + lines[3:]))
    with pytest.raises(MeasureError, match="after the step"):
        plot_curves.settling(data.parent)


def test_settling_never_within_band_fails(tmp_path, wrdata):
    time = np.array([1.9e-6, 2e-6, 2.1e-6, 2.9e-6, 3e-6])
    wrdata(tmp_path / "settle.dat", ["step_time", "step_vod"], time, [-0.4, -0.4, -0.4, -0.4, -0.4])
    with pytest.raises(MeasureError, match="never falls through 122 uV"):
        plot_curves.settling(tmp_path)


def test_settling_printed_apart_from_data_fails(copy, tmp_path, monkeypatch):
    monkeypatch.setattr(plot_curves, "SETTLE_CORNERS", ("tt",))
    log = copy / "settle.tt/spec/settle/tt/run.log"
    log.write_text(log.read_text().replace("settle_ns = 6.0000000000e+01", "settle_ns = 3.9450000000e+01"))
    with pytest.raises(MeasureError, match="settle_ns off the curve is 60, but .* printed 39.45"):
        plot_curves.plot_settling(copy, tmp_path)


def test_settling_png(tmp_path, good, monkeypatch):
    monkeypatch.setattr(plot_curves, "SETTLE_CORNERS", ("tt",))
    png = plot_curves.plot_settling(good, tmp_path)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert png.stat().st_size < plot_curves.MAX_BYTES


def test_settling_from_ngspice(tmp_path, cases, kit, ngspice):
    log = ngspice(cases / "plot_curves/settle_rlc.cir", tmp_path)
    (tmp_path / "run.log").write_text(log)
    time, error, settle = plot_curves.settling(tmp_path)

    # A ringing step crosses the band many times, and meas takes the last fall.
    assert np.count_nonzero((error[:-1] > plot_curves.BAND) & (error[1:] <= plot_curves.BAND)) > 3
    assert 1.9e-6 <= time[0] + plot_curves.STEP_AT < 1.9e-6 + 0.4e-9
    printed = plot_curves.printed(tmp_path / "run.log", "settle_ns")
    assert settle * 1e9 == pytest.approx(printed, abs=plot_curves.AGREEMENT["settle_ns"])
