import importlib.util
import math
import sys
import tomllib
from pathlib import Path

import pytest

from simulate import bench, corners
from simulate.runner import RunError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("run_corner", ROOT / "benches" / "run_corner.py")
run_corner = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_corner)


# DECK

def test_relative_includes_become_absolute(tmp_path):
    deck = tmp_path / "benches" / "bench.sp"
    deck.parent.mkdir()
    deck.write_text("* title\n.include ../cells/ota_core.spice\n.include /abs/x.spice\nr1 a 0 1k\n")
    title, body = bench.deck_body(deck)
    assert title == "* title"
    assert body[0] == f".include {tmp_path / 'cells' / 'ota_core.spice'}"
    assert body[1:] == [".include /abs/x.spice", "r1 a 0 1k"]


HV = ROOT / "signoff" / "adc_driver_hv.toml"


def test_header_for_corner(tmp_path):
    lines = bench.header(corners.corner("ss_hot"), tmp_path, "reltol=1e-4")
    assert f".lib {tmp_path / 'models' / 'cornerMOSlv.lib'} mos_ss" in lines
    assert f".lib {tmp_path / 'models' / 'cornerMOShv.lib'} mos_ss" in lines
    assert f".lib {tmp_path / 'models' / 'cornerRES.lib'} res_wcs" in lines
    assert ".option reltol=1e-4" in lines
    assert ".temp 105" in lines
    assert ".param vdd=1.08" in lines


def test_header_sets_vocm_end_unless_given(tmp_path):
    corner = corners.corner("tt")
    assert ".param vocm_end=0" in bench.header(corner, tmp_path, "")
    lines = bench.header(corner, tmp_path, "", [("vocm_end", "-1"), ("step", "2")])
    assert lines[-2:] == [".param vocm_end=-1", ".param step=2"]
    assert ".param vocm_end=0" not in lines


def test_header_for_crossing(tmp_path):
    lines = bench.header(corners.corner("ss_bcs"), tmp_path, "")
    assert f".lib {tmp_path / 'models' / 'cornerCAP.lib'} cap_bcs" in lines
    assert ".temp -40" in lines


def test_cells_come_from_the_library_list():
    with open(bench.CONFIG, "rb") as handle:
        library = tomllib.load(handle)["library"]
    cells = bench.library_cells()
    assert [cell.stem for cell in cells] == library["cells"]
    assert all(cell.is_file() for cell in cells)


def test_hv_cells_and_the_shared_network():
    cells = bench.library_cells(HV)
    assert cells == [ROOT / "cells" / "hv" / "bias.spice", ROOT / "cells" / "hv" / "ota_core.spice",
                     ROOT / "cells" / "gain_network.spice"]


def test_cell_of_its_own_must_be_listed(tmp_path):
    config = tmp_path / "adc_driver.toml"
    config.write_text('[library]\ncells = ["bias"]\nschematic = "cells/{cell}.spice"\n'
                      '[[cell]]\nname = "nocell"\nschematic = "cells/bias.spice"\n')
    with pytest.raises(RunError, match="nocell is not in"):
        bench.library_cells(config)


def test_fixture_of_each_variant_is_included():
    assert bench.spice_includes() == [ROOT / "benches" / "fixture_lv.spice"]
    assert bench.spice_includes(HV) == [ROOT / "benches" / "fixture_hv.spice"]


def test_missing_include_fails(tmp_path):
    config = tmp_path / "adc_driver.toml"
    config.write_text('[spice]\ninclude = ["benches/fixture_nokit.spice"]\n')
    with pytest.raises(RunError, match="no include file"):
        bench.spice_includes(config)


def test_spice_key_the_runner_cannot_write_fails(tmp_path):
    config = tmp_path / "adc_driver.toml"
    config.write_text('[spice]\nosdi = ["build/model/adc_driver.osdi"]\n')
    with pytest.raises(RunError, match="osdi is not written"):
        bench.spice_includes(config)


def test_garbled_configuration_fails(cases):
    with pytest.raises(RunError, match="simulate_config_garbled.toml"):
        bench.library_cells(cases / "simulate_config_garbled.toml")


def test_hv_deck_holds_the_hv_corner_fixture_and_cells(tmp_path):
    bench.write_deck(ROOT / "benches" / "op.sp", corners.corner("ss_cold_highvdd", HV), tmp_path,
                     tmp_path, path=HV)
    lines = (tmp_path / "run.sp").read_text().splitlines()
    assert ".param vdd=3.63" in lines and ".temp -40" in lines
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert includes[:4] == [str(ROOT / "benches" / "fixture_hv.spice"),
                            *(str(cell) for cell in bench.library_cells(HV))]
    assert lines.index(f".include {includes[0]}") > lines.index(".param vocm_end=0")


def test_missing_cell_fails(tmp_path):
    config = tmp_path / "adc_driver.toml"
    config.write_text('[library]\ncells = ["nocell"]\nschematic = "cells/{cell}.spice"\n')
    with pytest.raises(RunError, match="no cell file"):
        bench.library_cells(config)


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RunError, match="does not exist"):
        bench.kit_root()


# RUNS

def test_unknown_corner_fails(monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["run_corner", "benches/op.sp", "--corner", "ss_warm"])
    assert run_corner.main() == 1
    assert "unknown corner 'ss_warm'" in capsys.readouterr().err


def test_rest_point_at_a_crossing(tmp_path):
    result = bench.run(ROOT / "benches" / "op.sp", corners.corner("ff_hot_lowvdd"), tmp_path / "op")
    figures = result.figures(["idd_ma", "vocm_err_mv"])
    assert all(math.isfinite(value) for value in figures.values())
    deck = (tmp_path / "op" / "run.sp").read_text()
    assert ".param vdd=1.08" in deck and "mos_ff" in deck and "res_bcs" in deck
    assert "set num_threads=1" in (tmp_path / "op" / ".spiceinit").read_text()
    with pytest.raises(RunError, match="no settle_us"):
        result.figures(["settle_us"])


def test_corners_print_in_order_and_a_failure_counts(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(run_corner, "CHECKS", tmp_path)
    monkeypatch.setattr(sys, "argv", ["run_corner", str(ROOT / "benches" / "op.sp"), "--corner", "tt",
                                      "--corner", "ff_wcs", "--post", "nokit.post", "--jobs", "2"])
    assert run_corner.main() == 1
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == "corner = tt"
    assert printed[1].startswith("run failed: run_corner: op.sp at tt:")
    assert printed[3] == "corner = ff_wcs"
    assert (tmp_path / "op" / "ff_wcs" / "run.log").is_file()


def test_param_reaches_the_header_and_names_the_run(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(run_corner, "CHECKS", tmp_path)
    monkeypatch.setattr(bench.runner, "run", lambda folder, deck, **options: "")
    monkeypatch.setattr(sys, "argv", ["run_corner", str(ROOT / "benches" / "op.sp"), "--corner", "tt",
                                      "--corner", "ss_hot", "--param", "vocm_end=-1"])
    assert run_corner.main() == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == "corner = tt vocm_end=-1"
    assert printed[3] == "corner = ss_hot vocm_end=-1"
    deck = (tmp_path / "op" / "ss_hot_vocm_end=-1" / "run.sp").read_text().splitlines()
    header = deck[:deck.index(next(line for line in deck if line.startswith(".include")))]
    assert ".param vocm_end=-1" in header and ".param vocm_end=0" not in deck


def test_config_picks_the_corners_and_the_folder(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(run_corner, "CHECKS", tmp_path)
    monkeypatch.setattr(bench.runner, "run", lambda folder, deck, **options: "")
    monkeypatch.setattr(sys, "argv", ["run_corner", str(ROOT / "benches" / "op.sp"), "--config", str(HV),
                                      "--corner", "ff_hot_lowvdd"])
    assert run_corner.main() == 0
    deck = (tmp_path / "adc_driver_hv" / "op" / "ff_hot_lowvdd" / "run.sp").read_text()
    assert ".param vdd=2.97" in deck and "mos_ff" in deck and "fixture_hv.spice" in deck
    assert not (tmp_path / "op").exists()


def test_unreadable_config_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(run_corner, "CHECKS", tmp_path)
    monkeypatch.setattr(sys, "argv", ["run_corner", "benches/op.sp", "--config",
                                      str(tmp_path / "adc_driver_nokit.toml"), "--locked"])
    assert run_corner.main() == 1
    assert "adc_driver_nokit.toml: cannot read" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("given", [["vdd=1.3"], ["vocm_end"], ["vocm_end=0", "vocm_end=1"],
                                   ["vocm_end=../x"]])
def test_bad_param_is_refused(monkeypatch, tmp_path, given):
    monkeypatch.setattr(run_corner, "CHECKS", tmp_path)
    options = [word for value in given for word in ("--param", value)]
    monkeypatch.setattr(sys, "argv", ["run_corner", "benches/op.sp", "--corner", "tt", *options])
    with pytest.raises(SystemExit) as error:
        run_corner.main()
    assert error.value.code == 2
    assert not any(tmp_path.iterdir())
