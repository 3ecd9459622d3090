import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("run_corner", ROOT / "benches" / "run_corner.py")
run_corner = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_corner)


def test_relative_includes_become_absolute(tmp_path):
    deck = tmp_path / "benches" / "bench.sp"
    deck.parent.mkdir()
    deck.write_text("* title\n.include ../cells/ota_core.spice\n.include /abs/x.spice\nr1 a 0 1k\n")
    title, body = run_corner.deck_body(deck)
    assert title == "* title"
    assert body[0] == f".include {tmp_path / 'cells' / 'ota_core.spice'}"
    assert body[1:] == [".include /abs/x.spice", "r1 a 0 1k"]


def test_header_for_corner(tmp_path):
    lines = run_corner.header("ss_hot", tmp_path)
    assert f".lib {tmp_path / 'models' / 'cornerMOSlv.lib'} mos_ss" in lines
    assert f".lib {tmp_path / 'models' / 'cornerRES.lib'} res_wcs" in lines
    assert ".temp 105" in lines
    assert ".param vdd=1.08" in lines


@pytest.mark.parametrize("log", [
    "Error: no such device or model name n.xdut.xbad\n",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-06\n",
    "run simulation(s) aborted\n",
])
def test_failed_logs_are_caught(log):
    assert run_corner.FAILURE.search(log)


def test_clean_log_passes():
    assert not run_corner.FAILURE.search("No. of Data Rows : 2008\nswing_pp = 9.8e-01\n")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(run_corner.RunError, match="does not exist"):
        run_corner.kit_root()
