import dataclasses
import math
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "adc_driver.toml"
LIMITS = ROOT / "signoff" / "adc_driver.limits.toml"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")
LOW_MARGIN = 0.1  # V above Vdsat, the headroom rule at every corner and crossing

# CROSSINGS
# Each one is a locked corner with a few settings moved, so that it follows
# the limits file whenever a locked corner changes there. A supply is taken
# from the variant's own range, the lowest or the highest of its corners.
CROSSINGS = {
    "ff_hot_lowvdd": ("ff_hot", {"vdd": min}),
    "ss_cold_highvdd": ("ss_cold", {"vdd": max}),
    "ss_bcs": ("ss_cold", {"res": "bcs", "cap": "bcs"}),
    "ff_wcs": ("ff_hot", {"res": "wcs", "cap": "wcs"}),
}


class CornerError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    base: str = ""  # locked corner a crossing is moved from

    def __str__(self):
        text = f"{self.process}, {self.vdd:g} V, {self.temp:g} C, res {self.res}, cap {self.cap}"
        return f"{text}, from {self.base}" if self.base else text


@dataclasses.dataclass(frozen=True)
class Spec:
    name: str
    figure: str
    min: float | None
    max: float | None
    unit: str
    corners: tuple | None  # None where the row holds at every corner
    stretch: bool

    def holds_at(self, corner):
        return self.corners is None or corner in self.corners

    def limit(self):
        if self.min is not None and self.max is not None:
            return f"{self.min:g} .. {self.max:g}"
        return f"min {self.min:g}" if self.min is not None else f"max {self.max:g}"

    def met(self, value):
        return ((self.min is None or value >= self.min)
                and (self.max is None or value <= self.max))


def folder_of(base, path=CONFIG):
    """Where a configuration's check results go: base for the default one, else a folder of its name.

    The default configuration's results stay where they always were.
    """
    path = Path(path)
    return base if path.resolve() == CONFIG.resolve() else base / path.stem


def _read(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise CornerError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: not valid TOML ({error})") from None


def _included(path, text):
    included = text.get("include")
    if included is None:
        return None
    if not isinstance(included, str) or not included:
        raise CornerError(f"{path}: include must name one limits file, not {included!r}")
    return ROOT / included


def limits_file(path=CONFIG):
    """The limits file that a configuration includes, or the file itself when it includes none."""
    path = Path(path)
    return _included(path, _read(path)) or path


def load(path=CONFIG):
    """The limits file of a configuration, with the configuration's own [[corner]] entries added.

    The rows are the limits file's alone, because they are the locked ones. A
    limits file given in place of a configuration is read as it is.
    """
    path = Path(path)
    text = _read(path)
    limits = _included(path, text)
    if limits is None:
        return text
    merged = _read(limits)
    if "include" in merged:
        raise CornerError(f"{limits}: includes {merged['include']!r}, but a limits file is read alone")
    merged["corner"] = merged.get("corner", []) + text.get("corner", [])
    return merged


def _number(entry, key, where):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CornerError(f"{where}: {key} must be a number, not {value!r}")
    return float(value)


def _passive(value, key, where):
    if value not in PASSIVES:
        raise CornerError(f"{where}: {key} is one of {', '.join(PASSIVES)}, not {value!r}")
    return value


def locked(path=CONFIG):
    """The [[corner]] entries of a configuration's limits file, in file order."""
    entries = load(path).get("corner")
    if not isinstance(entries, list) or not entries:
        raise CornerError(f"{path}: no [[corner]] entries")
    found = {}
    for number, entry in enumerate(entries, 1):
        name = entry.get("name")
        where = f"{path}: corner {name or number}"
        if not isinstance(name, str) or not name:
            raise CornerError(f"{where}: no name")
        if name in found or name in CROSSINGS:
            raise CornerError(f"{where}: name used twice")
        if entry.get("process") not in PROCESSES:
            raise CornerError(f"{where}: process is one of {', '.join(PROCESSES)}")
        found[name] = Corner(
            name, entry["process"], _number(entry, "vdd", where), _number(entry, "temp", where),
            _passive(entry.get("res", "typ"), "res", where),
            _passive(entry.get("cap", "typ"), "cap", where),
        )
    return list(found.values())


def crossings(path=CONFIG):
    bases = {corner.name: corner for corner in locked(path)}
    supplies = [corner.vdd for corner in bases.values()]
    found = []
    for name, (base, moved) in CROSSINGS.items():
        if base not in bases:
            raise CornerError(f"{path}: crossing {name} moves corner {base}, which is not there")
        settings = {key: value(supplies) if callable(value) else value for key, value in moved.items()}
        found.append(dataclasses.replace(bases[base], name=name, base=base, **settings))
    return found


def every(path=CONFIG):
    return locked(path) + crossings(path)


def corner(name, path=CONFIG):
    known = {entry.name: entry for entry in every(path)}
    if name not in known:
        raise CornerError(f"unknown corner {name!r}, expected one of {', '.join(known)}")
    return known[name]


def specs(path=CONFIG):
    rows = []
    for number, entry in enumerate(load(path).get("spec", []), 1):
        where = f"{path}: spec {entry.get('name', number)}"
        if not isinstance(entry.get("figure"), str):
            raise CornerError(f"{where}: no figure")
        low = _number(entry, "min", where) if "min" in entry else None
        high = _number(entry, "max", where) if "max" in entry else None
        if low is None and high is None:
            raise CornerError(f"{where}: neither min nor max")
        listed = entry.get("corners")
        rows.append(Spec(entry.get("name", str(number)), entry["figure"], low, high,
                         entry.get("unit", ""), tuple(listed) if listed else None,
                         bool(entry.get("stretch", False))))
    return rows


def rows_for(figure, where, path=CONFIG):
    """Rows that judge a figure at a corner, by its locked base for a crossing.

    Where no row holds at that corner, the rows of the figure at other corners
    are given instead, so that a figure is never shown without a limit it has.
    """
    name = where.base or where.name
    rows = [row for row in specs(path) if row.figure == figure]
    holding = [row for row in rows if row.holds_at(name)]
    return holding or rows
