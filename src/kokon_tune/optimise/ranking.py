"""Worst-corner ranking of a candidate on the rows that bind it.

Every row's margin is taken against its limit and normalised by it, at every
corner. A row keeps its least margin over the corners and the candidate keeps
its least over the binding rows. A missing or non-finite figure of a binding
row makes the candidate infeasible wherever it stands. Stretch rows never
decide feasibility. They order the feasible candidates, and one with a stretch
figure missing or non-finite comes after every one whose stretch figures are
all known. A candidate that the model's screens reject is scored on the
model's margin, below every simulated candidate. The samplers see feasibility
as a constraint apart from the objective, since a block's objective, its gate
area negated, lies far below any fixed value that could mark a miss.
"""

import math
from dataclasses import dataclass

# a missing or non-finite figure, kept finite so that samplers can order it
FAILED_MARGIN = -1e6

# a screened candidate's constraint lies this far up, above every simulated one's
SCREENED_OFFSET = -2 * FAILED_MARGIN

# stretch margin of a candidate with a stretch figure missing or non-finite
UNKNOWN_STRETCH = -math.inf


def order(feasible, screened, margin, objective, stretch_margin):
    """Sort key, greatest best.

    Feasible candidates come first, those with every stretch figure known
    ahead, each by objective and then stretch margin. Simulated infeasible
    candidates follow by margin, and screened ones last by the model's margin.
    """
    if feasible:
        return (2, stretch_margin != UNKNOWN_STRETCH, objective, stretch_margin)
    return (0 if screened else 1, margin, 0.0, 0.0)


def constraint(feasible, screened, margin):
    """The samplers' constraint: minus the least margin, at most zero when feasible.

    A screened candidate's constraint lies above every simulated one's, so
    that a sampler ranks a simulated miss ahead of a model's rejection.
    """
    margin = min(max(margin, FAILED_MARGIN), -FAILED_MARGIN)
    if feasible:
        return -margin
    return -margin + (SCREENED_OFFSET if screened else 0.0)


@dataclass(frozen=True)
class Score:
    feasible: bool
    margin: float
    worst_row: str
    worst_corner: str
    stretch_margin: float
    objective: float
    objective_corner: str
    screened: bool = False

    @property
    def key(self):
        return order(self.feasible, self.screened, self.margin, self.objective, self.stretch_margin)

    @property
    def constraint(self):
        return constraint(self.feasible, self.screened, self.margin)


def least_over_corners(margins):
    """The least margin and its corner, the first corner on a tie."""
    corner = min(margins, key=lambda name: margins[name])
    return margins[corner], corner


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def score(figures, rows, corners, objective=None):
    """Score a candidate from figures[corner][row name], and an objective per corner to maximise.

    The objective is the least over the corners too, so that a candidate is
    judged on its worst corner. Without an objective, feasible candidates are
    ordered by their binding margin.
    """
    corners = list(corners)
    if not corners or not rows:
        raise ValueError("a score needs at least one corner and one row")

    # every binding figure present and finite first
    for row in rows:
        if row.limit == 0 or not math.isfinite(row.limit):
            raise ValueError(f"row {row.name}: a limit of {row.limit} cannot normalise a margin")
    binding = [row for row in rows if not row.stretch]
    stretch = [row for row in rows if row.stretch]
    for row in binding:
        for corner in corners:
            if not _finite(figures.get(corner, {}).get(row.name)):
                return Score(False, FAILED_MARGIN, row.name, corner, FAILED_MARGIN, FAILED_MARGIN, corner)
    if objective is not None:
        for corner in corners:
            if not _finite(objective.get(corner)):
                return Score(False, FAILED_MARGIN, "objective", corner, FAILED_MARGIN, FAILED_MARGIN, corner)

    # least over corners, then over rows
    least = {row.name: least_over_corners({c: row.margin(figures[c][row.name]) for c in corners})
             for row in binding}
    if binding:
        worst_row = min(least, key=lambda name: least[name][0])
        margin, worst_corner = least[worst_row]
    else:
        worst_row, margin, worst_corner = "", math.inf, ""
    known = all(_finite(figures.get(c, {}).get(row.name)) for row in stretch for c in corners)
    if known:
        stretch_margin = min((least_over_corners({c: row.margin(figures[c][row.name]) for c in corners})[0]
                              for row in stretch), default=math.inf)
    else:
        stretch_margin = UNKNOWN_STRETCH

    if objective is not None:
        objective_value, objective_corner = least_over_corners({c: objective[c] for c in corners})
    else:
        objective_value, objective_corner = margin, worst_corner
    return Score(margin >= 0, margin, worst_row, worst_corner, stretch_margin, objective_value, objective_corner)


def best(scores):
    """Index of the best score, the first on a tie."""
    if not scores:
        raise ValueError("no score to rank")
    return max(range(len(scores)), key=lambda index: scores[index].key)
