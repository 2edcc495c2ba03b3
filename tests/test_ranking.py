"""Worst-corner ranking."""

import math

import pytest

from kokon_tune.limits import Row
from kokon_tune.optimise import ranking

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
    assert stretch_miss.value > binding_miss.value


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


def test_infeasible_value_lies_below_every_feasible_one():
    feasible = score(figures(), objective={c: 0.0 for c in CORNERS})
    infeasible = score(figures(dnl=(0.76, 0.3, 0.3)), objective={c: 250.0 for c in CORNERS})
    failed = score({c: {} for c in CORNERS})
    assert feasible.value > infeasible.value > failed.value
    assert math.isfinite(failed.value)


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

def test_screened_value_lies_below_every_simulated_one():
    screened = ranking.sampler_value(False, True, -0.001, 0.0)
    failed = ranking.sampler_value(False, False, ranking.FAILED_MARGIN, 0.0)
    assert screened < failed < ranking.sampler_value(False, False, -0.5, 0.0)
    assert ranking.sampler_value(False, True, -0.5, 0.0) < screened
    assert ranking.order(False, True, -0.001, 0.0, 0.0) < ranking.order(False, False, -0.5, 0.0, 0.0)
    assert ranking.order(False, False, -0.5, 0.0, 0.0) < ranking.order(True, False, 0.0, 0.0, ranking.UNKNOWN_STRETCH)


def test_constraint_is_worse_for_a_screened_candidate():
    assert ranking.constraint(True, False, 0.2) == -0.2
    assert ranking.constraint(False, False, -0.2) == pytest.approx(0.2)
    assert ranking.constraint(False, True, -0.001) > ranking.constraint(False, False, ranking.FAILED_MARGIN)
    assert ranking.constraint(False, True, -0.5) > ranking.constraint(False, True, -0.001)
