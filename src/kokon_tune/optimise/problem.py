"""The array's problem, the most codes for a 3 pF sensor at its worst corner and offset, and the shared evaluator.

A candidate sets the unit and the two bridges within a box that the area share
bounds, and takes the largest k that keeps the sensor a guard below full scale
at every locked corner. Its area and KREF settling cost nothing, and the
equation model screens it for overflow over the whole offset row and for the
DNL and INL of its weights, so that a bad candidate never reaches ngspice. A
survivor is simulated on the ideal-switch array deck at each corner it is
judged on, at the offsets where the model puts its highest and lowest code,
and scored on its worst corner.
"""

import dataclasses
import math
from dataclasses import dataclass, field
from pathlib import Path

from .. import analysis, netlist, spice
from ..limits import Row
from ..model import fast, proof, screens
from ..sizing import METAL5_ENCLOSURE_UM, SizingError
from . import ranking
from . import space as space_module

# the guard ring's pSD reaches past its Activ at the plain joints
GUARD_IMPLANT_OVERHANG_UM = 0.03

FIGURES_PER_CORNER = ("overflow", "dnl", "inl", "area", "kref")


def array_area_um2(sizing):
    """Bounding box of the drawn cdac: the array, the bridges above it and the guard ring."""
    rows = sizing.rows + 2 * sizing.dummy_rings
    columns = sizing.columns + 2 * sizing.dummy_rings
    ring = METAL5_ENCLOSURE_UM + sizing.guard_space_um + sizing.guard_width_um + GUARD_IMPLANT_OVERHANG_UM
    width = (columns - 1) * sizing.pitch_um + sizing.unit_w_um + 2 * ring
    height = rows * sizing.pitch_um + max(b.l_um for b in sizing.bridges) + 2 * ring
    return width * height


def area_bounded(space, sizing):
    """The space with the high bounds of the unit and both bridges held to the array's share of the area.

    Each becomes the largest point of its suggestion grid whose array, with
    both bridges as large as the unit, fits the share, unless the space's own
    bound is lower. The area grows with the unit and the larger bridge, so
    every point of the box then fits.
    """
    share = space.array_area_um2

    def area(side):
        return array_area_um2(space_module.sized(sizing, {"unit_um": side, "cs_um": side, "csr_um": side,
                                                          "k": sizing.k}))

    bounds = dict(space.bounds)
    for name, step in space_module.VARIABLES.items():
        low, high = bounds[name]
        if area(low) > share:
            raise SizingError(f"{sizing.path}: space.{name}: no array of sides {low} um fits "
                              f"array_area_um2 = {share:g}")
        if area(high) <= share:
            continue

        # largest count of steps that fits, by bisection
        fits, over = 0, math.ceil(round((high - low) / step, 6))
        while over - fits > 1:
            middle = (fits + over) // 2
            if area(round(low + middle * step, 6)) <= share:
                fits = middle
            else:
                over = middle
        bounds[name] = (low, round(low + fits * step, 6))
    return dataclasses.replace(space, bounds=bounds)


@dataclass(frozen=True)
class Problem:
    """Rows and conditions of the array problem, from the locked limits and the sizing file.

    The space's bounds are held to the area share when the problem is built,
    so a study keeps one box from its first trial to its last.
    """
    sizing: object
    space: object
    kref: object
    limits: object
    sensor: float = screens.SENSOR_F

    # Keep the last candidate's spans, so that its screen does not search the offset row again
    _last: dict = field(default_factory=dict, init=False, repr=False, compare=False)

    name = "array"
    variables = space_module.VARIABLES
    objective_label = "codes"

    def __post_init__(self):
        object.__setattr__(self, "space", area_bounded(self.space, self.sizing))

    @property
    def offset(self):
        return self.limits.row("comparator_offset").limit * 1e-3

    @property
    def full_scale(self):
        return 2 ** sum(1 for bit in self.sizing.bits if bit.name.startswith("B")) - 1

    def rows(self):
        return [
            Row("overflow", "array.highest_fractional", self.full_scale, "max", "code", False, 0),
            self.limits.row("dnl"),
            self.limits.row("inl"),
            Row("area", "cdac.area_um2", self.space.array_area_um2, "max", "um2", False, 0),
            Row("kref", "kref.time_constants", screens.KREF_TIME_CONSTANTS, "min", "", False, 0),
        ]

    def corners(self, which):
        return corners_of(self.limits, which)

    def start(self):
        return space_module.start(self.space, self.sizing)

    def candidate(self, parameters):
        """The sizing of a candidate, with k derived at all three locked corners, whichever the search judges."""
        sizing, spans = space_module.derived(self.space, self.sizing, parameters, self.limits.corners,
                                             self.offset, self.sensor)
        self._last.clear()
        self._last.update(sizing=sizing, spans=spans)
        return sizing

    def shown(self, parameters, sizing):
        """A candidate's variables with its derived k, as the table and the ledger give them."""
        return {"unit_um": parameters["unit_um"], "k": sizing.k, "cs_um": parameters["cs_um"],
                "csr_um": parameters["csr_um"]}

    def screen(self, sizing, corners):
        spans = self._last["spans"] if self._last.get("sizing") is sizing else {}
        return model_figures(self, sizing, corners, spans)

    def bench_text(self):
        """The array deck's template and the model's code, which screen and simulate every candidate."""
        sources = sorted(Path(proof.__file__).parent.glob("*.py"))
        return "".join(path.read_text() for path in [spice.TEMPLATES / "array.spice.j2", *sources])

    def jobs(self, sizing, corners, context, folder, seed):
        return jobs(self, sizing, corners, context, folder, seed)

    def simulated(self, sizing, corners, outcomes):
        return simulated_figures(self, sizing, corners, outcomes)

    def write(self, text, parameters, note, flag="--write"):
        return space_module.write(text, self.candidate(parameters), note, flag)


def corners_of(limits, which):
    if which == "all":
        return list(limits.corners)
    if which == "typical":
        return [limits.corners[0]]
    raise ValueError(f"corners must be all or typical, not {which!r}")


@dataclass(frozen=True)
class Evaluation:
    parameters: dict
    score: object
    figures: dict
    objective: dict
    screened: bool
    simulator_runs: int


def _free_figures(problem, sizing):
    settling = screens.kref_settling(problem.kref.resistance(sizing.k), problem.kref.sensor_max_f,
                                     problem.kref.drive_parasitic_f, problem.kref.sample_s)
    return {"area": array_area_um2(sizing), "kref": settling.time_constants}


def model_figures(problem, sizing, corners, known=None):
    """The equation model's figures at each corner, with the offset span of the sensor's code.

    The overflow row takes the highest code over the offset row and the
    objective the lowest, the codes that the sensor keeps at any offset. A
    corner's span in known is taken as it is.
    """
    known = known or {}
    figures, objective, spans = {}, {}, {}
    free = _free_figures(problem, sizing)
    for corner in corners:
        array = screens.corner_array(sizing, corner)
        span = known.get(corner.name) or screens.offset_span(array, problem.sensor, sizing.k, corner.vdd,
                                                             problem.offset)
        linearity = fast.linearity(array)
        figures[corner.name] = {"overflow": span.highest.fractional, "dnl": linearity.dnl_lsb,
                                "inl": linearity.inl_lsb, **free}
        objective[corner.name] = span.lowest.fractional
        spans[corner.name] = span
    return figures, objective, spans


SIMULATED = ("highest_ranging_fractional", "highest_fractional", "lowest_ranging_fractional", "lowest_fractional")


def jobs(problem, sizing, corners, spans, folder, seed):
    """One array deck a corner: the sensor at its highest and lowest point, and the weights run.

    Each point holds the ranging code that the model found there. The highest
    and lowest codes mostly lie within a picovolt of a change of that code,
    where ngspice and the model could decide the ranging trial apart.
    """
    bits = netlist.cdac_ports(sizing)[3:-1]
    figures = (*SIMULATED, *[f"weight_{bit.lower()}" for bit in bits])
    cell = netlist.render("cdac", sizing)
    out = []
    for corner in corners:
        span = spans[corner.name]
        values = proof.context(
            sizing, "the array problem", sizing.k, {"initial": 0.0, "cxd_parasitic": 0.0, "series": 100.0},
            [proof.conversion(sizing, 0.0, problem.sensor, point.offset, prefix=f"{name}_",
                              offset_code=point.ranging_code)
             for name, point in (("highest", span.highest), ("lowest", span.lowest))],
            weights=problem.sensor)
        out.append(spice.Job(spice.render("array.spice.j2", values, corner, seed=seed, cells=("cdac",)),
                             Path(folder) / corner.name, figures, {"cdac.spice": cell}, proof.TIMEOUT_S))
    return out


def simulated_figures(problem, sizing, corners, outcomes):
    """Figures of the simulated corners; a failed run leaves its corner's figures out."""
    main = [b.name for b in sizing.bits if b.name.startswith("B")]
    figures, objective = {}, {}
    free = _free_figures(problem, sizing)
    for corner, outcome in zip(corners, outcomes):
        if outcome.failed:
            figures[corner.name] = dict(free)
            continue
        result = outcome.figures
        linearity = analysis.linearity([result[f"weight_{bit.lower()}"] for bit in main])
        figures[corner.name] = {"overflow": result["highest_fractional"], "dnl": linearity.dnl_lsb,
                                "inl": linearity.inl_lsb, **free}
        objective[corner.name] = result["lowest_fractional"]
    return figures, objective


class Evaluator:
    """Screens candidates, simulates the survivors on a pool of workers and scores them.

    A problem's screen gives figures that decide a candidate without ngspice,
    or None where the problem has no screen and every candidate is simulated.
    """

    def __init__(self, problem, corners, folder, workers=None, seed=1):
        self.problem = problem
        self.corners = problem.corners(corners) if isinstance(corners, str) else list(corners)
        self.folder = Path(folder)
        self.workers = workers
        self.seed = seed
        self.rows = problem.rows()

    def screen(self, parameters):
        """The screen's score of a candidate at the judged corners, or None without a screen."""
        sizing = self.problem.candidate(parameters)
        figures, objective, context = self.problem.screen(sizing, self.corners)
        if figures is None:
            return sizing, None, None, None, context
        score = ranking.score(figures, self.rows, [c.name for c in self.corners], objective)
        return sizing, score, figures, objective, context

    def evaluate(self, batch, simulate_all=False):
        """Evaluations of a batch of (label, parameters), with every survivor's corners run together.

        With simulate_all, a candidate that the screens reject is simulated all
        the same, which is how a search's best is judged at every corner.
        """
        prepared, all_jobs = [], []
        for label, parameters in batch:
            sizing, score, figures, objective, context = self.screen(parameters)
            parameters = self.problem.shown(parameters, sizing)
            if score is not None and not score.feasible and not simulate_all:
                prepared.append((parameters, sizing, dataclasses.replace(score, screened=True), figures, objective,
                                 None))
                continue
            corner_jobs = self.problem.jobs(sizing, self.corners, context, self.folder / label, self.seed)
            prepared.append((parameters, sizing, None, None, None, (len(all_jobs), len(corner_jobs))))
            all_jobs += corner_jobs
        outcomes = spice.run_jobs(all_jobs, self.workers) if all_jobs else []

        evaluations = []
        names = [c.name for c in self.corners]
        for parameters, sizing, score, figures, objective, span in prepared:
            if span is None:
                evaluations.append(Evaluation(parameters, score, figures, objective, True, 0))
                continue
            start, count = span
            figures, objective = self.problem.simulated(sizing, self.corners, outcomes[start:start + count])
            score = ranking.score(figures, self.rows, names, objective)
            evaluations.append(Evaluation(parameters, score, figures, objective, False, count))
        return evaluations
