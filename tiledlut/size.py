import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import predict
from .sweep import CONDITIONS, LUT_DIR, ROOT
from .table import load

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


class DesignError(RuntimeError):
    pass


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
        stage = Stage(entry["name"], entry["input"], list(entry.get("loads", [])),
                      float(entry.get("conductance_s", 0.0)))
        unknown = {stage.input, *stage.loads} - names
        if unknown:
            raise DesignError(f"{path}: stage {stage.name} names unknown devices {sorted(unknown)}")
        stages.append(stage)
    return intents, stages, (grid, max_finger)


class Tables:
    def __init__(self, lut_dir=LUT_DIR):
        self.lut_dir = lut_dir
        self.cache = {}

    def __call__(self, device, condition):
        key = (device, condition)
        if key not in self.cache:
            self.cache[key] = load(device, condition, self.lut_dir)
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


def stage_gain(stage, sized, condition, tables, count=predict.SAMPLES, seed=predict.SEED, fixed_current=True):
    by_name = {item.intent.name: item for item in sized}

    def device(name):
        item = by_name[name]
        table = tables(item.intent.device, condition)
        return table.device(item.intent.length, item.total_width, item.intent.instances,
                            item.intent.vds, item.intent.current, item.fingers), item.intent.current

    input_device, input_current = device(stage.input)
    loads = [device(name) for name in stage.loads]
    return predict.stage_gain(input_device, input_current, loads, stage.conductance, count, seed, fixed_current)


def report(sized, stages, gains, design_path, count, seed, max_finger):
    design = Path(design_path)
    try:
        design = design.resolve().relative_to(ROOT)
    except ValueError:
        pass
    conditions = ", ".join(sorted({item.intent.condition for item in sized}))
    lines = [
        f"Generated by `python -m tiledlut size` from `{design}`. Edit the design file, not this one.",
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

    for stage in stages:
        load = f", plus {stage.conductance * 1e3:g} mS of resistive load" if stage.conductance else ""
        lines += [
            "",
            f"## Gain of {stage.name}",
            "",
            f"The gain is gm/(gds + gds of the loads), with {stage.input} as input and "
            f"{', '.join(stage.loads)} on the output node{load}. Every device keeps its width, current and "
            "|Vds|, and is read at its own current density in each condition's table. The draw holds each "
            "drain current at its bias, so the spread comes from gm/ID and gds/ID given ID "
            f"({count} samples, seed {seed}).",
            "",
            "| condition | signoff corner | mean (V/V) | sigma (V/V) | mean (dB) | sigma (dB) |",
            "|---|---|---|---|---|---|",
        ]
        for condition, gain in gains[stage.name].items():
            lines.append(f"| {condition} | {SIGNOFF_CORNERS[condition]} | {gain.mean:.2f} | {gain.sigma:.3g} | "
                         f"{gain.mean_db:.2f} | {gain.sigma_db:.3g} |")
    return "\n".join(lines) + "\n"


def run(design_path=DESIGN, output=REPORT, lut_dir=LUT_DIR, count=predict.SAMPLES, seed=predict.SEED):
    intents, stages, settings = load_design(design_path)
    tables = Tables(lut_dir)
    sized = size_devices(intents, settings, tables)
    gains = {stage.name: {condition: stage_gain(stage, sized, condition, tables, count, seed)
                          for condition in CONDITIONS}
             for stage in stages}
    text = report(sized, stages, gains, design_path, count, seed, settings[1])
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(text)
    return sized, gains
