import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from simulate.netlist import spice_number

from . import predict
from .sweep import CONDITIONS, DEFAULT_FAMILY, ROOT
from .table import MAX_FINGER, load

DESIGN = ROOT / "tiledlut" / "design.toml"
REPORT = ROOT / "doc" / "sizing.md"
SIGNOFF_CORNERS = {
    "tt_27": "tt",
    "ss_m40": "ss_cold",
    "ss_105": "ss_hot",
    "ff_m40": "ff_cold",
    "ff_105": "ff_hot",
    "tt_m40": "",
    "tt_105": "",
}
SPREAD_REACH = 5.0  # bias current read over +-5 sigma, flat beyond
SPREAD_POINTS = 11


class DesignError(RuntimeError):
    pass


def default_paths(family=DEFAULT_FAMILY):
    """The design file and sizing report of a family: design.toml and sizing.md for lv, suffixed otherwise."""
    if family == DEFAULT_FAMILY:
        return DESIGN, REPORT
    return ROOT / "tiledlut" / f"design_{family}.toml", ROOT / "doc" / f"sizing_{family}.md"


@dataclass
class Intent:
    name: str
    role: str
    device: str
    condition: str
    length: float
    gm_id: float
    current: float  # A
    vds: float
    instances: int
    fingers: int | None


@dataclass
class Sized:
    intent: Intent
    width: float  # one instance with all its fingers, um
    fingers: int
    vgs: float

    @property
    def total_width(self):
        return self.width * self.intent.instances


@dataclass
class Stage:
    name: str
    input: str
    loads: list
    conductance: float
    mirror: list  # reference to the device that sets the stage's current
    rest: str | None  # the output node rests at this device's Vgs
    pair: bool  # the input's source is a tail node, one Vgs from its gate

    @property
    def devices(self):
        return [self.input, *self.loads]


def load_design(path=DESIGN):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DesignError(f"{path}: {error}") from None

    settings = data.get("sizing", {})
    default = settings.get("condition", "tt_27")
    grid = float(settings.get("grid", 0.01))
    max_finger = float(settings.get("max_finger", 8.0))
    intents = []
    for entry in data.get("device", []):
        try:
            intent = Intent(
                name=entry["name"],
                role=entry.get("role", ""),
                device=entry["type"],
                condition=entry.get("condition", default),
                length=float(entry["length"]),
                gm_id=float(entry["gm_id"]),
                current=float(entry["id_ua"]) * 1e-6,
                vds=float(entry["vds"]),
                instances=int(entry.get("instances", 1)),
                fingers=int(entry["fingers"]) if "fingers" in entry else None,
            )
        except KeyError as error:
            raise DesignError(f"{path}: device {entry.get('name', '?')} lacks {error}") from None
        if intent.device not in ("nmos", "pmos"):
            raise DesignError(f"{path}: device {intent.name} has type {intent.device}")
        if intent.condition not in CONDITIONS:
            raise DesignError(f"{path}: device {intent.name} has unknown condition {intent.condition}")
        intents.append(intent)

    names = {intent.name for intent in intents}
    if len(names) != len(intents):
        raise DesignError(f"{path}: device names must be unique")
    stages = []
    for entry in data.get("stage", []):
        try:
            stage = Stage(entry["name"], entry["input"], list(entry.get("loads", [])),
                          float(entry.get("conductance_s", 0.0)), list(entry.get("mirror", [])),
                          entry.get("rest"), bool(entry.get("pair", False)))
        except KeyError as error:
            raise DesignError(f"{path}: stage {entry.get('name', '?')} lacks {error}") from None
        except (TypeError, ValueError):
            raise DesignError(f"{path}: stage {entry.get('name', '?')} is not written as a stage") from None
        named = [stage.input, *stage.loads, *stage.mirror] + ([stage.rest] if stage.rest is not None else [])
        if not all(isinstance(name, str) for name in named):
            raise DesignError(f"{path}: stage {stage.name} names its devices by anything but strings")
        unknown = set(named) - names
        if unknown:
            raise DesignError(f"{path}: stage {stage.name} names unknown devices {sorted(unknown)}")
        if len(set(stage.mirror) & set(stage.devices)) > 1:
            raise DesignError(f"{path}: stage {stage.name} has more than one device of a half in its mirror")
        stages.append(stage)
    return intents, stages, (grid, max_finger)


# DRAWN NETLIST

@dataclass
class Drawn:
    length: float  # um
    width: float  # one instance with all its fingers, um
    fingers: int
    instances: int


def design_cells(path=DESIGN):
    """The folder of drawn cells that the design file names in [sizing], or None."""
    path = Path(path)
    try:
        folder = tomllib.loads(path.read_text()).get("sizing", {}).get("cells")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DesignError(f"{path}: {error}") from None
    if folder is None:
        return None
    if not isinstance(folder, str) or not (ROOT / folder).is_dir():
        raise DesignError(f"{path}: cells {folder!r} is not a folder of the project")
    return ROOT / folder


def drawn_device(folder, name):
    """A device of the design file as drawn: its own instance, or its numbered repeated instances."""
    block, _, instance = name.partition(".")
    netlist = Path(folder) / f"{block}.spice"
    try:
        text = netlist.read_text()
    except OSError as error:
        raise DesignError(f"{netlist}: {error}") from None
    lines = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    found = [line.split() for line in lines if line.split()[0].lower() == instance.lower()]
    if not found:
        numbered = re.compile(re.escape(instance) + r"\d+", re.IGNORECASE)
        found = [line.split() for line in lines if numbered.fullmatch(line.split()[0])]
    if not found:
        raise DesignError(f"{netlist}: no instance {instance} for device {name}")

    shapes = set()
    instances = 0
    for fields in found:
        values = dict(field.lower().split("=", 1) for field in fields if "=" in field)
        try:
            shapes.add((spice_number(values["l"]) * 1e6, spice_number(values["w"]) * 1e6,
                        int(spice_number(values.get("ng", "1")))))
            instances += int(spice_number(values.get("m", "1")))
        except (KeyError, ValueError):
            raise DesignError(f"{netlist}: {fields[0]} has no readable w, l, ng and m") from None
    if len(shapes) != 1:
        raise DesignError(f"{netlist}: the instances of {name} are not alike")
    length, width, fingers = shapes.pop()
    return Drawn(length, width, fingers, instances)


def drawn_differences(sized, folder, grid):
    """Each quantity in which a sized device differs from the drawn one, as (device, quantity, sized, drawn)."""
    rows = []
    for item in sized:
        intent = item.intent
        drawn = drawn_device(folder, intent.name)
        if abs(drawn.length - intent.length) > 1e-6:
            rows.append((intent.name, "L (um)", f"{intent.length:g}", f"{drawn.length:g}"))
        if abs(drawn.width - item.width) > grid / 2:
            rows.append((intent.name, "W (um)", f"{item.width:.2f}", f"{drawn.width:.2f}"))
        if drawn.fingers != item.fingers:
            rows.append((intent.name, "fingers", f"{item.fingers} of {item.width / item.fingers:.2f} um",
                         f"{drawn.fingers} of {drawn.width / drawn.fingers:.2f} um"))
        if drawn.instances != intent.instances:
            rows.append((intent.name, "instances", f"{intent.instances}", f"{drawn.instances}"))
    return rows


class Tables:
    """The tables of one family, loaded once each; lut_dir defaults to the family's folder."""

    def __init__(self, lut_dir=None, family=DEFAULT_FAMILY):
        self.lut_dir = lut_dir
        self.family = family
        self.cache = {}

    def __call__(self, device, condition):
        key = (device, condition)
        if key not in self.cache:
            self.cache[key] = load(device, condition, self.lut_dir, self.family)
        return self.cache[key]


def size_devices(intents, settings, tables):
    grid, max_finger = settings
    sized = []
    for intent in intents:
        table = tables(intent.device, intent.condition)
        width, fingers = table.size(intent.length, intent.gm_id, intent.current, intent.vds, intent.instances,
                                    grid, intent.fingers, max_finger)
        point = table.point(intent.length, intent.vds, density=intent.current / (width * intent.instances),
                            finger_width=width / fingers)
        sized.append(Sized(intent, width, fingers, point.vgs))
    return sized


def stage_gain(stage, sized, condition, tables, count=predict.SAMPLES, seed=predict.SEED, fixed_current=False):
    """The stage's differential gain at one condition.

    Both halves carry the current of the stage's mirror chain. Each mirror adds the spread of
    its input and output devices' ID at fixed Vgs, and the devices of the stage follow the mean
    gm/ID and gds/ID of the table to the drawn current. With fixed_current every drain current
    stays at its bias and only the devices' own gm/ID and gds/ID spread.
    """
    by_name = {item.intent.name: item for item in sized}

    def device(name, scale=1.0, shift=0.0):
        item = by_name[name]
        table = tables(item.intent.device, condition)
        return table.device(item.intent.length, item.total_width, item.intent.instances,
                            item.intent.vds + shift, item.intent.current * scale, item.fingers)

    def biased(name, held=False):
        return predict.Biased(device(name), by_name[name].intent.current, held)

    if fixed_current:
        return predict.stage_gain(biased(stage.input), [biased(name) for name in stage.loads], stage.conductance,
                                  0.0, count, seed)

    shared = [name for name in stage.mirror if name not in stage.devices]
    bias_sigma = math.sqrt(sum(predict.log_variance(device(name)["id"]) for name in shared))
    own = sum(predict.log_variance(device(name)["id"]) for name in stage.mirror if name in stage.devices)
    reach = SPREAD_REACH * math.sqrt(bias_sigma**2 + own)
    log_current = np.linspace(-reach, reach, SPREAD_POINTS) if reach > 0 else np.zeros(1)

    # The output node follows the Vgs of the device it rests on, and a pair's common source
    # follows its own Vgs, so the |Vds| of the stage's devices move with the current.
    def vgs_shift(name):
        return np.array([device(name, math.exp(step)).point.vgs for step in log_current]) - device(name).point.vgs

    output = np.zeros(len(log_current))
    if stage.rest is not None:
        output = vgs_shift(stage.rest) * (1 if by_name[stage.rest].intent.device == "nmos" else -1)
    source = np.zeros(len(log_current))
    if stage.pair:
        source = vgs_shift(stage.input) * (-1 if by_name[stage.input].intent.device == "nmos" else 1)

    def along(name, held):
        drain = output - (source if name == stage.input else 0.0)
        shifts = drain if by_name[name].intent.device == "nmos" else -drain
        nominal = device(name)
        points = [device(name, math.exp(step), shift) for step, shift in zip(log_current, shifts)]
        return predict.Biased(nominal, by_name[name].intent.current, held, log_current,
                              np.log([point["gm_id"].mean() / nominal["gm_id"].mean() for point in points]),
                              np.log([point["gds_id"].mean() / nominal["gds_id"].mean() for point in points]))

    parts = [along(name, name in stage.mirror) for name in stage.devices]
    return predict.stage_gain(parts[0], parts[1:], stage.conductance, bias_sigma, count, seed)


def report(sized, stages, gains, design_path, count, seed, max_finger, family=DEFAULT_FAMILY, cells=None,
           differences=()):
    design = Path(design_path)
    try:
        design = design.resolve().relative_to(ROOT)
    except ValueError:
        pass
    conditions = ", ".join(sorted({item.intent.condition for item in sized}))
    command = "python -m tiledlut size" + ("" if family == DEFAULT_FAMILY else f" --family {family}")
    lines = [
        f"Generated by `{command}` from `{design}`. Edit the design file, not this one.",
        "",
        "# Device sizing",
        "",
        "We size every device from the stochastic look-up tables built by `make lut` (Hillebrand et al., "
        "\"Reliability-Aware Design Method for CMOS Circuits\", Sections III to V). Each device is read at its "
        f"own gm/ID, L and |Vds| in the {conditions} table, and its width is the drain current over the "
        "table's mean current density there.",
        "",
        "W is the `w=` of one instance, with all its fingers. Matched devices are repeated instances in the "
        "netlist, each drawing its own mismatch, and current-source groups are one kit device with `m=`. "
        "Fingers are kept to "
        f"{max_finger:g} um or less, inside the model's 10 um limit, because the PMOS current density "
        "collapses past it.",
        "",
        "| device | role | type | L (um) | gm/ID (1/V) | ID (uA) | abs Vds (V) | abs Vgs (V) | W (um) "
        "| fingers | instances | total W (um) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for item in sized:
        intent = item.intent
        lines.append(
            f"| {intent.name} | {intent.role} | {intent.device} | {intent.length:g} | {intent.gm_id:g} | "
            f"{intent.current * 1e6:g} | {intent.vds:g} | {item.vgs:.3f} | {item.width:.2f} | {item.fingers} | "
            f"{intent.instances} | {item.total_width:.2f} |")

    if cells is not None:
        lines += drawn_section(sized, cells, differences)

    for stage in stages:
        load = f", plus {stage.conductance * 1e3:g} mS of resistive load" if stage.conductance else ""
        lines += [
            "",
            f"## Gain of {stage.name}",
            "",
            f"The gain is gm/(gds + gds of the loads), with {stage.input} as input and "
            f"{', '.join(stage.loads)} on the output node{load}, averaged over the two half circuits. Every "
            "device keeps its width and is read at its own current density in each condition's table "
            f"({count} samples, seed {seed}).",
            "",
        ]
        if stage.mirror:
            shared = [name for name in stage.mirror if name not in stage.devices]
            held = [name for name in stage.mirror if name in stage.devices]
            text = [f"Most of the spread comes from the stage's bias current, set by the mirror chain "
                    f"{', '.join(stage.mirror)}. Each device in the chain adds the spread of its ID at fixed Vgs, "
                    "and the devices of the stage follow the table's mean gm/ID and gds/ID to the drawn current."]
            if held:
                text.append(f"{', '.join(held)} holds its Vgs, so its own mismatch sets the current of its half"
                            + (f" on top of what {', '.join(shared)} share." if shared else "."))
            moved = [f"the output node follows the Vgs of {stage.rest}"] if stage.rest else []
            moved += [f"the source of {stage.input} follows its own Vgs"] if stage.pair else []
            if moved:
                text.append(f"With the current, {' and '.join(moved)}, so the |Vds| of the stage's devices "
                            "move as well.")
            text.append("The devices' own gm/ID and gds/ID are drawn given the current they carry. The last "
                        "column holds every drain current at its bias instead.")
            lines.append(" ".join(text))
        else:
            lines.append("The draw holds each drain current at its bias, so the spread comes from gm/ID and "
                         "gds/ID given ID.")
        lines += [
            "",
            "| condition | signoff corner | mean (V/V) | sigma (V/V) | mean (dB) | sigma (dB) "
            "| sigma at fixed current (dB) |",
            "|---|---|---|---|---|---|---|",
        ]
        for condition, (gain, fixed) in gains[stage.name].items():
            lines.append(f"| {condition} | {SIGNOFF_CORNERS[condition]} | {gain.mean:.2f} | {gain.sigma:.3g} | "
                         f"{gain.mean_db:.2f} | {gain.sigma_db:.3g} | {fixed.sigma_db:.3g} |")
    return "\n".join(lines) + "\n"


def drawn_section(sized, cells, differences):
    try:
        folder = Path(cells).resolve().relative_to(ROOT)
    except ValueError:
        folder = Path(cells)
    lines = [
        "",
        "## Drawn netlist",
        "",
        f"Every device is compared with its instances in `{folder}/`, where a device written as several numbered "
        "instances counts each of them and a kit device counts its `m=`.",
        "",
    ]
    if not differences:
        lines.append("L, W, fingers and instances agree with the drawn netlist for every device.")
    else:
        named = sorted({name for name, *_ in differences}, key=[item.intent.name for item in sized].index)
        lines += [f"L, W, fingers and instances agree with the drawn netlist for every device but "
                  f"{', '.join(named)}, which {'differs' if len(named) == 1 else 'differ'} as follows.",
                  "",
                  "| device | quantity | this report | drawn |",
                  "|---|---|---|---|"]
        lines += [f"| {name} | {quantity} | {value} | {drawn} |" for name, quantity, value, drawn in differences]
    wide = [item.intent.name for item in sized
            if (drawn := drawn_device(cells, item.intent.name)).width / drawn.fingers > MAX_FINGER + 1e-9]
    if wide:
        lines += ["", f"The drawn fingers of {', '.join(wide)} are wider than the model's {MAX_FINGER:g} um limit, "
                  "past which the PMOS current density falls steeply."]
    return lines


def run(design_path=DESIGN, output=REPORT, lut_dir=None, count=predict.SAMPLES, seed=predict.SEED,
        family=DEFAULT_FAMILY):
    intents, stages, settings = load_design(design_path)
    tables = Tables(lut_dir, family)
    sized = size_devices(intents, settings, tables)
    gains = {stage.name: {condition: (stage_gain(stage, sized, condition, tables, count, seed),
                                      stage_gain(stage, sized, condition, tables, count, seed, fixed_current=True))
                          for condition in CONDITIONS}
             for stage in stages}
    cells = design_cells(design_path)
    differences = drawn_differences(sized, cells, settings[0]) if cells is not None else ()
    text = report(sized, stages, gains, design_path, count, seed, settings[1], family, cells, differences)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(text)
    return sized, gains
