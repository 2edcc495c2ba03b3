"""Tables of the engine study, on made-up runs."""

import math

import pytest

from kokon_tune.optimise import ranking, study
from kokon_tune.optimise.problem import Evaluation
from kokon_tune.optimise.records import Record, Run

POINT = {"unit_um": 9.0, "k": 0.6, "cs_um": 9.0, "csr_um": 9.0}


def entry(method, seed, first_trial, codes, feasible=True, front=()):
    score = ranking.Score(feasible, 0.01 if feasible else -0.05, "overflow", "fast_cold", math.inf, codes, "slow_hot")
    final = Evaluation(POINT, score, {"typical": {"area": 14000.0}}, {}, False, 3)
    record = Record(0, POINT, feasible, score.margin, "overflow", "fast_cold", codes, "slow_hot", 14000.0, 3,
                    False, "main")
    run = Run(f"study-{seed}", "optuna", "tpe", "all", seed, "main", [record], final)
    runs = None if first_trial is None else 3 * (first_trial + 1)
    return study.Entry(method, run, first_trial, runs, 0, tuple(front))


def test_censored_median_in_both_orders():
    assert study.censored_median([1, 3, None]) == 3
    assert study.censored_median([None, 3, 1]) == 3
    assert math.isinf(study.censored_median([1, None]))
    with pytest.raises(ValueError):
        study.censored_median([])


def test_summary_counts_feasible_seeds_and_keeps_every_search():
    entries = [entry("worst-corner TPE", 1, 4, 205.0), entry("worst-corner TPE", 2, 9, 210.0),
               entry("random search", 1, None, 190.0, feasible=False), entry("random search", 2, 39, 188.0)]
    table = study.summary(entries, 120)
    assert "   * - worst-corner TPE\n     - 2 of 2\n     - 7.5 (5 to 10)" in table
    assert "   * - random search\n     - 1 of 2\n     - over 120 (40 to 40)\n     - not reached (120 to 120)" in table
    assert "     - 207.50 (205.00 to 210.00)" in table


def test_trial_ratio_by_hand():
    entries = [entry("worst-corner TPE", seed, 4, 205.0) for seed in (1, 2, 3)]
    entries += [entry("random search", 1, 9, 190.0), entry("random search", 2, 19, 190.0),
                entry("random search", 3, None, 190.0, feasible=False)]
    assert study.trial_ratio(entries, 120).startswith("4.00 (random search 20 trials, worst-corner TPE 5)")
    assert study.trial_ratio(entries, 120, "worst-corner TPE", "random search").startswith("0.25 ")


def test_trial_ratio_beyond_the_budget_is_a_bound():
    entries = [entry("worst-corner TPE", 1, 39, 205.0), entry("random search", 1, None, 190.0, feasible=False)]
    assert study.trial_ratio(entries, 120).startswith("over 3.00 ")
    assert study.trial_ratio(entries, 120, "worst-corner TPE", "random search").startswith("undefined")


def test_infeasible_tpe_best_keeps_its_line_in_the_front_table():
    entries = [entry("worst-corner TPE", 1, None, 215.0, feasible=False), entry("NSGA-II", 1, None, 200.0,
                                                                                 feasible=False)]
    table = study.front_table(entries)
    assert "worst-corner TPE best" in table
    assert "infeasible, overflow at fast_cold" in table
    rows = study.rst_table(entries)
    assert rows.count("infeasible, ") == 2
