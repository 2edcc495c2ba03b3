"""Optuna driver of every problem, the array's and the blocks'.

Trials are asked in batches of a fixed size and every survivor's corners run
together on the worker pool, so that a seed gives the same search whatever the
core count. Any number of workers may share one study: each counts the study's
trials and asks new ones under a lock, so together they run the budget exactly.
A worker started again under its name fails the trials it left running and
finishes the budget, and a study started on another problem is refused. The
first trial of a study is the committed sizing, and its best candidate is
always simulated at all three locked corners at the end. Each run leaves one
line in runs/optimise.csv.
"""

import sys
import zlib
from pathlib import Path

import optuna
from optuna.trial import TrialState
from tqdm import tqdm

from . import records
from .problem import Evaluator
from .records import OptimiseError, Record, Run

SAMPLERS = {
    "tpe": lambda seed: optuna.samplers.TPESampler(seed=seed, multivariate=True),
    "random": lambda seed: optuna.samplers.RandomSampler(seed=seed),
}
CORNERS = ("all", "typical")


def worker_seed(seed, worker):
    """The seed itself for the main worker; the others draw apart, or they would all ask the same candidates."""
    return seed if worker == "main" else seed + zlib.crc32(worker.encode()) % 100000


def suggest(trial, problem):
    return {name: trial.suggest_float(name, *problem.space.bounds[name], step=step)
            for name, step in problem.variables.items()}


def check_settings(trials, batch, corners, sampler, workers=None):
    if trials < 1 or batch < 1:
        raise OptimiseError("trials and batch are counts of at least 1")
    records.check_workers(workers)
    if corners not in CORNERS:
        raise OptimiseError(f"corners must be one of {', '.join(CORNERS)}, not {corners!r}")
    if sampler not in SAMPLERS:
        raise OptimiseError(f"sampler must be one of {', '.join(SAMPLERS)}, not {sampler!r}")


def open_study(url, name, settings, sampler, fingerprint):
    """Create the study, or load it after checking that it was started with the same settings and problem.

    Workers that start together would all create Optuna's tables at once, so
    the first one creates them under a lock of its own.
    """
    with records.budget_lock(url, "kokon-tune storage"):
        storage = records.storage(url)
        study = optuna.create_study(study_name=name, storage=storage, sampler=sampler, direction="maximize",
                                    load_if_exists=True)
        started = study.user_attrs.get("settings")
        problem = study.user_attrs.get("problem")
        if started is None:
            study.set_user_attr("settings", settings)
            study.set_user_attr("problem", fingerprint)
    if started is not None and started != settings:
        raise OptimiseError(f"study {name} in {url} was started with {started}, not {settings}")
    if started is not None:
        records.check_fingerprint(name, problem, fingerprint)
    return study


def tell(study, trial, score):
    """Tell a trial's objective, with its feasibility as a constraint that the sampler weighs apart."""
    trial.set_constraint("margin", score.constraint)
    study.tell(trial, score.objective)


def fail_stale(study, worker):
    """Fail the trials that this worker, or a worker killed before naming its trial, left running."""
    for trial in study.get_trials(deepcopy=False, states=(TrialState.RUNNING,)):
        if trial.user_attrs.get("worker") in (worker, None):
            study.tell(trial.number, state=TrialState.FAIL)


def completed(study):
    """Records of the study's completed trials, in trial order."""
    out = []
    for trial in sorted(study.get_trials(deepcopy=False, states=(TrialState.COMPLETE,)), key=lambda t: t.number):
        out.append(Record(number=trial.number, parameters=dict(trial.params), **trial.user_attrs["record"]))
    return out


def optimise(problem, trials, seed, corners="all", sampler="tpe", storage=None, study=None, batch=4,
             workers=None, runs="runs", build="build/optimise", progress=True, record=True, worker="main"):
    """Run a search, or this worker's share of it, and return the study's Run."""
    check_settings(trials, batch, corners, sampler, workers)
    runs = Path(runs)
    url = storage or f"sqlite:///{runs / 'optuna.sqlite3'}"
    records.storage_kind(url)
    runs.mkdir(parents=True, exist_ok=True)
    name = study or f"{problem.name}-{sampler}-{corners}-seed{seed}-trials{trials}"
    settings = {"sampler": sampler, "corners": corners, "seed": seed, "trials": trials, "batch": batch}
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    search = open_study(url, name, settings, SAMPLERS[sampler](worker_seed(seed, worker)),
                        records.fingerprint(problem))

    evaluator = Evaluator(problem, corners, Path(build) / name, workers, seed)
    with records.budget_lock(url, name):
        fail_stale(search, worker)
        if not search.get_trials(deepcopy=False):
            search.enqueue_trial(problem.start())
        done = records.counted_trials(url, name)
    bar = tqdm(total=trials, initial=min(done, trials), desc=f"{name} {worker}", disable=not progress,
               file=sys.stderr)
    while True:
        with records.budget_lock(url, name):
            room = trials - records.counted_trials(url, name)
            asked = [search.ask() for _ in range(max(0, min(batch, room)))]
            for trial in asked:
                trial.set_user_attr("worker", worker)
        if not asked:
            break
        evaluations = evaluator.evaluate([(f"trial_{t.number}", suggest(t, problem)) for t in asked])
        for trial, evaluation in zip(asked, evaluations):
            trial.set_user_attr("record", Record.of(trial.number, evaluation, worker).attributes())
            tell(search, trial, evaluation.score)
        bar.update(len(asked))
    bar.close()

    # best candidate of the whole study, always judged at all three corners
    done = completed(search)
    if not done:
        raise OptimiseError(f"study {name} holds no completed trial")
    best = max(done, key=lambda r: r.key)
    final = Evaluator(problem, "all", Path(build) / name / f"final_{worker}", workers, seed).evaluate(
        [("best", best.parameters)], simulate_all=True)[0]
    result = Run(name, "optuna", sampler, corners, seed, worker, done, final, problem.name)
    if record:
        records.append(runs / "optimise.csv", result)
    return result


def table(evaluation, rows, label="codes"):
    """The candidate's figures at every corner, with its worst row and corner named.

    A block's objective is its gate area negated, so that more is better, and
    is printed as the area itself.
    """
    corners = list(evaluation.figures)
    width = max(10, *(len(row.name) + 2 for row in rows))
    lines = [f"{'figure':{width}s}" + "".join(f"{c:>12s}" for c in corners) + f"{'limit':>12s}"]
    for row in rows:
        values = [evaluation.figures[c].get(row.name) for c in corners]
        cells = "".join(f"{v:12.4f}" if v is not None else f"{'failed':>12s}" for v in values)
        lines.append(f"{row.name:{width}s}{cells}{row.sense:>6s} {row.limit:<5g}" + (" stretch" if row.stretch else ""))
    sign, sense = (1, "most") if label == "codes" else (-1, "least")
    objective = "".join(f"{sign * evaluation.objective[c]:12.2f}" if c in evaluation.objective
                        else f"{'failed':>12s}" for c in corners)
    lines.append(f"{label:{width}s}{objective}{sense:>12s}")
    score = evaluation.score
    verdict = "feasible" if score.feasible else "infeasible"
    lines.append(f"{verdict}, worst row {score.worst_row} at {score.worst_corner} (margin {score.margin:+.4f}), "
                 + (f"fewest codes {score.objective:.2f} at {score.objective_corner}" if label == "codes"
                    else f"{label} {-score.objective:.2f} um2"))
    parameters = ", ".join(f"{name} {value:g}" for name, value in evaluation.parameters.items())
    lines.append(f"candidate: {parameters}")
    return "\n".join(lines)
