import argparse

from simulate import corners, crossings

GOOD = {
    "op": {"idd_ma": 1.1, "vocm_err_mv": 30.0},
    "loop": {"pm_dm_deg": 80.0, "pm_cm_deg": 70.0, "a0_db": 50.0},
    "startup": {"settle_us": 0.2},
    "tran": {"gain": 4.0, "thd_db": -80.0},
    "headroom": {"worst_margin_mv": 120.0},
}


def fake(failing=None):
    def measure(where, item, folder, config):
        if (where.name, item.name) == failing:
            return None, "ngspice reported 'run simulation(s) aborted', see run.log"
        return dict(GOOD[item.name]), None
    return measure


def run(monkeypatch, tmp_path, failing=None, config=corners.CONFIG):
    monkeypatch.setattr(crossings, "measure", fake(failing))
    out = tmp_path / "crossings.txt"
    status = crossings.main(argparse.Namespace(config=config, out=out, jobs=4))
    return status, out.read_text().splitlines()


def test_every_bench_at_every_crossing(monkeypatch, tmp_path):
    status, lines = run(monkeypatch, tmp_path)
    assert status == 0
    headings = [line.split(":")[0] for line in lines if ": " in line and not line.startswith(" ")]
    assert headings == list(corners.CROSSINGS)
    assert lines[-1] == "runs = 20, failed = 0"


def test_missed_limit_is_printed_and_does_not_fail(monkeypatch, tmp_path):
    status, lines = run(monkeypatch, tmp_path)
    assert status == 0
    cm = [line for line in lines if line.startswith("op.vocm_err_mv")]
    assert len(cm) == 4
    assert all(line.split()[2:] == ["-25", "..", "25", "output_cm", "missed"] for line in cm)
    idd = [line for line in lines if line.startswith("op.idd_ma")][0]
    assert idd.split()[2:] == ["max", "1.8", "supply_current", "(tt", "only)", "met"]


def test_failed_run_is_printed_and_fails_at_the_end(monkeypatch, tmp_path):
    status, lines = run(monkeypatch, tmp_path, failing=("ss_bcs", "startup"))
    assert status == 1
    start = lines.index(next(line for line in lines if line.startswith("ss_bcs:")))
    failed = [line for line in lines[start:] if line.startswith("startup ")][0]
    assert "failed" in failed and "simulation(s) aborted" in failed
    assert sum(line.startswith("startup.settle_us") for line in lines) == 3
    assert lines[-1] == "runs = 20, failed = 1"


def test_headroom_is_judged_by_the_flag_threshold():
    where = corners.corner("ff_wcs")
    assert crossings.judge("headroom.worst_margin_mv", 99.0, where) == [("min 100", "headroom check", "missed")]
    assert crossings.judge("loop.a0_db", 70.0, where) == [("min 66", "dc_gain (stretch)", "met")]


def test_hv_crossings_are_judged_by_the_hv_rows(monkeypatch, tmp_path):
    config = corners.ROOT / "signoff" / "adc_driver_hv.toml"
    status, lines = run(monkeypatch, tmp_path, config=config)
    assert status == 0
    assert "ff_hot_lowvdd: ff, 2.97 V, 105 C, res bcs, cap bcs, from ff_hot" in lines
    assert "ss_cold_highvdd: ss, 3.63 V, -40 C, res wcs, cap wcs, from ss_cold" in lines
    assert lines[-1] == "runs = 20, failed = 0"


def test_unreadable_configuration_fails(monkeypatch, tmp_path, capsys):
    status = crossings.main(argparse.Namespace(config=tmp_path / "adc_driver_nokit.toml",
                                               out=tmp_path / "crossings.txt", jobs=1))
    assert status == 1
    assert "cannot read" in capsys.readouterr().err
    assert not (tmp_path / "crossings.txt").exists()
