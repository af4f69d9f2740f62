"""Batch ngspice runs on the IHP SG13G2 models, one folder and one thread per run."""

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .jobs import capped

KIT = "ihp-sg13g2"
DECK = "deck.sp"
LOG = "ngspice.log"
TAIL_LINES = 30

# A run that hangs is a failure, never a pass; real decks finish in seconds.
TIMEOUT_S = 600

VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(.*?)\s*$")
ERROR_MARKS = ("error", "fatal")
ERROR_TEXTS = ("failed!", "warning from checkvalid", "aborted", "timestep too small", "singular matrix")


class NgspiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Job:
    name: str
    deck: str
    expect: tuple = ()


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceError("PDK_ROOT is not set; it must name the folder of the process kits")
    return Path(root)


def _tail(text):
    return "\n".join(text.splitlines()[-TAIL_LINES:])


def _fail(folder, message, log=""):
    tail = f"\n--- end of {folder / LOG} ---\n{_tail(log)}" if log else ""
    raise NgspiceError(f"{folder}: {message}{tail}")


def _prepare(folder, kit):
    spiceinit = kit_root() / kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise NgspiceError(f"kit {kit!r} has no ngspice setup at {spiceinit}")

    folder.mkdir(parents=True, exist_ok=True)
    for entry in folder.iterdir():
        if entry.is_file() or entry.is_symlink():
            entry.unlink()

    # one thread for each run, the pool supplies the parallelism
    text = spiceinit.read_text()
    (folder / ".spiceinit").write_text(text.rstrip("\n") + "\nset num_threads=1\n")


def parse(log, folder=Path(".")):
    """Values printed as `name = number` lines; any error line or garbled value fails."""
    values = {}
    for line in log.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith(ERROR_MARKS) or any(text in lowered for text in ERROR_TEXTS):
            _fail(folder, f"ngspice reported: {line.strip()}", log)

        match = VALUE_LINE.match(line)
        if not match:
            continue
        name, rest = match.groups()
        token = rest.split()[0] if rest else ""
        try:
            value = float(token)
        except ValueError:
            _fail(folder, f"{name} is not a number: {rest!r}", log)
        if not math.isfinite(value):
            _fail(folder, f"{name} is not finite: {rest!r}", log)
        if name in values and values[name] != value:
            _fail(folder, f"{name} printed twice with different values", log)
        values[name] = value
    return values


def run(deck: str, folder: Path, expect=(), kit=KIT, timeout_s=None) -> dict[str, float]:
    """Run one deck in batch mode in `folder` and return the values it printed.

    A value is returned from each output line of the form `name = number`: a deck
    prints its results from its .control block with `print name` for a scalar
    vector (after `set numdgt=12` for full precision) or `echo "name = $&name"`,
    and `meas` results print in the same form. Names start with a letter or an
    underscore; lines of any other shape are ignored, so a result that must be
    there belongs in `expect`.

    The folder is created and its files removed before the run; it then holds
    deck.sp, the kit's .spiceinit with one thread set, and ngspice.log.
    Raises NgspiceError when ngspice is missing, exits non-zero, prints an error
    line or a failed measurement, prints a value that is not a finite number, or
    leaves out a name in `expect`.
    """
    folder = Path(folder)
    timeout_s = TIMEOUT_S if timeout_s is None else timeout_s
    executable = shutil.which("ngspice")
    if executable is None:
        raise NgspiceError("ngspice not found on PATH")
    _prepare(folder, kit)
    (folder / DECK).write_text(deck)

    environment = dict(os.environ, PDK=kit, PDK_ROOT=str(kit_root()), OMP_NUM_THREADS="1")
    with open(folder / LOG, "w") as log_file:
        try:
            process = subprocess.run(
                [executable, "-b", DECK],
                cwd=folder,
                env=environment,
                stdin=subprocess.DEVNULL,
                stdout=log_file,
                stderr=subprocess.STDOUT,
                timeout=timeout_s,
            )
        except subprocess.TimeoutExpired:
            _fail(folder, f"ngspice still running after {timeout_s} s, stopped")
    log = (folder / LOG).read_text(errors="replace")

    if process.returncode != 0:
        _fail(folder, f"ngspice exited with code {process.returncode}", log)
    values = parse(log, folder)
    missing = [name for name in expect if name not in values]
    if missing:
        _fail(folder, f"expected values missing: {', '.join(missing)}", log)
    return values


def _run_job(job, root, kit):
    return run(job.deck, Path(root) / job.name, job.expect, kit)


def run_many(jobs, root, workers=1, kit=KIT) -> list[dict[str, float]]:
    """Run independent jobs, each in root/<job name>/, results in the order given."""
    jobs = list(jobs)
    names = [job.name for job in jobs]
    if len(set(names)) != len(names):
        raise ValueError(f"job names repeat: {names}")
    for name in names:
        if not name or Path(name).name != name or name in (".", ".."):
            raise ValueError(f"job name {name!r} is not a plain folder name")
    if workers < 1:
        raise ValueError(f"workers must be 1 or more, got {workers}")
    workers = capped(workers)

    if workers == 1 or len(jobs) < 2:
        return [_run_job(job, root, kit) for job in jobs]
    with ProcessPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
        return list(pool.map(_run_job, jobs, [root] * len(jobs), [kit] * len(jobs)))
