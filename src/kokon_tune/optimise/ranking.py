"""Worst-corner ranking of a candidate on the rows that bind it.

Every row's margin is taken against its limit and normalised by it, at every
corner. A row keeps its least margin over the corners and the candidate keeps
its least over the binding rows. Stretch rows never make a candidate
infeasible, they only order the feasible ones, and a missing or non-finite
figure makes the candidate infeasible wherever it stands.
"""

import math
from dataclasses import dataclass

# a missing or non-finite figure, kept finite so that samplers can order it
FAILED_MARGIN = -1e6


@dataclass(frozen=True)
class Score:
    feasible: bool
    margin: float
    worst_row: str
    worst_corner: str
    stretch_margin: float
    objective: float
    objective_corner: str

    @property
    def key(self):
        """Sort key, greatest best: feasible first, then the objective, then the stretch rows."""
        if self.feasible:
            return (1, self.objective, self.stretch_margin)
        return (0, self.margin, 0.0)

    @property
    def value(self):
        """One number for a sampler: the objective when feasible, below -1 when not."""
        if self.feasible:
            return self.objective
        return -1.0 + max(self.margin, FAILED_MARGIN)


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

    # every figure present and finite first
    for row in rows:
        if row.limit == 0 or not math.isfinite(row.limit):
            raise ValueError(f"row {row.name}: a limit of {row.limit} cannot normalise a margin")
        for corner in corners:
            value = figures.get(corner, {}).get(row.name)
            if not _finite(value):
                return Score(False, FAILED_MARGIN, row.name, corner, FAILED_MARGIN, FAILED_MARGIN, corner)
    if objective is not None:
        for corner in corners:
            if not _finite(objective.get(corner)):
                return Score(False, FAILED_MARGIN, "objective", corner, FAILED_MARGIN, FAILED_MARGIN, corner)

    # least over corners, then over rows
    least = {}
    for row in rows:
        least[row.name] = least_over_corners({c: row.margin(figures[c][row.name]) for c in corners})
    binding = [row.name for row in rows if not row.stretch]
    stretch = [row.name for row in rows if row.stretch]
    if binding:
        worst_row = min(binding, key=lambda name: least[name][0])
        margin, worst_corner = least[worst_row]
    else:
        worst_row, margin, worst_corner = "", math.inf, ""
    stretch_margin = min((least[name][0] for name in stretch), default=math.inf)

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
