import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from simulate import runner
from simulate.runner import RunError

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "adc_driver.toml"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
# Every deck sees these, so that a bench can test them in an .if. vocm_end
# picks where a bench drives vocm: 0 leaves the pin open, -1 and 1 are the
# bottom and top of its range.
DEFAULT_PARAMETERS = {"vocm_end": "0"}


@dataclass
class Result:
    folder: Path
    log: str
    post: str  # what the post printed, empty without a post

    def figures(self, names):
        """Named figures, from the post's lines first and then from the log."""
        found = runner.values(self.log) | runner.values(self.post)
        missing = [name for name in names if name not in found]
        if missing:
            raise RunError(f"no {', '.join(missing)} from {self.folder}", self.folder)
        return {name: found[name] for name in names}


def kit_root():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RunError("PDK_ROOT is not set")
    kit = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not kit.is_dir():
        raise RunError(f"{kit} does not exist")
    return kit


def kit_init(kit):
    return ["set ng_nomodcheck"] + [f"osdi {kit / 'osdi' / name}" for name in OSDI]


def config(path=CONFIG):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"{path}: {error}") from None


def _files(path, names, what):
    files = [ROOT / name for name in names]
    missing = [str(file) for file in files if not file.is_file()]
    if missing:
        raise RunError(f"{path}: no {what} {', '.join(missing)}")
    return files


def library_cells(path=CONFIG):
    """The cell files that sign-off also reads: [library] cells, each by its [[cell]] schematic if it has one."""
    settings = config(path)
    try:
        library = settings["library"]
        own = {entry["name"]: entry["schematic"] for entry in settings.get("cell", [])
               if "schematic" in entry}
        unlisted = sorted(set(own) - set(library["cells"]))
        if unlisted:
            raise RunError(f"{path}: [[cell]] {', '.join(unlisted)} is not in [library] cells")
        names = [own.get(cell, library["schematic"]).format(cell=cell) for cell in library["cells"]]
    except (KeyError, TypeError, AttributeError) as error:
        raise RunError(f"{path}: [library] needs cells and schematic ({error})") from None
    return _files(path, names, "cell file")


def spice_includes(path=CONFIG):
    """The [spice] include files, the variant's bench fixture among them."""
    spice = config(path).get("spice", {})
    unread = sorted(set(spice) - {"options", "include"})
    if unread:
        raise RunError(f"{path}: [spice] {', '.join(unread)} is not written by this runner")
    names = spice.get("include", [])
    if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
        raise RunError(f"{path}: [spice] include must be a list of files")
    return _files(path, names, "include file")


def header(corner, kit, options, parameters=(), includes=()):
    """The lines that sign-off's header also holds: both MOS libraries, as the variants share decks."""
    models = kit / "models"
    lines = [
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}",
        f".lib {models / 'cornerMOShv.lib'} mos_{corner.process}",
        f".lib {models / 'cornerRES.lib'} res_{corner.res}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}",
    ]
    if options:
        lines.append(f".option {options}")
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    given = {name.lower() for name, _ in parameters}
    defaults = [(name, value) for name, value in DEFAULT_PARAMETERS.items() if name not in given]
    lines += [f".param {name}={value}" for name, value in [*defaults, *parameters]]
    return lines + [f".include {include}" for include in includes]


def deck_body(deck):
    """The deck without its title line, with relative includes made absolute."""
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise RunError(f"{deck} is empty")
    body = []
    for line in lines[1:]:
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not Path(match.group(1)).is_absolute():
            line = f".include {(Path(deck).parent / match.group(1)).resolve()}"
        body.append(line)
    return lines[0], body


def write_deck(deck, corner, folder, kit, path=CONFIG, parameters=()):
    title, body = deck_body(deck)
    options = config(path).get("spice", {}).get("options", "")
    text = [f"{title}, {corner.name} ({corner})"]
    text += header(corner, kit, options, parameters, spice_includes(path))
    text += [f".include {cell}" for cell in library_cells(path)]
    text += body
    (folder / "run.sp").write_text("\n".join(text) + "\n")


def post(module, folder, options=()):
    done = subprocess.run([sys.executable, "-m", module, str(folder), *options],
                          cwd=ROOT, capture_output=True, text=True, check=False)
    (folder / "post.log").write_text(done.stderr)
    if done.returncode != 0 or not done.stdout.strip():
        reason = done.stderr.strip().splitlines()
        raise RunError(reason[-1] if reason else f"{module} printed nothing on {folder}", folder)
    (folder / "result.txt").write_text(done.stdout)
    return done.stdout


def run(deck, corner, folder, post_module=None, post_options=(), outputs=(), parameters=(),
        path=CONFIG):
    """Run a bench deck at a corner of a configuration in a fresh folder, then its post if it has one.

    parameters are (name, value) pairs, each added to the header as a .param line.
    """
    kit = kit_root()
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    write_deck(Path(deck), corner, folder, kit, path=path, parameters=parameters)
    log = runner.run(folder, "run.sp", init=kit_init(kit), outputs=outputs, log="run.log")
    printed = post(post_module, folder, post_options) if post_module else ""
    return Result(folder, log, printed)
