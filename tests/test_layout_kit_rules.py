import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "kit_rules.py"

RULES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f",
         "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]

LAYER_NAMES = {"LU.b": "Activ 1/0", "M1.e": "Metal1 8/0", "M2.e": "Metal2 10/0",
               "M3.f": "Metal3 30/0", "TM2.bR": "TopMetal2 134/0"}

# Expected boxes (x1, y1, x2, y2) in um for every rule that must fire
CASES = {
    "kit_rules_lub_long_row_one_tie": {"LU.b": [(20, 0, 60, 1)]},
    "kit_rules_lub_long_row_three_ties": {},
    "kit_rules_lub_rhigh_body": {},
    "kit_rules_m1_wide_020": {"M1.e": [(0, 0.4, 5, 0.6)]},
    "kit_rules_m1_wide_025": {},
    "kit_rules_m2_short_run": {},
    "kit_rules_m2_long_run": {"M2.e": [(0, 0.5, 5, 0.72)]},
    "kit_rules_m3_wide_10um": {"M3.f": [(0, 12, 20, 12.5)]},
    "kit_rules_tm2_space_4um": {"TM2.bR": [(0, 6, 60, 10)]},
    "kit_rules_tm2_space_6um": {},
}


def case_gds(text_file, folder):
    """Draw the boxes of a case file into one top cell of a new GDS."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for number, line in enumerate(Path(text_file).read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 5 or fields[0].count("/") != 1:
            raise ValueError(f"{text_file}:{number}: expected 'layer/datatype x1 y1 x2 y2', got {line!r}")
        layer, datatype = (int(part) for part in fields[0].split("/"))
        x1, y1, x2, y2 = (float(value) for value in fields[1:])
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    path = Path(folder) / (Path(text_file).stem + ".gds")
    layout.write(str(path))
    return path


def run(gds, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(gds), *options],
                          cwd=ROOT, capture_output=True, text=True, check=False)


def report(result):
    """Violations as {rule: [(layer, box)]} and the summary counts."""
    violations, totals = {}, {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 9 and fields[3] == "box" and fields[8] == "um":
            box = tuple(float(value) for value in fields[4:8])
            violations.setdefault(fields[0], []).append((f"{fields[1]} {fields[2]}", box))
        elif len(fields) == 3 and fields[1] == "total":
            totals[fields[0]] = int(fields[2])
    return violations, totals


# RULE CASES
@pytest.mark.parametrize("name", sorted(CASES))
def test_case(name, cases, tmp_path):
    expected = CASES[name]
    result = run(case_gds(cases / f"{name}.txt", tmp_path))
    violations, totals = report(result)

    assert result.returncode == (1 if expected else 0), result.stdout + result.stderr
    assert totals == {rule: len(expected.get(rule, [])) for rule in RULES}
    assert set(violations) == set(expected)
    for rule, boxes in expected.items():
        assert [layer for layer, _ in violations[rule]] == [LAYER_NAMES[rule]] * len(boxes)
        for (_, found), box in zip(violations[rule], boxes):
            assert found == pytest.approx(box, abs=0.002)


def test_row_passes_kit_interaction(cases, tmp_path):
    """The one-tie row that LU.b by distance flags passes the kit deck's interaction test."""
    layout = db.Layout()
    layout.read(str(case_gds(cases / "kit_rules_lub_long_row_one_tie.txt", tmp_path)))
    top = layout.top_cell()
    activ = db.Region(top.begin_shapes_rec(layout.layer(1, 0)))
    psd = db.Region(top.begin_shapes_rec(layout.layer(14, 0)))
    ties = activ & psd
    for _ in range(40):
        ties = ties.sized(500, 500, 1)
    assert (activ - psd).count() == 1
    assert (activ - psd).not_interacting(ties).is_empty()


# FILES THAT CANNOT BE CHECKED
def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert result.stdout == ""
    assert "cannot read" in result.stderr


def test_no_cells(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    result = run(path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "no top cell" in result.stderr


def test_unknown_cell(cases, tmp_path):
    result = run(case_gds(cases / "kit_rules_m1_wide_025.txt", tmp_path), "--cell", "nocell")
    assert result.returncode == 2
    assert result.stdout == ""
    assert "no cell named nocell" in result.stderr
