"""Batch ngspice runs, each deck in its own run folder, on a pool of workers.

We write the deck and its included files into the folder, copy the kit's
.spiceinit beside them, held to one thread, and run ngspice in batch mode there. The deck reports
its results as `name = value` lines, and we read the expected figures back from
the log. Anything that makes the figures untrustworthy raises SimulationError.
A bench template renders with a locked corner's model, temperature, supply and
seed lines for the runner, or without them for signoff, which adds its own.
"""

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

KITS = ("ihp-sg13g2",)
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SECTIONS = ("typ", "bcs", "wcs")
TEMPLATES = Path(__file__).parent / "templates"

DECK = "deck.sp"
LOG = "deck.log"
SPICEINIT = ".spiceinit"

# ngspice evaluates the kit's OSDI models on two OpenMP threads unless told
# otherwise, and takes no notice of OMP_NUM_THREADS
ONE_THREAD = "set num_threads=1\n"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
ASSIGNMENT = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$")
NUMBER = re.compile(r"[+-]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?|nan|inf|infinity)", re.IGNORECASE)

# Match each shape in which ngspice reports an error, since several of them
# leave the exit status at 0, such as "Error: measure t1 when(WHEN) : out of
# interval", "PPerror: syntax error in line segment", "meas tran t1 ... failed!",
# "frobnicate: no such command available in ngspice" and "tran simulation(s) aborted".
ERROR = re.compile(
    r"^\s*error\b|error:|failed!\s*$|no such command available|simulation\(s\) aborted",
    re.IGNORECASE,
)

# ngspice drops a broken element line, or a second cell of one name, with a
# warning and runs on without it, as in "Warning: 'r3 out' is not a valid
# resistor instance line, ignored!"
IGNORED = re.compile(
    r"instance\b.*\bignored|\bignored\b.*\binstance|unrecognized parameter.*ignored|redefinition of \.subckt",
    re.IGNORECASE,
)


class SimulationError(RuntimeError):
    """A run that gave no trustworthy figures."""

    def __init__(self, folder, reason):
        self.folder = Path(folder)
        self.log = self.folder / LOG
        self.reason = reason
        super().__init__(f"ngspice run in {self.folder} failed, {reason} (log {self.log})")


def run(deck, folder, figures, files=None, kit="ihp-sg13g2", timeout_s=600):
    """Run `deck` with ngspice in `folder` and return the expected `figures`.

    `files` maps file names to text, or to a Path whose content is copied, and
    lands beside the deck for `.include`. The deck must run an analysis or end
    its control script with `quit 0`, since `ngspice -b` exits with status 1
    when nothing was simulated. A figure that ngspice's `meas` prints with
    extra fields (targ=, trig=, from=) reads as garbled, so echo such figures
    under a name of their own.
    """
    folder = Path(folder)
    figures = list(figures)
    files = dict(files or {})

    # kit and tools
    if kit not in KITS:
        raise SimulationError(folder, f"unknown kit {kit!r}, the kits are {', '.join(KITS)}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError(folder, "PDK_ROOT is not set, ngspice was not started")
    kit_folder = Path(pdk_root) / kit
    if not kit_folder.is_dir():
        raise SimulationError(folder, f"kit folder {kit_folder} is missing, ngspice was not started")
    spiceinit = kit_folder / "libs.tech" / "ngspice" / SPICEINIT
    if not spiceinit.is_file():
        raise SimulationError(folder, f"{spiceinit} is missing, ngspice was not started")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError(folder, "ngspice is not on PATH")
    for name, content in files.items():
        if Path(name).name != name or name in (DECK, LOG, SPICEINIT):
            raise SimulationError(folder, f"{name!r} cannot be written beside the deck")
        if isinstance(content, Path) and not content.is_file():
            raise SimulationError(folder, f"{content} for {name} is missing")

    # run folder
    folder.mkdir(parents=True, exist_ok=True)
    (folder / DECK).write_text(deck)
    for name, content in files.items():
        if isinstance(content, Path):
            shutil.copyfile(content, folder / name)
        else:
            (folder / name).write_text(content)
    (folder / SPICEINIT).write_text(ONE_THREAD + spiceinit.read_text())

    # ngspice
    environment = dict(os.environ, PDK=kit, OMP_NUM_THREADS="1")
    with open(folder / LOG, "wb") as log:
        try:
            status = subprocess.run(
                [ngspice, "-b", DECK],
                cwd=folder,
                env=environment,
                stdin=subprocess.DEVNULL,
                stdout=log,
                stderr=subprocess.STDOUT,
                timeout=timeout_s,
            ).returncode
        except subprocess.TimeoutExpired:
            raise SimulationError(folder, f"timed out after {timeout_s} s") from None
    if status < 0:
        raise SimulationError(folder, f"ngspice was killed by signal {-status}")

    # ngspice errors, read before the exit status since they say more
    lines = (folder / LOG).read_text(errors="replace").splitlines()
    for line in lines:
        if FIGURE.match(line) is None and ERROR.search(line):
            raise SimulationError(folder, f"ngspice reported an error: {line.strip()!r}")
        if FIGURE.match(line) is None and IGNORED.search(line):
            raise SimulationError(folder, f"ngspice left part of the deck out: {line.strip()!r}")
    if status > 0:
        raise SimulationError(folder, f"ngspice exited with status {status}")

    return _figures(lines, figures, folder)


def _figures(lines, figures, folder):
    values = {name: [] for name in figures}

    for line in lines:
        assignment = ASSIGNMENT.match(line)
        if assignment is None or assignment[1] not in values:
            continue
        value = assignment[2].strip()
        if NUMBER.fullmatch(value) is None:
            raise SimulationError(folder, f"figure {assignment[1]} is garbled: {line.strip()!r}")
        values[assignment[1]].append(float(value))

    for name, found in values.items():
        if not found:
            raise SimulationError(folder, f"figure {name} is missing")
        for value in found:
            if not math.isfinite(value):
                raise SimulationError(folder, f"figure {name} is not finite: {value}")
        if len(set(found)) > 1:
            shown = ", ".join(f"{value:g}" for value in found)
            raise SimulationError(folder, f"figure {name} is ambiguous, printed as {shown}")

    return {name: found[0] for name, found in values.items()}


# decks rendered for the runner or for signoff

def number(value):
    return format(value, ".10g")


def corner_header(corner, seed, cells=(), mismatch=False):
    """Model, temperature, supply and seed lines of a corner, which signoff supplies itself.

    With `mismatch`, every model comes from the kit's mismatch section of the
    same corner, and the seed draws the sample.
    """
    if corner.process not in PROCESSES:
        raise ValueError(f"corner {corner.name}: process {corner.process!r} is not one of {', '.join(PROCESSES)}")
    for name in ("cap", "res"):
        if getattr(corner, name) not in SECTIONS:
            raise ValueError(f"corner {corner.name}: {name} {getattr(corner, name)!r} is not one of {', '.join(SECTIONS)}")
    end = "_mismatch" if mismatch else ""
    lines = [
        f"* corner {corner.name}: {corner.process}, cap {corner.cap}, res {corner.res}, "
        f"{number(corner.temp_c)} C, {number(corner.vdd)} V" + (", mismatch" if mismatch else ""),
        f".lib cornerMOShv.lib mos_{corner.process}{end}",
        f".lib cornerCAP.lib cap_{corner.cap}{end}",
        f".lib cornerRES.lib res_{corner.res}{end}",
        f".temp {number(corner.temp_c)}",
        f".param vdd={number(corner.vdd)}",
        f".options seed={int(seed)}",
    ]
    lines += [f".include {cell}.spice" for cell in cells]
    return "\n".join(lines) + "\n"


def render(template, context, corner=None, seed=1, cells=(), mismatch=False):
    """Render a bench template for the runner (with a corner) or for signoff (without).

    The template puts `{{ header }}` after its title line and takes its supply
    from the parameter {vdd}, so that both forms are one deck.
    """
    if mismatch and corner is None:
        raise ValueError("a mismatch deck needs a corner, since the deck for signoff carries no model lines")
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    environment.filters["number"] = number
    header = corner_header(corner, seed, cells, mismatch) if corner is not None else ""
    return environment.get_template(template).render(header=header, **context)


# pool of runs

@dataclass(frozen=True)
class Job:
    deck: str
    folder: Path
    figures: tuple
    files: dict = field(default_factory=dict)
    timeout_s: float = 600


@dataclass(frozen=True)
class Outcome:
    job: Job
    figures: dict = None
    error: SimulationError = None

    @property
    def failed(self):
        return self.error is not None


def run_jobs(jobs, workers=None, kit="ihp-sg13g2"):
    """Every job in its own folder on a pool of workers, outcomes in job order; a failure is kept, not raised."""
    jobs = list(jobs)
    folders = [Path(job.folder).resolve() for job in jobs]
    if len(set(folders)) != len(folders):
        raise ValueError("two jobs share a run folder")
    if workers is not None and workers < 1:
        raise ValueError(f"workers is a count of at least 1, not {workers}")
    workers = workers or os.cpu_count() or 1

    def one(job):
        try:
            return Outcome(job, figures=run(job.deck, job.folder, job.figures, job.files, kit, job.timeout_s))
        except SimulationError as error:
            return Outcome(job, error=error)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, jobs))
