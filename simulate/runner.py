import os
import re
import subprocess
from pathlib import Path

# Lines that mean ngspice gave up, even when it exits with status 0.
FAILURE = re.compile(
    r"^\s*error\b|error:|timestep too small|simulation\(s\) aborted|iteration limit|fatal",
    re.IGNORECASE | re.MULTILINE,
)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.MULTILINE)
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class RunError(RuntimeError):
    """A run that gave no trustworthy result. returncode, line and missing tell why."""

    def __init__(self, message, folder=None, returncode=None, line=None, missing=()):
        super().__init__(message)
        self.folder = folder
        self.returncode = returncode
        self.line = line
        self.missing = list(missing)


def failure(log):
    """The first line of a log that means ngspice gave up, or None."""
    found = FAILURE.search(log)
    if not found:
        return None
    start = log.rfind("\n", 0, found.start()) + 1
    end = log.find("\n", found.end())
    return log[start:end if end >= 0 else len(log)].strip()


def check(log, folder, returncode=0, outputs=(), name="ngspice.log"):
    folder = Path(folder)
    if returncode != 0:
        raise RunError(f"ngspice exited with {returncode}, see {folder / name}",
                       folder, returncode=returncode)
    line = failure(log)
    if line is not None:
        raise RunError(f"ngspice reported {line!r}, see {folder / name}", folder, line=line)
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise RunError(f"ngspice wrote no {', '.join(missing)} in {folder}", folder, missing=missing)


def run(folder, deck, *, init=(), outputs=(), log="ngspice.log"):
    """Run a deck in batch in its folder and return the log, or raise RunError.

    The folder gets its own start-up file, and HOME and SPICE_USERINIT_DIR point
    at it, because ngspice would otherwise read a user's or the sign-off tool's
    start-up file instead of the local one.
    """
    folder = Path(folder)
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", *init]) + "\n")

    # Stale outputs are removed first, so that an old file never stands in for a new one.
    for output in outputs:
        (folder / output).unlink(missing_ok=True)

    environment = dict(os.environ, HOME=str(folder), SPICE_USERINIT_DIR=str(folder),
                       OMP_NUM_THREADS="1")
    # stdout and stderr are kept apart, so that a message never lands inside a printed number.
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True,
                          errors="replace", check=False)
    text = done.stdout + done.stderr
    (folder / log).write_text(text)
    check(text, folder, done.returncode, outputs, log)
    return text


def values(log):
    """{name: last value} of the `name = number` lines that print and meas write.

    A name that was ever printed without a number (a failed measure) is left out.
    """
    found, failed = {}, set()
    for name, text in VALUE.findall(log):
        text = text.rstrip(",")
        if NUMBER.fullmatch(text):
            found[name] = float(text)
        else:
            failed.add(name)
    return {name: value for name, value in found.items() if name not in failed}


def figures(log, names):
    found = values(log)
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"no {', '.join(missing)} in the log")
    return {name: found[name] for name in names}
