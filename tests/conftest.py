import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from simulate import runner  # noqa: E402  (after the path is set)


def _wrdata(path, names, scale, *columns):
    """Write columns as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in zip(scale, *columns):
        lines.append(" " + "".join(f"{value: .8e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def _ngspice(deck, folder):
    """Run a deck through the project's one runner, and fail the test on any error."""
    try:
        return runner.run(folder, Path(deck).resolve())
    except runner.RunError as error:
        pytest.fail(f"ngspice failed on {deck}: {error}")


def _kit():
    """A test that needs the simulator or the kit fails, never skips, when either is missing."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed on this machine")
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "ihp-sg13g2").is_dir():
        pytest.fail("PDK_ROOT does not hold ihp-sg13g2")


def _deck_values(deck):
    """Numbers given on the .param lines of a test deck."""
    values = {}
    for line in Path(deck).read_text().splitlines():
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                values[name] = float(value)
    return values


def _post(module, folder, *options):
    return subprocess.run(
        [sys.executable, "-m", module, str(folder), *options],
        cwd=ROOT, capture_output=True, text=True, check=False,
    )


@pytest.fixture(scope="session")
def wrdata():
    return _wrdata


@pytest.fixture(scope="session")
def ngspice():
    return _ngspice


@pytest.fixture
def kit():
    _kit()


@pytest.fixture(scope="session")
def deck_values():
    return _deck_values


@pytest.fixture(scope="session")
def post():
    return _post


@pytest.fixture(scope="session")
def cases():
    return ROOT / "tests" / "cases"


def figures(result):
    """The figures a post printed, after checking that it succeeded."""
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines())}


def assert_fails(result, message):
    """A post that failed prints no figure and names the problem."""
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
