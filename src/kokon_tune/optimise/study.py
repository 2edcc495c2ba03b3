"""Side by side of worst-corner TPE, typical-only TPE and random search on the array problem."""

from dataclasses import dataclass
from pathlib import Path

from . import driver
from .problem import Evaluator

METHODS = (
    ("worst-corner TPE", "tpe", "all"),
    ("typical-only TPE", "tpe", "typical"),
    ("random search", "random", "all"),
)


@dataclass(frozen=True)
class Entry:
    method: str
    run: object
    first_trial: int
    first_runs: int
    audit_runs: int


def first_feasible_everywhere(problem, run, build, workers):
    """First trial whose candidate is feasible at all three corners, and the runs that finding it took.

    A worst-corner search knows this already. A typical-only search never saw
    the other corners, so every candidate it tried is judged there afterwards,
    and those runs are counted apart from the search's own.
    """
    if run.corners == "all":
        for index, evaluation in enumerate(run.evaluations):
            if evaluation.score.feasible:
                return index, run.simulator_runs[index], 0
        return None, None, 0
    evaluator = Evaluator(problem, "all", Path(build) / run.study / "audit", workers, run.seed)
    audit = evaluator.evaluate([(f"trial_{i}", e.parameters) for i, e in enumerate(run.evaluations)])
    spent = sum(a.simulator_runs for a in audit)
    for index, evaluation in enumerate(audit):
        if evaluation.score.feasible:
            return index, run.simulator_runs[index], spent
    return None, None, spent


def side_by_side(problem, trials, seeds, runs="runs", batch=4, workers=None, build="build/study"):
    runs = Path(runs)
    runs.mkdir(parents=True, exist_ok=True)
    database = runs / "engine_study.sqlite3"
    database.unlink(missing_ok=True)
    entries = []
    for method, sampler, corners in METHODS:
        for seed in seeds:
            run = driver.optimise(problem, trials, seed, corners, sampler, f"sqlite:///{database}",
                                  f"study-{sampler}-{corners}-seed{seed}-trials{trials}", batch, workers,
                                  runs, build, progress=False)
            trial, spent, audit = first_feasible_everywhere(problem, run, build, workers)
            entries.append(Entry(method, run, trial, spent, audit))
    return entries


def rst_table(entries):
    """The side by side as a reStructuredText list table."""
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Search",
        "     - Seed",
        "     - Simulator runs",
        "     - First feasible at all corners (trial, runs)",
        "     - Best at the end, judged at all corners",
        "     - Its worst row",
    ]
    for entry in entries:
        score = entry.run.final.score
        first = "none" if entry.first_trial is None else f"trial {entry.first_trial}, {entry.first_runs} runs"
        if entry.audit_runs:
            first += f" (audit {entry.audit_runs} runs)"
        best = (f"{score.objective:.2f} codes at {score.objective_corner}" if score.feasible
                else f"infeasible, {score.objective:.2f} codes at {score.objective_corner}")
        worst = f"{score.worst_row} at {score.worst_corner}, margin {score.margin:+.3f}"
        lines += [f"   * - {entry.method}", f"     - {entry.run.seed}", f"     - {entry.run.simulator_runs[-1]}",
                  f"     - {first}", f"     - {best}", f"     - {worst}"]
    return "\n".join(lines)
