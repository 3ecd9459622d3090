import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
CASE = ROOT / "tests" / "cases" / "adc_driver_symbol.sch"


def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuit_ports(name):
    for line in _logical_lines((CELLS / f"{name}.spice").read_text()):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    pytest.fail(f"cells/{name}.spice has no .subckt {name}")


def pin_names(symbol):
    return [re.search(r"\bname=(\S+)", line).group(1)
            for line in Path(symbol).read_text().splitlines() if line.startswith("B 5 ")]


def netlist_instance(tmp_path, library, instance="x1"):
    """Nets and subcircuit of one instance, as xschem netlists the case with `library` on its path."""
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not installed on this machine")

    # An empty HOME keeps a user's own xschemrc and libraries out of the run.
    home = tmp_path / "home"
    output = tmp_path / "netlist"
    home.mkdir()
    output.mkdir()
    result = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "-r",
         "--tcl", f"append XSCHEM_LIBRARY_PATH {{:{library}}}",
         "--netlist_path", str(output), str(CASE)],
        cwd=tmp_path, env={**os.environ, "HOME": str(home)},
        stdin=subprocess.DEVNULL, capture_output=True, text=True, check=False, timeout=120,
    )

    # xschem exits non-zero on the undriven input nets of a bare instance, so
    # the netlist itself is judged rather than the exit code.
    netlist = output / f"{CASE.stem}.spice"
    assert netlist.is_file(), f"xschem wrote no netlist:\n{result.stdout}{result.stderr}"
    for line in _logical_lines(netlist.read_text()):
        words = line.split()
        if words and words[0].lower() == instance:
            return words[1:-1], words[-1]
    pytest.fail(f"no {instance} line in the netlist:\n{netlist.read_text()}\n{result.stdout}{result.stderr}")


def test_symbol_pins_follow_the_subcircuit(tmp_path):
    ports = subcircuit_ports("adc_driver")
    nets, subcircuit = netlist_instance(tmp_path, CELLS)
    assert subcircuit == "adc_driver"
    assert nets == ports
    assert pin_names(CELLS / "adc_driver.sym") == ports


def test_pins_out_of_order_are_caught(tmp_path):
    lines = (CELLS / "adc_driver.sym").read_text().splitlines(keepends=True)
    first = next(index for index, line in enumerate(lines) if "name=inp " in line)
    second = next(index for index, line in enumerate(lines) if "name=inn " in line)
    lines[first], lines[second] = lines[second], lines[first]
    library = tmp_path / "library"
    library.mkdir()
    (library / "adc_driver.sym").write_text("".join(lines))

    ports = subcircuit_ports("adc_driver")
    nets, _ = netlist_instance(tmp_path, library)
    assert nets != ports
    assert nets[:2] == ["inn", "inp"]


def test_swapped_pin_names_are_caught(tmp_path):
    text = (CELLS / "adc_driver.sym").read_text()
    text = text.replace("name=inp ", "name=swap ").replace("name=inn ", "name=inp ").replace("name=swap ", "name=inn ")
    library = tmp_path / "library"
    library.mkdir()
    (library / "adc_driver.sym").write_text(text)

    # Nets follow the boxes, not their names, so a name swap leaves the
    # netlist as it was and only the pin names reveal it.
    ports = subcircuit_ports("adc_driver")
    nets, _ = netlist_instance(tmp_path, library)
    assert nets == ports
    assert pin_names(library / "adc_driver.sym") != ports
