import shutil

import pytest

from simulate import runner
from simulate.runner import RunError


def failure_lines(cases):
    lines = (cases / "simulate_failures.txt").read_text().splitlines()
    assert len(lines) == 10
    return lines


# FAILURE PATTERNS

def test_every_failure_line_fails(cases, tmp_path):
    clean = (cases / "simulate_clean.log").read_text()
    for line in failure_lines(cases):
        log = clean.replace("No. of Data Rows : 10035\n", f"No. of Data Rows : 10035\n{line}\n")
        assert log != clean
        with pytest.raises(RunError) as caught:
            runner.check(log, tmp_path)
        assert caught.value.line == line.strip()


def test_clean_log_passes(cases, tmp_path):
    runner.check((cases / "simulate_clean.log").read_text(), tmp_path)


def test_exit_status_fails(cases, tmp_path):
    with pytest.raises(RunError, match="exited with 1") as caught:
        runner.check((cases / "simulate_clean.log").read_text(), tmp_path, returncode=1)
    assert caught.value.returncode == 1


def test_missing_output_fails(cases, tmp_path):
    (tmp_path / "tran.dat").write_text("time vout\n")
    with pytest.raises(RunError, match="wrote no loop_dm.dat") as caught:
        runner.check((cases / "simulate_clean.log").read_text(), tmp_path,
                     outputs=["tran.dat", "loop_dm.dat"])
    assert caught.value.missing == ["loop_dm.dat"]


# FIGURES

def test_values_from_print_and_meas(cases):
    found = runner.values((cases / "simulate_clean.log").read_text())
    assert found["settle_us"] == pytest.approx(0.184233)
    assert found["rest_cm"] == pytest.approx(0.662658)
    assert found["a0_db"] == pytest.approx(49.27553)


def test_failed_measure_gives_no_value():
    log = "vocm = 6.1e-01\nvocm = failed\nidd_ma = 1.2e+00\n"
    assert runner.values(log) == {"idd_ma": 1.2}
    with pytest.raises(RunError, match="no vocm"):
        runner.figures(log, ["idd_ma", "vocm"])


# NGSPICE

def test_clean_run(cases, tmp_path):
    shutil.copy(cases / "simulate_divider.cir", tmp_path)
    (tmp_path / "divider.dat").write_text("stale\n")
    log = runner.run(tmp_path, "simulate_divider.cir", outputs=["divider.dat"], log="run.log")
    assert runner.figures(log, ["half", "threads"]) == {"half": 0.5, "threads": 1}
    assert f"home {tmp_path}\n" in log
    assert (tmp_path / "run.log").read_text() == log
    assert "stale" not in (tmp_path / "divider.dat").read_text()


def test_run_without_output_fails(cases, tmp_path):
    shutil.copy(cases / "simulate_divider.cir", tmp_path)
    with pytest.raises(RunError, match="wrote no divider.tran"):
        runner.run(tmp_path, "simulate_divider.cir", outputs=["divider.dat", "divider.tran"])


def test_failed_run_fails(cases, tmp_path):
    deck = (cases / "simulate_divider.cir").read_text().replace("r2 out 0 1k", "x2 out 0 nokit_resistor")
    (tmp_path / "deck.cir").write_text(deck)
    with pytest.raises(RunError, match="exited with|reported"):
        runner.run(tmp_path, "deck.cir")
