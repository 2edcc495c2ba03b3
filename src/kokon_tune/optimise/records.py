"""Trial records, the run ledger in runs/optimise.csv and the study storages."""

import csv
import dataclasses
import fcntl
import hashlib
import json
import math
import subprocess
import zlib
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

import sqlalchemy

from ..sizing import read_toml
from . import ranking

# The objective is the array's codes of the 3 pF sensor, or a block's gate area
# negated, each at its worst corner. The candidate is its variables as name=value.
CSV_FIELDS = ("study", "problem", "driver", "sampler", "corners", "seed", "worker", "trials", "simulator_runs",
              "first_feasible_runs", "feasible", "worst_row", "worst_corner", "margin", "objective",
              "objective_corner", "candidate", "commit")


class OptimiseError(ValueError):
    pass


def check_workers(workers):
    """None takes every core; any other count must be at least 1."""
    if workers is not None and workers < 1:
        raise OptimiseError(f"workers is a count of at least 1, not {workers}")


@dataclass(frozen=True)
class Record:
    """One completed trial as the ranking saw it."""
    number: int
    parameters: dict
    feasible: bool
    margin: float
    worst_row: str
    worst_corner: str
    objective: float
    objective_corner: str
    area_um2: float
    simulator_runs: int
    screened: bool
    worker: str
    stretch_margin: float = math.inf

    @classmethod
    def of(cls, number, evaluation, worker):
        score = evaluation.score
        area = next((figures["area"] for figures in evaluation.figures.values() if "area" in figures), float("nan"))
        # A bench's figures may be numpy numbers, which the study's JSON cannot store.
        return cls(number, dict(evaluation.parameters), bool(score.feasible), float(score.margin), score.worst_row,
                   score.worst_corner, float(score.objective), score.objective_corner, float(area),
                   int(evaluation.simulator_runs), bool(evaluation.screened), worker, float(score.stretch_margin))

    @property
    def key(self):
        return ranking.order(self.feasible, self.screened, self.margin, self.objective, self.stretch_margin)

    def attributes(self):
        return {name: getattr(self, name) for name in self.__dataclass_fields__ if name not in ("number", "parameters")}


@dataclass(frozen=True)
class Run:
    study: str
    driver: str
    sampler: str
    corners: str
    seed: int
    worker: str
    records: list
    final: object
    problem: str = "array"

    @property
    def simulator_runs(self):
        """Simulator runs spent up to and including each record, in record order."""
        total, spent = 0, []
        for record in self.records:
            total += record.simulator_runs
            spent.append(total)
        return spent

    @property
    def first_feasible(self):
        """Index of the first record feasible on the judged corners, or None."""
        return next((index for index, record in enumerate(self.records) if record.feasible), None)

    @property
    def first_feasible_runs(self):
        index = self.first_feasible
        return None if index is None else self.simulator_runs[index]


def fingerprint(problem):
    """Digests of what a study's scores rest on, a digest for each part.

    The space holds the bounds and the guard, the rows their limits as the
    search judges them, and the limits the locked rows that set a problem's
    conditions, such as the offset row of the array problem. The bench is the
    text of the decks and of the code that reads them.
    """
    parts = {
        "space": {"variables": dict(problem.variables), "space": dataclasses.asdict(problem.space)},
        "bench": problem.bench_text(),
        "rows": [dataclasses.asdict(row) for row in problem.rows()],
        "limits": [dataclasses.asdict(row) for row in problem.limits.rows],
        "corners": [dataclasses.asdict(corner) for corner in problem.corners("all")],
        "sizing": read_toml(problem.sizing.path),
    }
    return {name: hashlib.sha256(json.dumps(part, sort_keys=True, default=str).encode()).hexdigest()[:16]
            for name, part in parts.items()}


def check_fingerprint(name, stored, current):
    """Refuse a study that was started on another problem, naming the parts that changed.

    A study that stored no digest counts as started on another problem in every part.
    """
    if stored == current:
        return
    stored = stored or {}
    changed = sorted(part for part in set(stored) | set(current) if stored.get(part) != current.get(part))
    raise OptimiseError(f"study {name} was started on another problem: its {', '.join(changed)} changed since; "
                        f"give the search a new --study name")


def commit(folder="."):
    """The commit that a run stands on, marked dirty when tracked files outside runs/ hold changes.

    The ledgers in runs/ are left out, since a study writes them as it goes.
    """
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=folder, capture_output=True,
                              text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!runs"],
                                 cwd=folder, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "none"
    return f"{head}-dirty" if changes else head


def append(path, run):
    """One line for the run in the ledger; the ledger is committed."""
    path = Path(path)
    new = not path.exists()
    score = run.final.score
    spent = run.simulator_runs
    with path.open("a", newline="") as handle:
        writer = csv.DictWriter(handle, CSV_FIELDS)
        if new:
            writer.writeheader()
        writer.writerow({
            "study": run.study, "problem": run.problem, "driver": run.driver, "sampler": run.sampler, "corners": run.corners,
            "seed": run.seed, "worker": run.worker, "trials": len(run.records),
            "simulator_runs": spent[-1] if spent else 0,
            "first_feasible_runs": "" if run.first_feasible_runs is None else run.first_feasible_runs,
            "feasible": score.feasible, "worst_row": score.worst_row, "worst_corner": score.worst_corner,
            "margin": f"{score.margin:.4f}", "objective": f"{score.objective:.2f}",
            "objective_corner": score.objective_corner,
            "candidate": " ".join(f"{name}={value:.4g}" for name, value in run.final.parameters.items()),
            "commit": commit(),
        })


# study storages

def storage_kind(url):
    """sqlite or postgresql; an SQLite URL must name a database file, or SQLAlchemy takes it for memory."""
    if url.startswith("sqlite:///"):
        path = url[len("sqlite:///"):]
        if not path or path.endswith("/") or Path(path).is_dir():
            raise OptimiseError(f"storage {url!r} names no database file; give sqlite:///PATH")
        return "sqlite"
    if url.split("://", 1)[0] in ("postgresql", "postgresql+psycopg"):
        return "postgresql"
    raise OptimiseError(f"storage {url!r} is neither sqlite:///PATH nor postgresql://...")


def _options(url):
    return {"connect_args": {"connect_timeout": 10}} if storage_kind(url) == "postgresql" else {}


def _sqlite_path(url):
    """The database file of an SQLite URL, with its folder made, since the budget lock opens a file beside it."""
    path = Path(url[len("sqlite:///"):])
    path.parent.mkdir(parents=True, exist_ok=True)
    return str(path)


def storage(url):
    """Optuna's storage for a URL, reached once here so that a bad URL fails before any study is touched."""
    import optuna

    if storage_kind(url) == "sqlite":
        _sqlite_path(url)
    try:
        return optuna.storages.RDBStorage(url, engine_kwargs=_options(url))
    except Exception as error:
        raise OptimiseError(f"cannot reach the study storage {url}: {str(error).splitlines()[0]}") from None


_engines = {}


def _engine(url):
    if url not in _engines:
        _engines[url] = sqlalchemy.create_engine(url, **_options(url))
    return _engines[url]


def counted_trials(url, study):
    """Trials of a study that hold a place in its budget: running or complete.

    The one waiting trial, the committed sizing, takes its place when it is
    asked. Count them with one query on Optuna's tables, since loading every
    trial through Optuna inside the budget lock makes the lock the bottleneck.
    """
    query = sqlalchemy.text(
        "SELECT count(*) FROM trials JOIN studies ON trials.study_id = studies.study_id "
        "WHERE studies.study_name = :study AND trials.state IN ('RUNNING', 'COMPLETE')")
    with _engine(url).connect() as connection:
        return connection.execute(query, {"study": study}).scalar_one()


@contextmanager
def budget_lock(url, study):
    """Held while a worker counts a study's trials and asks new ones, so the budget is never overrun.

    SQLite takes a file lock beside the database and PostgreSQL an advisory
    lock on the study's name. Both go with the process, so a killed worker
    never leaves one behind.
    """
    if storage_kind(url) == "sqlite":
        with open(_sqlite_path(url) + ".lock", "a") as handle:
            fcntl.flock(handle, fcntl.LOCK_EX)
            try:
                yield
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
        return
    key = zlib.crc32(study.encode())
    try:
        connection = _engine(url).connect()
    except Exception as error:
        raise OptimiseError(f"cannot reach the study storage {url}: {str(error).splitlines()[0]}") from None
    with connection:
        connection.execute(sqlalchemy.text("SELECT pg_advisory_lock(:key)"), {"key": key})
        try:
            yield
        finally:
            connection.execute(sqlalchemy.text("SELECT pg_advisory_unlock(:key)"), {"key": key})
            connection.commit()
