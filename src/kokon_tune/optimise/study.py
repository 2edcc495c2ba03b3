"""Side by side of worst-corner TPE, typical-only TPE, random search and NSGA-II on the array problem.

Every search starts from the committed sizing, and TPE's startup trials come
from the same seeded generator as random search's, so each search's first
trials that random search asked too are counted, and a first feasible
candidate among them is not the search's own merit.
"""

import dataclasses
import math
import statistics
from dataclasses import dataclass
from pathlib import Path

from . import driver, nsga2, records
from .problem import Evaluator

METHODS = (
    ("worst-corner TPE", "tpe", "all"),
    ("typical-only TPE", "tpe", "typical"),
    ("random search", "random", "all"),
    ("NSGA-II", "nsga2", "all"),
)
REFERENCE = "random search"


@dataclass(frozen=True)
class Entry:
    method: str
    run: object
    first_trial: int
    first_runs: int
    audit_runs: int
    front: tuple = ()
    shared: int | None = None
    everywhere: tuple = ()

    @property
    def own_first(self):
        """True when the first feasible trial came after the trials shared with random search."""
        if self.first_trial is None or self.shared is None:
            return None
        return self.first_trial >= self.shared

    @property
    def first_after_shared(self):
        """Index of the first trial feasible at every corner after the shared ones, or None."""
        if self.shared is None:
            return None
        return next((index for index in range(self.shared, len(self.everywhere)) if self.everywhere[index]), None)


def shared_trials(run, reference):
    """How many of a run's first trials are the reference run's first trials, candidate for candidate.

    Only the variables that both records hold are compared, since NSGA-II's
    records carry the array's derived k beside them.
    """
    count = 0
    for own, other in zip(run.records, reference.records):
        common = set(own.parameters) & set(other.parameters)
        if not common or any(own.parameters[name] != other.parameters[name] for name in common):
            break
        count += 1
    return count


def with_shared(entries):
    """The entries with their trials shared with random search of the same seed; random search keeps None."""
    reference = {e.run.seed: e.run for e in entries if e.method == REFERENCE}
    return [e if e.method == REFERENCE or e.run.seed not in reference
            else dataclasses.replace(e, shared=shared_trials(e.run, reference[e.run.seed])) for e in entries]


def first_feasible_everywhere(problem, run, build, workers):
    """First trial whose candidate is feasible at all three corners, the runs that finding it took, and each trial's verdict.

    A worst-corner search knows this already. A typical-only search never saw
    the other corners, so every candidate it tried is judged there afterwards,
    and those runs are counted apart from the search's own.
    """
    if run.corners == "all":
        index = run.first_feasible
        everywhere = tuple(r.feasible for r in run.records)
        return index, None if index is None else run.simulator_runs[index], 0, everywhere
    evaluator = Evaluator(problem, "all", Path(build) / run.study / "audit", workers, run.seed)
    audit = evaluator.evaluate([(f"trial_{r.number}", r.parameters) for r in run.records])
    spent = sum(a.simulator_runs for a in audit)
    everywhere = tuple(a.score.feasible for a in audit)
    index = next((i for i, feasible in enumerate(everywhere) if feasible), None)
    return index, None if index is None else run.simulator_runs[index], spent, everywhere


def side_by_side(problem, trials, seeds, runs="runs", batch=4, population=20, workers=None, build="build/study"):
    """Every method with every seed on the same budget, each study started afresh."""
    records.check_workers(workers)
    runs = Path(runs)
    runs.mkdir(parents=True, exist_ok=True)
    database = runs / "engine_study.sqlite3"
    database.unlink(missing_ok=True)
    entries = []
    for method, sampler, corners in METHODS:
        for seed in seeds:
            name = f"study-{sampler}-{corners}-seed{seed}-trials{trials}"
            front = ()
            if sampler == "nsga2":
                for suffix in (".nsga2.jsonl", ".nsga2.pkl"):
                    (runs / f"{name}{suffix}").unlink(missing_ok=True)
                run, front = nsga2.optimise(problem, trials, seed, corners, population, name, workers, runs,
                                            build, progress=False)
            else:
                run = driver.optimise(problem, trials, seed, corners, sampler, f"sqlite:///{database}", name,
                                      batch, workers, runs, build, progress=False)
            trial, spent, audit, everywhere = first_feasible_everywhere(problem, run, build, workers)
            entries.append(Entry(method, run, trial, spent, audit, tuple(front), everywhere=everywhere))
    return with_shared(entries)


def rst_table(entries):
    """The side by side as a reStructuredText list table, a line for every search and seed."""
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Search",
        "     - Seed",
        "     - Simulator runs",
        "     - First feasible at all corners (trials, runs)",
        "     - Trials shared with random search",
        "     - Trials feasible at every corner",
        "     - Best at the end, judged at all corners",
        "     - Its worst row",
    ]
    for entry in entries:
        score = entry.run.final.score
        first = "none" if entry.first_trial is None else f"{entry.first_trial + 1} trials, {entry.first_runs} runs"
        if entry.audit_runs:
            first += f" (audit {entry.audit_runs} runs)"
        best = (f"{score.objective:.2f} codes at {score.objective_corner}" if score.feasible
                else f"infeasible, {score.objective:.2f} codes at {score.objective_corner}")
        worst = f"{score.worst_row} at {score.worst_corner}, margin {score.margin:+.3f}"
        lines += [f"   * - {entry.method}", f"     - {entry.run.seed}", f"     - {entry.run.simulator_runs[-1]}",
                  f"     - {first}", f"     - {_shared_text(entry)}", f"     - {sum(entry.everywhere)}",
                  f"     - {best}", f"     - {worst}"]
    return "\n".join(lines)


def _shared_text(entry):
    if entry.method == REFERENCE:
        return "the reference"
    if entry.shared is None:
        return "not run"
    if entry.own_first is None:
        return f"{entry.shared}, none feasible"
    if entry.own_first:
        return f"{entry.shared}, first feasible after them"
    after = entry.first_after_shared
    return (f"{entry.shared}, first feasible among them, "
            + ("none after them" if after is None else f"first after them at trial {after + 1}"))


def censored_median(values):
    """Median of counts where None is a search that found nothing, counted as beyond every count; inf if so."""
    if not values:
        raise ValueError("no value to take the median of")
    return statistics.median(math.inf if v is None else v for v in values)


def _median_text(value, beyond):
    return beyond if math.isinf(value) else f"{value:g}"


def _range_text(values):
    found = [v for v in values if v is not None]
    return f"{min(found):g} to {max(found):g}" if found else "none"


def summary(entries, budget):
    """A line a search over all its seeds: feasible seeds, trials and runs to the first, best codes."""
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Search",
        "     - Seeds feasible at every corner",
        "     - Trials to the first, median (range)",
        "     - Simulator runs to the first, median (range)",
        "     - Firsts after the trials shared with random search",
        "     - First feasible after the shared trials, median (range)",
        "     - Trials feasible at every corner, median (range)",
        "     - Feasible bests",
        "     - Codes of the feasible bests, median (range)",
    ]
    for method, _, _ in METHODS:
        own = [e for e in entries if e.method == method]
        if not own:
            continue
        trials = [None if e.first_trial is None else e.first_trial + 1 for e in own]
        runs = [e.first_runs for e in own]
        codes = [e.run.final.score.objective for e in own if e.run.final.score.feasible]
        best = f"{statistics.median(codes):.2f} ({min(codes):.2f} to {max(codes):.2f})" if codes else "none"
        lines += [f"   * - {method}",
                  f"     - {sum(t is not None for t in trials)} of {len(own)}",
                  f"     - {_median_text(censored_median(trials), f'over {budget}')} ({_range_text(trials)})",
                  f"     - {_median_text(censored_median(runs), 'not reached')} ({_range_text(runs)})",
                  f"     - {_own_text(own)}",
                  f"     - {_after_text(own, budget)}",
                  f"     - {_median_range([sum(e.everywhere) for e in own])}",
                  f"     - {len(codes)} of {len(own)}",
                  f"     - {best}"]
    return "\n".join(lines)


def _own_text(own):
    if own[0].method == REFERENCE:
        return "the reference"
    found = [e for e in own if e.first_trial is not None]
    if any(e.shared is None for e in own):
        return "not counted, random search not run"
    return f"{sum(e.own_first for e in found)} of {len(found)}"


def _after_text(own, budget):
    if own[0].method == REFERENCE:
        return "the reference"
    if any(e.shared is None for e in own):
        return "not counted, random search not run"
    trials = [None if e.first_after_shared is None else e.first_after_shared + 1 for e in own]
    return f"{_median_text(censored_median(trials), f'over {budget}')} ({_range_text(trials)})"


def _median_range(values):
    return f"{statistics.median(values):g} ({min(values):g} to {max(values):g})"


def median_trials(entries, method):
    """Median trials to a search's first feasible candidate over its seeds, inf when most found none."""
    return censored_median([None if e.first_trial is None else e.first_trial + 1
                            for e in entries if e.method == method])


def trial_ratio(entries, budget, method="random search", reference="worst-corner TPE"):
    """The ratio of two searches' median trials to the first feasible candidate, as text.

    A median beyond the budget gives a bound, since those seeds would need more
    than the budget.
    """
    top, bottom = median_trials(entries, method), median_trials(entries, reference)
    if math.isinf(bottom):
        return f"undefined, {reference} found no feasible candidate in most seeds"
    if math.isinf(top):
        return f"over {budget / bottom:.2f} ({method} over {budget} trials, {reference} {bottom:g})"
    return f"{top / bottom:.2f} ({method} {top:g} trials, {reference} {bottom:g})"


def front_table(entries):
    """Each seed's NSGA-II front against the best worst-corner TPE candidate of the same seed."""
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Seed",
        "     - Search",
        "     - Codes at the worst corner",
        "     - Area (µm²)",
        "     - Worst row",
    ]
    tpe = {e.run.seed: e for e in entries if e.method == "worst-corner TPE"}
    for entry in (e for e in entries if e.method == "NSGA-II"):
        points = [("NSGA-II front", r.objective, r.area_um2, f"{r.worst_row} at {r.worst_corner}")
                  for r in entry.front]
        best = tpe.get(entry.run.seed)
        if best is not None:
            score = best.run.final.score
            area = next(iter(best.run.final.figures.values()))["area"]
            verdict = "" if score.feasible else "infeasible, "
            points.append(("worst-corner TPE best", score.objective, area,
                           f"{verdict}{score.worst_row} at {score.worst_corner}"))
        if not entry.front:
            points.insert(0, ("NSGA-II front", float("nan"), float("nan"), "no feasible candidate"))
        for search, codes, area, worst in points:
            cells = ("none", "none") if codes != codes else (f"{codes:.2f}", f"{area:,.0f}")
            lines += [f"   * - {entry.run.seed}", f"     - {search}", f"     - {cells[0]}", f"     - {cells[1]}",
                      f"     - {worst}"]
    return "\n".join(lines)
