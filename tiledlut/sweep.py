import hashlib
import math
import os
import shutil
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from simulate import runner
from simulate.runner import RunError

# GRID
DEVICES = ("nmos", "pmos")
CONDITIONS = {
    "tt_27": ("tt", 27),
    "ss_m40": ("ss", -40),
    "ss_105": ("ss", 105),
    "tt_m40": ("tt", -40),
    "tt_105": ("tt", 105),
    "ff_m40": ("ff", -40),
    "ff_105": ("ff", 105),
}
WIDTHS = (4.0, 8.0)  # instances of 1 to 8 um, inside the model's 10 um width limit
PARTITIONS = (1, 4)
SAMPLES = 100
SEED = 11
VGS_STEP = 0.02
VDS_STEP = 0.01
JUNCTION = 0.29  # um, drain and source extension for as, ad, ps, pd (the hv PCells draw the same)

ROOT = Path(__file__).resolve().parent.parent
LUT_ROOT = ROOT / "build" / "lut"


@dataclass(frozen=True)
class Family:
    """A device family: its kit devices, its grid and the folder of its tables."""
    models: dict  # device type -> kit subcircuit
    lengths: dict  # device type -> swept L (um)
    vds: dict  # device type -> |Vds| points (V)
    vgs_max: float  # top of the |Vgs| sweep and the PMOS source rail (V)
    library: str  # corner library, under the kit
    osdi: tuple  # compiled models, under the kit
    lut_dir: Path
    check_lengths: dict  # device type -> lengths of the spread check, on the grid
    check_vgs: tuple  # Vgs window of the spread check (V)


LV_LENGTHS = (0.13, 0.18, 0.26, 0.39, 0.52, 0.78, 1.04)
FAMILIES = {
    "lv": Family(
        models={"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"},
        lengths={"nmos": LV_LENGTHS, "pmos": LV_LENGTHS},
        vds={
            "nmos": (0.25, 0.4, 0.55, 0.8),  # output swing ends, loads and diodes near their Vgs
            "pmos": (0.2, 0.3, 0.45, 0.7),  # input pairs and tails, output load
        },
        vgs_max=1.2,
        library="libs.tech/ngspice/models/cornerMOSlv.lib",
        osdi=("psp103.osdi",),
        lut_dir=LUT_ROOT,
        check_lengths={"nmos": (0.13, 0.52), "pmos": (0.13, 0.52)},
        check_vgs=(0.3, 0.7),
    ),
    "hv": Family(
        models={"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"},
        lengths={"nmos": (0.45, 0.6, 0.9, 1.35, 2.0), "pmos": (0.4, 0.6, 0.8, 1.2, 2.0)},
        vds={
            # output swing bottom, stage-1 loads and the driver's gate, diodes, and the stage-2
            # driver at rest (VDD/2, 1.49 to 1.82 V), which a grid ending at 1.2 V cannot read
            "nmos": (0.5, 0.8, 1.2, 1.85),
            # input pair, output load at the swing top, tails at 2.97 V, and the output load at
            # rest (up to 1.82 V) and the tails at 3.3 and 3.63 V (up to 2.3 V)
            "pmos": (0.45, 0.8, 1.6, 2.4),
        },
        # gm/ID is 0.7 to 1.6 at 2.0 V, far below any bias of the design, and the full 3.63 V
        # would add about 9 minutes to every CI run (design review H2)
        vgs_max=2.0,
        library="libs.tech/ngspice/models/cornerMOShv.lib",
        osdi=("psp103.osdi", "psp103_nqs.osdi"),  # the hv library also names the NQS rf model
        lut_dir=LUT_ROOT / "hv",
        check_lengths={"nmos": (0.45, 0.9), "pmos": (0.4, 0.8)},
        check_vgs=(0.6, 1.0),
    ),
}
DEFAULT_FAMILY = "lv"
OSDI_DIR = "libs.tech/ngspice/osdi"


class SweepError(RuntimeError):
    pass


def family_spec(name):
    try:
        return FAMILIES[name]
    except KeyError:
        raise SweepError(f"unknown device family '{name}', expected one of {', '.join(FAMILIES)}") from None


def kit_root(*families):
    """The kit, checked to hold the model library of each family (lv by default)."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SweepError("PDK_ROOT is not set")
    kit = Path(pdk_root) / "ihp-sg13g2"
    for name in families or (DEFAULT_FAMILY,):
        library = kit / family_spec(name).library
        if not library.is_file():
            raise SweepError(f"model library not found: {library}")
    return kit


def default_jobs():
    # the cores this process may use (taskset, a CI container), at most 8
    return max(1, min(len(os.sched_getaffinity(0)), 8))


@dataclass(frozen=True)
class Run:
    device: str
    condition: str
    length: float
    width: float
    instances: int
    vds: tuple
    samples: int = SAMPLES
    seed: int = SEED
    vgs_start: float = 0.0
    vgs_stop: float = None  # the family's vgs_max
    vgs_step: float = VGS_STEP
    vds_step: float = VDS_STEP
    family: str = DEFAULT_FAMILY

    def __post_init__(self):
        if self.vgs_stop is None:
            object.__setattr__(self, "vgs_stop", family_spec(self.family).vgs_max)

    @property
    def spec(self):
        return family_spec(self.family)

    @property
    def name(self):
        # The folder of a run holds its family's tables, so the name leaves the family out.
        name = f"L{self.length:g}_W{self.width:g}_k{self.instances}_n{self.samples}_seed{self.seed}"
        if (self.vgs_start, self.vgs_stop, self.vgs_step) != (0.0, self.spec.vgs_max, VGS_STEP):
            name += f"_vgs{self.vgs_start:g}to{self.vgs_stop:g}by{self.vgs_step:g}"
        if tuple(self.vds) != self.spec.vds[self.device] or self.vds_step != VDS_STEP:
            name += "_vds" + "_".join(f"{vds:g}" for vds in self.vds) + f"by{self.vds_step:g}"
        return name

    @property
    def table(self):
        return f"{self.device}_{self.condition}"

    def vgs(self):
        count = int(round((self.vgs_stop - self.vgs_start) / self.vgs_step)) + 1
        return self.vgs_start + self.vgs_step * np.arange(count)

    def output_files(self):
        return [f"vds{i}_{step}.txt" for i in range(len(self.vds)) for step in ("lo", "hi")]

    def drain_levels(self):
        # ID at a Vds point is the mean of the two sweeps, which is exact to second order in
        # the step and saves a third of the run time
        levels = []
        for vds in self.vds:
            levels += [vds - self.vds_step, vds + self.vds_step]
        return levels


def plan(devices=DEVICES, conditions=tuple(CONDITIONS), lengths=None, family=DEFAULT_FAMILY):
    """Every deck of a family; lengths default to the family's own for each device type."""
    spec = family_spec(family)
    return [Run(device, condition, length, width, instances, spec.vds[device], family=family)
            for device in devices for condition in conditions
            for length in (lengths if lengths is not None else spec.lengths[device])
            for width in WIDTHS for instances in PARTITIONS]


def deck(run, kit):
    corner, temperature = CONDITIONS[run.condition]
    model = run.spec.models[run.device]
    w = run.width / run.instances
    junction = f"as={w * JUNCTION:.6g}p ad={w * JUNCTION:.6g}p ps={2 * (w + JUNCTION):.6g}u pd={2 * (w + JUNCTION):.6g}u"

    lines = [
        f"* tiledlut {run.table} L={run.length:g}u W={run.width:g}u in {run.instances} instances",
        f".lib {kit / run.spec.library} mos_{corner}_mismatch",
        f".option seed={run.seed}",
        f".temp {temperature}",
        "",
    ]

    # BIAS
    # The PMOS source sits at the top rail, so vgs and vds are magnitudes for both types.
    # The rail is never below the top of the sweep.
    if run.device == "nmos":
        lines += ["vgs g 0 0", f"vds d 0 {run.vds[0]}"]
        source = "0"
    else:
        lines += [f"vtop s 0 {max(run.spec.vgs_max, run.vgs_stop)}", "vgs s g 0", f"vds s d {run.vds[0]}"]
        source = "s"
    lines.append("")

    # SAMPLES
    # One ammeter per sample. A sample of k instances is k devices in parallel, each
    # with its own mismatch draw.
    for sample in range(run.samples):
        if run.device == "nmos":
            lines.append(f"vm{sample} d d{sample} 0")
        else:
            lines.append(f"vm{sample} d{sample} d 0")
        for part in range(run.instances):
            lines.append(f"x{sample}_{part} d{sample} g {source} {source} {model} "
                         f"w={w:.6g}u l={run.length:g}u {junction}")
    lines.append("")

    # ANALYSIS
    currents = " ".join(f"i(vm{sample})" for sample in range(run.samples))
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for level, output in zip(run.drain_levels(), run.output_files()):
        lines += [
            f"alter vds dc={level:.6g}",
            f"dc vgs {run.vgs_start:.6g} {run.vgs_stop:.6g} {run.vgs_step:.6g}",
            f"wrdata {output} {currents}",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def spiceinit(kit, family=DEFAULT_FAMILY):
    return ["set ng_nomodcheck"] + [f"osdi {kit / OSDI_DIR / name}" for name in family_spec(family).osdi]


def run_folder(run, runs_root):
    return Path(runs_root) / run.table / run.name


def read_wrdata(path, samples, vgs):
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: ngspice output is missing")
    text = path.read_text(errors="replace")
    if not text.endswith("\n"):
        raise SweepError(f"{path}: ngspice output is truncated (no final newline)")
    lines = text.splitlines()
    if not lines:
        raise SweepError(f"{path}: ngspice output is empty")

    header = lines[0].split()
    expected = ["v-sweep"] + [f"i(vm{sample})" for sample in range(samples)]
    if header != expected:
        raise SweepError(f"{path}: unexpected header, want {samples} currents i(vm0)..i(vm{samples - 1})")

    rows = lines[1:]
    if len(rows) != len(vgs):
        raise SweepError(f"{path}: {len(rows)} data rows, expected {len(vgs)} (truncated run?)")

    data = np.empty((len(vgs), samples + 1))
    for number, row in enumerate(rows, start=2):
        fields = row.split()
        if len(fields) != samples + 1:
            raise SweepError(f"{path}:{number}: {len(fields)} columns, expected {samples + 1}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise SweepError(f"{path}:{number}: not a number ({error})") from None
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path}:{number}: non-finite value")
        data[number - 2] = values

    if not np.allclose(data[:, 0], vgs, rtol=0, atol=1e-9):
        raise SweepError(f"{path}: sweep points differ from the requested Vgs grid")
    return data[:, 1:]


def read_run(run, runs_root):
    folder = run_folder(run, runs_root)
    vgs = run.vgs()
    currents = np.array([read_wrdata(folder / name, run.samples, vgs) for name in run.output_files()])
    currents = currents.reshape(len(run.vds), 2, len(vgs), run.samples)
    if np.any(currents <= 0):
        index = np.argwhere(currents <= 0)[0]
        raise SweepError(f"{folder}: non-positive drain current at Vds point {index[0]}, "
                         f"Vgs {vgs[index[2]]:.3f} V, sample {index[3]}")
    return currents


def deck_hash(text):
    return hashlib.sha256(text.encode()).hexdigest()


def execute(run, runs_root, kit):
    folder = run_folder(run, runs_root)
    text = deck(run, kit)
    done = folder / "done"
    if done.is_file() and done.read_text().strip() == deck_hash(text):
        return run, False

    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.cir").write_text(text)
    try:
        runner.run(folder, "deck.cir", init=spiceinit(kit, run.family), outputs=run.output_files(), log="ngspice.log")
    except RunError as error:
        if error.returncode is not None:
            raise SweepError(f"{folder}: ngspice exited with {error.returncode}, see ngspice.log") from None
        if error.line is not None:
            raise SweepError(f"{folder}: ngspice reported '{error.line}'") from None
        raise SweepError(f"{folder / error.missing[0]}: ngspice output is missing") from None

    read_run(run, runs_root)
    done.write_text(deck_hash(text) + "\n")
    return run, True


def sweep(runs, runs_root=None, jobs=None, report=print):
    """Run the decks not yet done; runs_root defaults to the runs folder of their family."""
    families = sorted({run.family for run in runs})
    if runs_root is None:
        if len(families) != 1:
            raise SweepError("runs of several families need a runs folder")
        runs_root = family_spec(families[0]).lut_dir / "runs"
    kit = kit_root(*families)
    jobs = jobs or default_jobs()
    folders = [run_folder(run, runs_root) for run in runs]
    if len(set(folders)) != len(folders):
        raise SweepError("two runs share one run folder")
    # longest decks first so the pool drains evenly
    ordered = sorted(runs, key=lambda run: -run.samples * run.instances * len(run.vds))
    fresh = 0
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(execute, run, runs_root, kit) for run in ordered]
        try:
            for future in futures:
                run, ran = future.result()
                fresh += ran
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    if report:
        report(f"sweep: {len(runs)} decks, {fresh} run, {len(runs) - fresh} up to date, {jobs} jobs")
    return fresh
