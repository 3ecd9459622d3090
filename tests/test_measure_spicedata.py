import numpy as np
import pytest

from measure import MeasureError
from measure.spicedata import read_wrdata


@pytest.fixture
def folder(cases):
    return cases / "measure_wrdata"


def test_reads_real_vector(folder):
    table = read_wrdata(folder / "good.dat", "frequency", ["onoise_spectrum"])
    assert table.scale.tolist() == [1e3, 3.16227766e3, 1e4, 3.16227766e4]
    assert table["onoise_spectrum"][2] == pytest.approx(2.87747479e-9, rel=1e-12)


def test_reads_complex_vector(folder):
    table = read_wrdata(folder / "complex.dat", "frequency", ["vo"], complex_values=True)
    assert table["vo"][1] == pytest.approx(4.99950657e-01 - 4.96680393e-03j, rel=1e-12)


def test_complex_layout_is_not_read_as_real(folder):
    with pytest.raises(MeasureError, match="header"):
        read_wrdata(folder / "complex.dat", "frequency", ["vo"])


@pytest.mark.parametrize(
    "name, message",
    [
        ("missing.dat", "cannot read"),
        ("empty.dat", "empty"),
        ("header_only.dat", "0 data rows"),
        ("truncated.dat", "truncated"),
        ("short_row.dat", "1 columns, expected 2"),
        ("garbled.dat", "not a number"),
        ("nan.dat", "not a number"),
        ("overflow.dat", "not finite"),
        ("wrong_header.dat", "header"),
        ("no_header.dat", "header"),
        ("not_increasing.dat", "not strictly increasing"),
        ("blank_line.dat", "0 columns"),
    ],
)
def test_bad_file_fails(folder, name, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(folder / name, "frequency", ["onoise_spectrum"])


def test_real_ngspice_output(tmp_path, ngspice):
    deck = tmp_path / "rc.cir"
    deck.write_text(
        "wrdata format check\n"
        "v1 a 0 dc 0 ac 1\n"
        "r1 a b 1k\n"
        "c1 b 0 1n\n"
        ".control\n"
        "set num_threads=1\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "ac dec 10 1k 10meg\n"
        "let vb = v(b)\n"
        "wrdata ac.dat vb i(v1)\n"
        ".endc\n"
        ".end\n"
    )
    ngspice(deck, tmp_path)
    table = read_wrdata(tmp_path / "ac.dat", "frequency", ["vb", "i(v1)"], complex_values=True)
    expected = 1 / (1 + 2j * np.pi * table.scale * 1e3 * 1e-9)
    assert len(table.scale) == 41
    assert np.allclose(table["vb"], expected, rtol=1e-6)
    assert np.allclose(table["i(v1)"], -(1 - expected) / 1e3, rtol=1e-6)
