import shutil
from pathlib import Path

import numpy as np
import pytest

from tiledlut import sweep
from tiledlut.sweep import SweepError, read_wrdata
from tiledlut.table import Table, TableError

CASES = Path(__file__).parent / "cases"
GOOD = CASES / "tiledlut_wrdata_good.txt"
VGS = np.array([0.40, 0.42, 0.44, 0.46])


def write(tmp_path, text):
    path = tmp_path / "vds0_lo.txt"
    path.write_text(text)
    return path


def test_good_output_reads():
    currents = read_wrdata(GOOD, 3, VGS)
    assert currents.shape == (4, 3)
    assert currents[0, 0] == pytest.approx(2.41691562e-05, rel=1e-12)
    assert np.all(np.diff(currents, axis=0) > 0)


def test_missing_output(tmp_path):
    with pytest.raises(SweepError, match="missing"):
        read_wrdata(tmp_path / "vds0_lo.txt", 3, VGS)


def test_output_cut_mid_row(tmp_path):
    text = GOOD.read_text()
    with pytest.raises(SweepError, match="truncated"):
        read_wrdata(write(tmp_path, text[:-30]), 3, VGS)


def test_output_short_of_rows(tmp_path):
    lines = GOOD.read_text().splitlines(keepends=True)
    with pytest.raises(SweepError, match="3 data rows, expected 4"):
        read_wrdata(write(tmp_path, "".join(lines[:-1])), 3, VGS)


def test_output_short_row(tmp_path):
    lines = GOOD.read_text().splitlines(keepends=True)
    lines[2] = " ".join(lines[2].split()[:-1]) + "\n"
    with pytest.raises(SweepError, match=r":3: 3 columns, expected 4"):
        read_wrdata(write(tmp_path, "".join(lines)), 3, VGS)


def test_garbled_number():
    with pytest.raises(SweepError, match=r"garbled.txt:4: not a number"):
        read_wrdata(CASES / "tiledlut_wrdata_garbled.txt", 3, VGS)


@pytest.mark.parametrize("token", ["nan", "inf", "-inf"])
def test_non_finite_value(tmp_path, token):
    text = GOOD.read_text().replace("3.03591527e-05", token)
    with pytest.raises(SweepError, match="non-finite"):
        read_wrdata(write(tmp_path, text), 3, VGS)


def test_wrong_header(tmp_path):
    text = GOOD.read_text().replace("i(vm2)", "i(vm7)")
    with pytest.raises(SweepError, match="unexpected header"):
        read_wrdata(write(tmp_path, text), 3, VGS)


def test_empty_output(tmp_path):
    with pytest.raises(SweepError, match="truncated|empty"):
        read_wrdata(write(tmp_path, ""), 3, VGS)


def test_sweep_points_checked(tmp_path):
    with pytest.raises(SweepError, match="Vgs grid"):
        read_wrdata(GOOD, 3, VGS + 0.02)


def test_negative_current_is_an_error(tmp_path):
    run = sweep.Run("nmos", "tt_27", 0.52, 4.0, 1, (0.4,), samples=3, vgs_start=0.4, vgs_stop=0.46)
    folder = sweep.run_folder(run, tmp_path)
    folder.mkdir(parents=True)
    for name in run.output_files():
        shutil.copy(GOOD, folder / name)
    assert sweep.read_run(run, tmp_path).shape == (1, 2, 4, 3)
    text = GOOD.read_text().replace("2.78586622e-05", "-2.78586622e-05")
    (folder / run.output_files()[1]).write_text(text)
    with pytest.raises(SweepError, match="non-positive drain current"):
        sweep.read_run(run, tmp_path)


def test_wrong_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SweepError, match="model library not found"):
        sweep.kit_root()


@pytest.mark.usefixtures("kit")
def test_failed_ngspice_run_is_an_error(monkeypatch, tmp_path):
    run = sweep.Run("nmos", "tt_27", 0.52, 4.0, 1, (0.4,), samples=3, vgs_start=0.4, vgs_stop=0.46)
    real_deck = sweep.deck
    monkeypatch.setattr(sweep, "deck", lambda run, kit: real_deck(run, kit).replace("sg13_lv_nmos", "nokit_nmos"))
    with pytest.raises(SweepError, match="ngspice exited|missing"):
        sweep.execute(run, tmp_path, sweep.kit_root())
    assert not (sweep.run_folder(run, tmp_path) / "done").exists()


def test_garbled_table_file():
    with pytest.raises(TableError, match="not valid JSON"):
        Table.load(CASES / "tiledlut_table_garbled.json")


def test_missing_table_file(tmp_path):
    with pytest.raises(TableError, match="missing"):
        Table.load(tmp_path / "nmos_tt_27.json")
