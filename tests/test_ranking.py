"""Worst-corner ranking."""

import dataclasses
import math

import optuna
import pytest
from optuna.distributions import FloatDistribution
from optuna.samplers._tpe.sampler import _split_trials

from kokon_tune.limits import Row
from kokon_tune.optimise import driver, ranking

DNL = Row("dnl", "linearity.dnl_lsb", 0.75, "max", "LSB", False, 0)
RATE = Row("rate", "convert.rate_ksps", 500, "min", "kS/s", False, 0)
ENOB = Row("enob", "fft.enob_bits", 7.0, "min", "bit", True, 0)
CORNERS = ("typical", "slow_hot", "fast_cold")


def figures(dnl=(0.3, 0.3, 0.3), rate=(600, 600, 600), enob=(7.5, 7.5, 7.5)):
    return {c: {"dnl": d, "rate": r, "enob": e} for c, d, r, e in zip(CORNERS, dnl, rate, enob)}


def score(values, objective=None):
    return ranking.score(values, [DNL, RATE, ENOB], CORNERS, objective)


def test_feasible_candidate_names_its_worst_row_and_corner():
    result = score(figures(dnl=(0.3, 0.65, 0.4)))
    assert result.feasible
    assert (result.worst_row, result.worst_corner) == ("dnl", "slow_hot")
    assert result.margin == pytest.approx((0.75 - 0.65) / 0.75)


def test_corners_with_unequal_margins_in_both_orders():
    assert score(figures(dnl=(0.2, 0.7, 0.3))).worst_corner == "slow_hot"
    assert score(figures(dnl=(0.7, 0.2, 0.3))).worst_corner == "typical"
    assert score(figures(rate=(900, 800, 510))).worst_corner == "fast_cold"
    assert score(figures(rate=(510, 800, 900))).worst_corner == "typical"
    assert score(figures(rate=(510, 800, 900))).margin == pytest.approx(10 / 500)


def test_rows_with_unequal_margins_in_both_orders():
    assert score(figures(dnl=(0.7,) * 3, rate=(900,) * 3)).worst_row == "dnl"
    assert score(figures(dnl=(0.1,) * 3, rate=(520,) * 3)).worst_row == "rate"


def test_just_past_each_limit():
    assert score(figures(dnl=(0.75, 0.3, 0.3))).feasible
    assert not score(figures(dnl=(0.7501, 0.3, 0.3))).feasible
    assert score(figures(rate=(600, 500, 600))).feasible
    assert not score(figures(rate=(600, 499.9, 600))).feasible


def test_nan_first_and_last():
    for position in (0, 2):
        values = figures()
        values[CORNERS[position]]["dnl"] = math.nan
        result = score(values)
        assert not result.feasible
        assert (result.worst_row, result.worst_corner) == ("dnl", CORNERS[position])
    values = figures()
    values["fast_cold"]["rate"] = math.inf
    assert not score(values).feasible


def test_missing_figure_and_corner():
    values = figures()
    del values["slow_hot"]["rate"]
    assert not score(values).feasible
    values = figures()
    del values["fast_cold"]
    assert not score(values).feasible
    values = figures()
    values["typical"]["dnl"] = "0.3"
    assert not score(values).feasible


def test_stretch_miss_ranks_above_a_binding_miss_in_both_orders():
    stretch_miss = score(figures(enob=(6.0, 6.0, 6.0)))
    binding_miss = score(figures(dnl=(0.76, 0.3, 0.3)))
    assert stretch_miss.feasible and not binding_miss.feasible
    assert ranking.best([stretch_miss, binding_miss]) == 0
    assert ranking.best([binding_miss, stretch_miss]) == 1
    assert stretch_miss.constraint <= 0 < binding_miss.constraint


def test_stretch_rows_order_feasible_candidates():
    low, high = score(figures(enob=(7.1,) * 3)), score(figures(enob=(7.9,) * 3))
    assert ranking.best([low, high]) == 1
    assert ranking.best([high, low]) == 0


def test_objective_is_its_least_over_corners():
    result = score(figures(), objective={"typical": 210, "slow_hot": 190, "fast_cold": 232})
    assert (result.objective, result.objective_corner) == (190, "slow_hot")
    result = score(figures(), objective={"typical": 190, "slow_hot": 210, "fast_cold": 232})
    assert (result.objective, result.objective_corner) == (190, "typical")
    bad = score(figures(), objective={"typical": 210, "slow_hot": math.nan, "fast_cold": 232})
    assert not bad.feasible


def test_constraint_is_minus_the_least_margin():
    feasible = score(figures(dnl=(0.3, 0.6, 0.3)))
    infeasible = score(figures(dnl=(0.3, 0.3, 0.9)))
    failed = score({c: {} for c in CORNERS})
    assert feasible.constraint == pytest.approx(-(0.75 - 0.6) / 0.75)
    assert infeasible.constraint == pytest.approx((0.9 - 0.75) / 0.75)
    assert feasible.constraint <= 0 < infeasible.constraint < failed.constraint
    assert math.isfinite(failed.constraint)


def test_no_rows_or_zero_limit_refused():
    with pytest.raises(ValueError):
        ranking.score(figures(), [], CORNERS)
    with pytest.raises(ValueError):
        ranking.score(figures(), [Row("zero", "x", 0.0, "max", "", False, 0)], CORNERS)
    with pytest.raises(ValueError):
        ranking.best([])


# stretch figures that are not known

def test_nan_or_missing_stretch_figure_keeps_the_candidate_feasible():
    for position in (0, 2):
        values = figures()
        values[CORNERS[position]]["enob"] = math.nan
        assert score(values).feasible
    values = figures()
    del values["slow_hot"]["enob"]
    assert score(values).feasible


def test_unknown_stretch_ranks_below_every_known_one_in_both_orders():
    values = figures()
    values["fast_cold"]["enob"] = math.nan
    unknown = score(values, objective={c: 250.0 for c in CORNERS})
    known = score(figures(enob=(6.0,) * 3), objective={c: 200.0 for c in CORNERS})
    infeasible = score(figures(dnl=(0.76, 0.3, 0.3)), objective={c: 250.0 for c in CORNERS})
    assert ranking.best([unknown, known]) == 1
    assert ranking.best([known, unknown]) == 0
    assert ranking.best([infeasible, unknown]) == 1
    assert ranking.best([unknown, infeasible]) == 0


# screened candidates

def test_screened_constraint_lies_above_every_simulated_one():
    screened = ranking.constraint(False, True, -0.001)
    failed = ranking.constraint(False, False, ranking.FAILED_MARGIN)
    assert screened > failed > ranking.constraint(False, False, -0.5) > 0
    assert ranking.constraint(False, True, -0.5) > screened
    assert ranking.order(False, True, -0.001, 0.0, 0.0) < ranking.order(False, False, -0.5, 0.0, 0.0)
    assert ranking.order(False, False, -0.5, 0.0, 0.0) < ranking.order(True, False, 0.0, 0.0, ranking.UNKNOWN_STRETCH)


def test_constraint_of_feasible_and_infeasible_candidates():
    assert ranking.constraint(True, False, 0.2) == -0.2
    assert ranking.constraint(True, False, 0.0) == 0.0
    assert ranking.constraint(False, False, -0.2) == pytest.approx(0.2)
    assert ranking.constraint(True, False, math.inf) < 0


# a block's objective, its gate area negated, far below -1

BLOCK = Row("settle", "switches.vx_settle_lsb", 0.25, "max", "LSB", False, 0)


def block_score(settle, area, screened=False):
    result = ranking.score({c: {"settle": settle} for c in CORNERS}, [BLOCK], CORNERS,
                           {c: -area for c in CORNERS})
    return dataclasses.replace(result, screened=screened)


CANDIDATES = {
    "small_feasible": block_score(0.24, 21.43),
    "large_feasible": block_score(0.10, 25.0),
    "near_miss": block_score(0.26, 15.0),
    "far_miss": block_score(0.40, 12.0),
    "screened": block_score(0.2501, 10.0, screened=True),
}


def sampler_split(names, below):
    """TPE's own split of the told trials into the good ones and the rest, as the good names."""
    study = optuna.create_study(direction="maximize", sampler=optuna.samplers.TPESampler(seed=1))
    for name in names:
        trial = study.ask({"x": FloatDistribution(0.0, 1.0)})
        trial.set_user_attr("name", name)
        driver.tell(study, trial, CANDIDATES[name])
    good, _ = _split_trials(study, study.get_trials(deepcopy=False), below)
    return {trial.user_attrs["name"] for trial in good}


@pytest.mark.parametrize("arrival", [list(CANDIDATES), list(reversed(CANDIDATES))])
def test_feasible_ranks_above_infeasible_for_the_sampler_with_a_block_objective(arrival):
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    assert sampler_split(arrival, 1) == {"small_feasible"}
    assert sampler_split(arrival, 2) == {"small_feasible", "large_feasible"}
    assert sampler_split(arrival, 3) == {"small_feasible", "large_feasible", "near_miss"}
    assert sampler_split(arrival, 4) == {"small_feasible", "large_feasible", "near_miss", "far_miss"}


@pytest.mark.parametrize("arrival", [list(CANDIDATES), list(reversed(CANDIDATES))])
def test_feasible_ranks_above_infeasible_for_the_best_with_a_block_objective(arrival):
    scores = [CANDIDATES[name] for name in arrival]
    ranked = sorted(arrival, key=lambda name: CANDIDATES[name].key, reverse=True)
    assert ranked == ["small_feasible", "large_feasible", "near_miss", "far_miss", "screened"]
    assert arrival[ranking.best(scores)] == "small_feasible"
