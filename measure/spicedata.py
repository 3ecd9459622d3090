import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import MeasureError

# ngspice prints every value with %e, so anything else is a damaged file
NUMBER = re.compile(r"[-+]?[0-9]\.[0-9]+e[-+][0-9]+")


@dataclass
class Table:
    path: Path
    scale: np.ndarray
    vectors: dict

    def __getitem__(self, name):
        return self.vectors[name.lower()]


def header_for(scale, names, complex_values):
    columns = [scale.lower()]
    for name in names:
        columns += [name.lower()] * (2 if complex_values else 1)
    return columns


def read_header(path):
    """Return the column names of a wrdata file, for files that may hold one of several layouts."""
    path = Path(path)
    text = _read_text(path)
    return text.split("\n", 1)[0].split()


def read_wrdata(path, scale, names, complex_values=False, min_rows=2):
    """Read a file written by ngspice's wrdata with wr_singlescale and wr_vecnames set.

    The header must name exactly the scale and the vectors asked for, in order. A complex
    vector takes two columns (real, imaginary) under the same name.
    """
    path = Path(path)
    text = _read_text(path)

    # a file cut short mid-write has no final newline
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last line is not terminated, the file looks truncated")

    lines = text[:-1].split("\n")
    header = lines[0].split()
    expected = header_for(scale, names, complex_values)
    if [column.lower() for column in header] != expected:
        raise MeasureError(
            f"{path}: header is {' '.join(header) or '(empty)'!r}, expected {' '.join(expected)!r}"
        )

    rows = lines[1:]
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")

    data = np.empty((len(rows), len(expected)))
    for index, line in enumerate(rows):
        line_number = index + 2
        fields = line.split()
        if len(fields) != len(expected):
            raise MeasureError(
                f"{path}:{line_number}: {len(fields)} columns, expected {len(expected)}"
            )
        for column, field in enumerate(fields):
            if not NUMBER.fullmatch(field):
                raise MeasureError(f"{path}:{line_number}: {field!r} is not a number")
            value = float(field)
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{line_number}: {field!r} is not finite")
            data[index, column] = value

    scale_values = data[:, 0]
    steps = np.diff(scale_values)
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 3
        raise MeasureError(f"{path}:{bad}: {scale} is not strictly increasing")

    vectors = {}
    column = 1
    for name in names:
        if complex_values:
            vectors[name.lower()] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name.lower()] = data[:, column].copy()
            column += 1
    return Table(path, scale_values, vectors)


def _read_text(path):
    try:
        raw = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror or error})") from None
    if not raw.strip():
        raise MeasureError(f"{path}: file is empty")
    try:
        return raw.decode("ascii")
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: file is not plain text") from None
