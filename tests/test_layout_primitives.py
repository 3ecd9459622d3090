import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def draw(tmp_path, pdk_root):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    if pdk_root is not None:
        environment["PDK_ROOT"] = str(pdk_root)
    return subprocess.run([sys.executable, str(ROOT / "layout" / "ota_core.py")], cwd=tmp_path,
                          env=environment, capture_output=True, text=True, check=False, timeout=120)


def test_made_up_kit_stops_with_the_path(tmp_path):
    kit = tmp_path / "nokit"
    kit.mkdir()
    result = draw(tmp_path, kit)
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert lines == [f"layout: no IHP SG13G2 PCell library at {kit}/ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib; "
                     "PDK_ROOT must name the folder that holds ihp-sg13g2"]
    assert not (tmp_path / "build").exists()


def test_unset_kit_stops_with_the_path(tmp_path):
    result = draw(tmp_path, None)
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    assert "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib" in result.stderr
