"""pymoo NSGA-II driver of the array problem, with a checkpoint that survives a kill.

The objectives are the codes of the 3 pF sensor at its worst corner, to be
raised, and the array's area, to be cut. Feasibility is one constraint, the
least worst-corner margin of the binding rows, and the first generation holds
the committed sizing. Every candidate goes to a journal in runs/ as it is
asked and as it completes, and the algorithm with
its random state is pickled there after each generation. A run started again
with the same command fails the candidates that were in flight, reuses the
completed ones of the interrupted generation and finishes the budget, and the
journal's first line ties it to its problem.
"""

import csv
import fcntl
import json
import pickle
import sys
from pathlib import Path

import numpy as np
from pymoo.algorithms.moo.nsga2 import NSGA2
from pymoo.core.problem import Problem as PymooProblem
from tqdm import tqdm

from . import ranking, records
from . import space as space_module
from .problem import Evaluator
from .records import OptimiseError, Record, Run

FRONT_FIELDS = ("number", "codes_worst_corner", "codes_corner", "area_um2", "margin", "worst_row",
                "worst_corner")


def on_grid(problem, x):
    """A pymoo point rounded onto the suggestion steps, inside the bounds."""
    return space_module.on_grid(problem.space, dict(zip(problem.variables, x)), problem.variables)


def _key(parameters, variables):
    return tuple(parameters[name] for name in variables)


class Journal:
    """Append-only record of asked, completed and failed candidates, one JSON object a line."""

    def __init__(self, path):
        self.path = Path(path)
        self.asked, self.told, self.failed = {}, {}, set()
        self.problem = None
        if self.path.exists():
            for index, line in enumerate(self.path.read_text().splitlines()):
                try:
                    event = json.loads(line)
                    kind = event["event"]
                    number = None if kind == "problem" else int(event["number"])
                    if kind == "problem" and not isinstance(event["fingerprint"], dict):
                        raise TypeError
                except (ValueError, KeyError, TypeError):
                    raise OptimiseError(f"{self.path}:{index + 1}: not a journal line: {line[:80]!r}") from None
                if kind == "ask":
                    self.asked[number] = event
                elif kind == "tell":
                    self.told[number] = Record(**event["record"])
                elif kind == "fail":
                    self.failed.add(number)
                elif kind == "problem":
                    self.problem = event["fingerprint"]
                else:
                    raise OptimiseError(f"{self.path}:{index + 1}: unknown journal event {kind!r}")

    def write(self, event):
        with self.path.open("a") as handle:
            handle.write(json.dumps(event) + "\n")
            handle.flush()

    def start(self, name, fingerprint):
        """Tie a new journal to its problem, or refuse one that was started on another."""
        if self.problem is None and not self.asked:
            self.problem = fingerprint
            self.write({"event": "problem", "fingerprint": fingerprint})
        records.check_fingerprint(name, self.problem, fingerprint)

    def ask(self, number, generation, parameters):
        event = {"event": "ask", "number": number, "generation": generation, "parameters": parameters}
        self.asked[number] = event
        self.write(event)

    def tell(self, record):
        self.told[record.number] = record
        fields = {name: getattr(record, name) for name in Record.__dataclass_fields__}
        self.write({"event": "tell", "number": record.number, "record": fields})

    def fail_in_flight(self):
        """Mark every candidate asked and never completed as failed; returns their numbers."""
        lost = sorted(set(self.asked) - set(self.told) - self.failed)
        for number in lost:
            self.failed.add(number)
            self.write({"event": "fail", "number": number})
        return lost

    def completed(self, generation, variables):
        """Completed candidates of one generation, by their variables."""
        return {_key(self.told[n].parameters, variables): self.told[n] for n, event in self.asked.items()
                if n in self.told and event["generation"] == generation}


class _ArrayProblem(PymooProblem):
    """The array problem as pymoo sees it; every evaluation goes through the journal."""

    def __init__(self, run):
        space, variables = run.problem.space, run.problem.variables
        super().__init__(n_var=len(variables), n_obj=2, n_ieq_constr=1,
                         xl=np.array([space.bounds[n][0] for n in variables]),
                         xu=np.array([space.bounds[n][1] for n in variables]))
        self.run = run

    def _evaluate(self, X, out, *args, **kwargs):
        chosen = self.run.evaluate_generation([on_grid(self.run.problem, x) for x in X])
        out["F"] = np.array([[-r.objective, r.area_um2 if np.isfinite(r.area_um2) else 1e12] for r in chosen])
        out["G"] = np.array([[ranking.constraint(r.feasible, r.screened, r.margin)] for r in chosen])


class _Search:
    def __init__(self, problem, name, corners, seed, workers, runs, build):
        self.problem = problem
        self.name = name
        self.evaluator = Evaluator(problem, corners, Path(build) / name, workers, seed)
        self.journal = Journal(Path(runs) / f"{name}.nsga2.jsonl")
        self.checkpoint = Path(runs) / f"{name}.nsga2.pkl"
        self.generation = 0
        self.next_number = max(self.journal.asked, default=-1) + 1
        self.bar = None

    def evaluate_generation(self, candidates):
        reuse = self.journal.completed(self.generation, self.problem.variables)
        chosen, new = [], []
        for parameters in candidates:
            record = reuse.pop(_key(parameters, self.problem.variables), None)
            if record is None:
                number = self.next_number
                self.next_number += 1
                self.journal.ask(number, self.generation, parameters)
                new.append((number, parameters))
            chosen.append(record if record is not None else len(new) - 1)
        evaluations = self.evaluator.evaluate([(f"trial_{n}", p) for n, p in new]) if new else []
        fresh = []
        for (number, _), evaluation in zip(new, evaluations):
            record = Record.of(number, evaluation, "main")
            self.journal.tell(record)
            fresh.append(record)
        if self.bar is not None:
            self.bar.update(len(candidates))
        return [fresh[item] if isinstance(item, int) else item for item in chosen]


def first_generation(problem, population, seed):
    """The committed sizing, or the nearest point of the space, and random points after it."""
    low = np.array([problem.space.bounds[name][0] for name in problem.variables])
    high = np.array([problem.space.bounds[name][1] for name in problem.variables])
    first = problem.start()
    rows = np.random.default_rng(seed).uniform(low, high, size=(population - 1, len(problem.variables)))
    return np.vstack([[first[name] for name in problem.variables], rows])


def pareto_front(found):
    """The feasible records that no other feasible record beats on both codes and area, by area."""
    feasible = [r for r in found if r.feasible]
    front = [r for r in feasible if not any(
        o.objective >= r.objective and o.area_um2 <= r.area_um2 and (o.objective > r.objective or o.area_um2 < r.area_um2)
        for o in feasible)]
    unique = {}
    for record in front:
        unique.setdefault((record.objective, record.area_um2), record)
    return sorted(unique.values(), key=lambda r: (r.area_um2, -r.objective))


def write_front(path, front, variables):
    with Path(path).open("w", newline="") as handle:
        writer = csv.DictWriter(handle, (*FRONT_FIELDS, *variables))
        writer.writeheader()
        for r in front:
            writer.writerow({"number": r.number, "codes_worst_corner": f"{r.objective:.2f}",
                             "codes_corner": r.objective_corner, "area_um2": f"{r.area_um2:.1f}",
                             "margin": f"{r.margin:.4f}", "worst_row": r.worst_row, "worst_corner": r.worst_corner,
                             **{name: f"{r.parameters[name]:.4g}" for name in variables}})


def plot_front(path, front, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4))
    axes.plot([r.area_um2 for r in front], [r.objective for r in front], "o-")
    for r in front:
        axes.annotate(r.worst_corner, (r.area_um2, r.objective), textcoords="offset points", xytext=(4, 4),
                      fontsize=7)
    axes.set_xlabel("array area (um2)")
    axes.set_ylabel("codes of the 3 pF sensor at its worst corner")
    axes.set_title(title, fontsize=9)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def optimise(problem, trials, seed, corners="all", population=20, study=None, workers=None, runs="runs",
             build="build/optimise", progress=True, record=True):
    """Run NSGA-II for trials evaluations, in generations of population candidates."""
    if problem.name != "array":
        raise OptimiseError(f"NSGA-II trades the array's codes against its area, so it runs the array problem, "
                            f"not {problem.name}")
    if population < 4 or population % 2:
        raise OptimiseError("the population is an even count of at least 4")
    if trials < population or trials % population:
        raise OptimiseError(f"trials must be a whole number of generations of {population}, not {trials}")
    if corners not in ("all", "typical"):
        raise OptimiseError(f"corners must be all or typical, not {corners!r}")
    records.check_workers(workers)
    runs = Path(runs)
    runs.mkdir(parents=True, exist_ok=True)
    name = study or f"array-nsga2-{corners}-seed{seed}-trials{trials}"
    generations = trials // population

    # one process a study: the journal and the checkpoint are its own
    lock = (runs / f"{name}.nsga2.lock").open("a")
    try:
        fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        raise OptimiseError(f"study {name} is being run by another process") from None

    search = _Search(problem, name, corners, seed, workers, runs, build)
    search.journal.start(name, records.fingerprint(problem))
    search.journal.fail_in_flight()
    pymoo_problem = _ArrayProblem(search)
    settings = {"corners": corners, "seed": seed, "trials": trials, "population": population}
    if search.checkpoint.exists():
        with search.checkpoint.open("rb") as handle:
            saved = pickle.load(handle)
        if saved["settings"] != settings:
            raise OptimiseError(f"study {name} was started with {saved['settings']}, not {settings}")
        algorithm = saved["algorithm"]
        algorithm.problem = pymoo_problem
        search.generation = saved["generation"]
    else:
        # a run killed in its first generation starts again from the seed and reuses what completed
        algorithm = NSGA2(pop_size=population, sampling=first_generation(problem, population, seed))
        algorithm.setup(pymoo_problem, termination=("n_gen", generations), seed=seed)

    search.bar = tqdm(total=trials, initial=search.generation * population, desc=name, disable=not progress,
                      file=sys.stderr)
    while algorithm.has_next():
        population_now = algorithm.ask()
        algorithm.evaluator.eval(pymoo_problem, population_now)
        algorithm.tell(infills=population_now)
        search.generation += 1

        # checkpoint without the problem, which holds the evaluator and the journal
        algorithm.problem = None
        temporary = search.checkpoint.with_suffix(".tmp")
        with temporary.open("wb") as handle:
            pickle.dump({"algorithm": algorithm, "generation": search.generation, "settings": settings}, handle)
        temporary.replace(search.checkpoint)
        algorithm.problem = pymoo_problem
    search.bar.close()

    # completed candidates, the front and the best of it at all three corners
    done = [search.journal.told[n] for n in sorted(search.journal.told)]
    front = pareto_front(done)
    write_front(runs / f"{name}-front.csv", front, problem.variables)
    plot_front(Path(build) / f"{name}-front.png", front, name)
    best = max(front, key=lambda r: r.objective) if front else max(done, key=lambda r: r.key)
    final = Evaluator(problem, "all", Path(build) / name / "final", workers, seed).evaluate(
        [("best", best.parameters)], simulate_all=True)[0]
    result = Run(name, "nsga2", "nsga2", corners, seed, "main", done, final)
    if record:
        records.append(runs / "optimise.csv", result)
    lock.close()
    return result, front
