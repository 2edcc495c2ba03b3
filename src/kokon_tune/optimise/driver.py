"""Optuna driver of the array problem.

Trials are asked in batches of a fixed size and every survivor's corners run
together on the worker pool, so that a seed gives the same search whatever the
core count. The best candidate is always simulated at all three locked corners
at the end, and each run leaves one line in runs/optimise.csv.
"""

import csv
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import optuna
from tqdm import tqdm

from . import ranking
from .problem import Evaluator
from .space import VARIABLES

SAMPLERS = ("tpe", "random")
CORNERS = ("all", "typical")
CSV_FIELDS = ("study", "sampler", "corners", "seed", "trials", "simulator_runs", "first_feasible_runs",
              "feasible", "worst_row", "worst_corner", "margin", "codes_worst_corner", "codes_corner",
              "unit_um", "k", "cs_um", "csr_um", "commit")


class OptimiseError(ValueError):
    pass


@dataclass(frozen=True)
class Run:
    study: str
    sampler: str
    corners: str
    seed: int
    evaluations: list
    simulator_runs: list
    best: object
    final: object

    @property
    def first_feasible_runs(self):
        """Simulator runs spent up to and including the first candidate feasible on the judged corners."""
        for evaluation, runs in zip(self.evaluations, self.simulator_runs):
            if evaluation.score.feasible:
                return runs
        return None


def sampler_of(name, seed):
    if name == "tpe":
        return optuna.samplers.TPESampler(seed=seed, multivariate=True)
    if name == "random":
        return optuna.samplers.RandomSampler(seed=seed)
    raise OptimiseError(f"sampler must be one of {', '.join(SAMPLERS)}, not {name!r}")


def suggest(trial, space):
    return {name: trial.suggest_float(name, *space.bounds[name], step=step) for name, step in VARIABLES.items()}


def commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "none"


def optimise(problem, trials, seed, corners="all", sampler="tpe", storage=None, study=None, batch=4,
             workers=None, runs="runs", build="build/optimise", progress=True, record=True):
    """Run one search and return its Run, with the best candidate re-simulated at all three corners."""
    if trials < 1 or batch < 1:
        raise OptimiseError("trials and batch are counts of at least 1")
    if corners not in CORNERS:
        raise OptimiseError(f"corners must be one of {', '.join(CORNERS)}, not {corners!r}")
    runs = Path(runs)
    runs.mkdir(parents=True, exist_ok=True)
    storage = storage or f"sqlite:///{runs / 'optuna.sqlite3'}"
    study = study or f"array-{sampler}-{corners}-seed{seed}-trials{trials}"
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    try:
        search = optuna.create_study(study_name=study, storage=storage, sampler=sampler_of(sampler, seed),
                                     direction="maximize")
    except optuna.exceptions.DuplicatedStudyError:
        raise OptimiseError(f"study {study} already exists in {storage}; name another with --study") from None

    evaluator = Evaluator(problem, corners, Path(build) / study, workers, seed)
    evaluations, spent, total = [], [], 0
    bar = tqdm(total=trials, desc=study, disable=not progress, file=sys.stderr)
    while len(evaluations) < trials:
        asked = [search.ask() for _ in range(min(batch, trials - len(evaluations)))]
        batch_evaluations = evaluator.evaluate(
            [(f"trial_{t.number}", suggest(t, problem.space)) for t in asked])
        for trial, evaluation in zip(asked, batch_evaluations):
            trial.set_user_attr("feasible", evaluation.score.feasible)
            trial.set_user_attr("worst_row", evaluation.score.worst_row)
            trial.set_user_attr("worst_corner", evaluation.score.worst_corner)
            trial.set_user_attr("simulator_runs", evaluation.simulator_runs)
            search.tell(trial, evaluation.score.value)
            total += evaluation.simulator_runs
            evaluations.append(evaluation)
            spent.append(total)
        bar.update(len(asked))
    bar.close()

    # best candidate, always judged at all three corners
    best = evaluations[ranking.best([e.score for e in evaluations])]
    final = best
    if corners != "all" or best.screened:
        final = Evaluator(problem, "all", Path(build) / study / "final", workers, seed).evaluate(
            [("best", best.parameters)], simulate_all=True)[0]
    result = Run(study, sampler, corners, seed, evaluations, spent, best, final)
    if record:
        append(runs / "optimise.csv", result)
    return result


def append(path, run):
    path = Path(path)
    new = not path.exists()
    score = run.final.score
    with path.open("a", newline="") as handle:
        writer = csv.DictWriter(handle, CSV_FIELDS)
        if new:
            writer.writeheader()
        writer.writerow({
            "study": run.study, "sampler": run.sampler, "corners": run.corners, "seed": run.seed,
            "trials": len(run.evaluations), "simulator_runs": run.simulator_runs[-1],
            "first_feasible_runs": "" if run.first_feasible_runs is None else run.first_feasible_runs,
            "feasible": score.feasible, "worst_row": score.worst_row, "worst_corner": score.worst_corner,
            "margin": f"{score.margin:.4f}", "codes_worst_corner": f"{score.objective:.2f}",
            "codes_corner": score.objective_corner,
            **{name: f"{run.final.parameters[name]:.4g}" for name in VARIABLES},
            "commit": commit(),
        })


def table(evaluation, rows):
    """The candidate's figures at every corner, with its worst row and corner named."""
    corners = list(evaluation.figures)
    lines = [f"{'figure':10s}" + "".join(f"{c:>12s}" for c in corners) + f"{'limit':>12s}"]
    for row in rows:
        values = [evaluation.figures[c].get(row.name) for c in corners]
        cells = "".join(f"{v:12.3f}" if v is not None else f"{'failed':>12s}" for v in values)
        lines.append(f"{row.name:10s}{cells}{row.sense:>6s} {row.limit:<5g}")
    codes = "".join(f"{evaluation.objective[c]:12.2f}" if c in evaluation.objective else f"{'failed':>12s}"
                    for c in corners)
    lines.append(f"{'codes':10s}{codes}{'most':>12s}")
    score = evaluation.score
    verdict = "feasible" if score.feasible else "infeasible"
    lines.append(f"{verdict}, worst row {score.worst_row} at {score.worst_corner} (margin {score.margin:+.4f}), "
                 f"fewest codes {score.objective:.2f} at {score.objective_corner}")
    parameters = ", ".join(f"{name} {value:g}" for name, value in evaluation.parameters.items())
    lines.append(f"candidate: {parameters}")
    return "\n".join(lines)
