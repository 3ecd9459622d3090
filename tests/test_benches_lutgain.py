import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from simulate import bench, corners
from tiledlut import size

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "lutgain.py"
PLOT = ROOT / "doc" / "plot_lutgain.py"
FIGURES = ("a1_sim_db", "a1_table_db", "a1_table_sigma_db", "a1_err_db", "a1_z")


# BENCH

def run_bench(folder, netlist, options=(), header_lines=None):
    header = folder / "header.spice"
    if header_lines is None:
        header_lines = bench.header(corners.corner("tt"), bench.kit_root(), "reltol=1e-4")
    header.write_text("\n".join(header_lines) + "\n")
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27"}
    return subprocess.run([sys.executable, str(BENCH), *options], cwd=ROOT, env=environment,
                          capture_output=True, text=True, check=False)


def hv_header():
    models = bench.kit_root() / "models"
    return [f".lib {models / 'cornerMOShv.lib'} mos_tt", f".lib {models / 'cornerRES.lib'} res_typ",
            f".lib {models / 'cornerCAP.lib'} cap_typ", ".option reltol=1e-4 method=gear", ".temp 27",
            ".param vdd=3.3", ".param vocm_end=0", f".include {ROOT / 'benches' / 'fixture_hv.spice'}"]


def hv_netlist(folder):
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "cells" / "hv" / f"{name}.spice").read_text()
                               for name in ("bias", "stage1", "stage2", "cmfb"))
                       + (ROOT / "cells" / "hv" / "ota_core.spice").read_text().replace(".include", "* .include")
                       + (ROOT / "cells" / "gain_network.spice").read_text())
    return netlist


def predicted(family):
    intents, stages, settings = size.load_design(size.default_paths(family)[0])
    tables = size.Tables(family=family)
    stage = next(stage for stage in stages if stage.name == "stage1")
    gain = size.stage_gain(stage, size.size_devices(intents, settings, tables), "tt_27", tables)
    return gain.mean_db, gain.sigma_db


@pytest.mark.usefixtures("kit")
def test_bench_prints_simulated_and_predicted_gain(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".include {ROOT / 'cells' / name}.spice\n"
                               for name in ("bias", "ota_core", "gain_network")))
    result = run_bench(tmp_path, netlist)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in result.stdout.splitlines())}
    assert set(figures) == set(FIGURES)
    assert all(map(math.isfinite, figures.values()))
    assert 20 < figures["a1_sim_db"] < 35 and figures["a1_table_sigma_db"] > 0
    error = figures["a1_sim_db"] - figures["a1_table_db"]
    assert figures["a1_z"] == pytest.approx(error / figures["a1_table_sigma_db"], abs=1e-3)


@pytest.mark.usefixtures("kit")
def test_bench_with_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ota_core gp gn\nxbroken gp gn no_such_cell\n.ends\n")
    result = run_bench(tmp_path, netlist)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "ngspice failed" in result.stderr


@pytest.mark.usefixtures("kit")
def test_hv_bench_reads_the_hv_design_and_tables(tmp_path):
    result = run_bench(tmp_path, hv_netlist(tmp_path), ["--family", "hv"], hv_header())
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in result.stdout.splitlines())}
    assert set(figures) == set(FIGURES)
    mean, sigma = predicted("hv")
    assert figures["a1_table_db"] == pytest.approx(mean, abs=1e-5)
    assert figures["a1_table_sigma_db"] == pytest.approx(sigma, abs=1e-5)
    assert abs(mean - predicted("lv")[0]) > 3
    assert 30 < figures["a1_sim_db"] < 45
    assert "sg13_lv" not in (tmp_path / "cells.spice").read_text()


def test_bench_with_an_unknown_family_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* empty\n")
    result = run_bench(tmp_path, netlist, ["--family", "nokit"], header_lines=["* no kit"])
    assert result.returncode != 0
    assert result.stdout == ""
    assert "invalid choice: 'nokit'" in result.stderr
    assert not (tmp_path / "lutgain.sp").exists()


@pytest.mark.parametrize("options, cells, foreign", [
    (["--family", "hv"], ROOT / "cells" / "stage1.spice", "sg13_lv_nmos, sg13_lv_pmos"),
    ([], ROOT / "cells" / "hv" / "stage1.spice", "sg13_hv_nmos, sg13_hv_pmos"),
])
def test_bench_on_a_netlist_of_the_other_family_fails(tmp_path, options, cells, foreign):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells.read_text())
    result = run_bench(tmp_path, netlist, options, header_lines=["* no kit"])
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"the netlist holds {foreign}, not the" in result.stderr
    assert not (tmp_path / "lutgain.sp").exists()


def test_bench_outside_signoff_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, env=environment,
                            capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert "is not set" in result.stderr


# PLOT

def write_samples(folder, count=30, garble=None):
    for number in range(1, count + 1):
        sample = folder / f"tt_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "header.spice").write_text(f"* tt sample {number}\n.option seed={number} reltol=1e-4\n")
        (sample / "cells.spice").write_text("* The cells of bench lutgain\n* ota_core, extracted by Magic\n")
        log = (f"a1_sim_db = {27.2 + 0.02 * math.sin(number):.5f}\na1_table_db = 27.45600\n"
               "a1_table_sigma_db = 0.01780\n")
        (sample / "command.log").write_text(garble(log) if garble and number == 7 else log)


def run_plot(runs, output):
    return subprocess.run([sys.executable, str(PLOT), "--runs", str(runs), "--output", str(output)],
                          cwd=ROOT, capture_output=True, text=True, check=False)


def test_plot_is_written_and_small(tmp_path):
    write_samples(tmp_path / "runs")
    result = run_plot(tmp_path / "runs", tmp_path / "lutgain.png")
    assert result.returncode == 0, result.stderr
    assert 0 < (tmp_path / "lutgain.png").stat().st_size < 60_000


@pytest.mark.parametrize("garble, message", [
    (lambda log: log.replace("a1_sim_db = ", "a1_sim_db = x"), "no single number for a1_sim_db"),
    (lambda log: log.replace("a1_table_sigma_db = 0.01780", "a1_table_sigma_db = nan"), "no single number"),
    (lambda log: log.replace("a1_table_db = 27.45600", "a1_table_db = 27.5"), "differs between samples"),
    (lambda log: log.replace("0.01780", "-0.01780"), "not positive"),
    (lambda log: "", "no single number"),
])
def test_plot_with_garbled_sample_fails(tmp_path, garble, message):
    write_samples(tmp_path / "runs", garble=garble)
    result = run_plot(tmp_path / "runs", tmp_path / "lutgain.png")
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "lutgain.png").exists()


def test_plot_with_missing_samples_fails(tmp_path):
    result = run_plot(tmp_path / "runs", tmp_path / "lutgain.png")
    assert result.returncode != 0 and "does not exist" in result.stderr
    write_samples(tmp_path / "runs", count=29)
    result = run_plot(tmp_path / "runs", tmp_path / "lutgain.png")
    assert result.returncode != 0 and "missing ['tt_sample_30']" in result.stderr
