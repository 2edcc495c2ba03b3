"""Tables of the engine study, on made-up runs."""

import dataclasses
import math

import pytest

from kokon_tune.optimise import ranking, study
from kokon_tune.optimise.problem import Evaluation
from kokon_tune.optimise.records import Record, Run

POINT = {"unit_um": 9.0, "cs_um": 9.0, "csr_um": 9.0}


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


# trials shared with random search

def shared_entry(method, seed, first_trial, points):
    base = entry(method, seed, first_trial, 205.0)
    records = [Record(n, p, n == first_trial, 0.01, "overflow", "fast_cold", 205.0, "slow_hot", 14000.0, 3,
                      False, "main") for n, p in enumerate(points)]
    return study.Entry(method, Run(base.run.study, "optuna", "tpe", "all", seed, "main", records, base.run.final),
                       first_trial, base.first_runs, 0)


def points(*units):
    return [dict(POINT, unit_um=unit) for unit in units]


def test_shared_trials_stop_at_the_first_difference():
    random = shared_entry("random search", 1, None, points(9.0, 9.1, 9.2, 9.3))
    tpe = shared_entry("worst-corner TPE", 1, 3, points(9.0, 9.1, 9.5, 9.3))
    assert study.shared_trials(tpe.run, random.run) == 2
    assert study.shared_trials(random.run, tpe.run) == 2
    assert study.shared_trials(random.run, random.run) == 4
    assert study.shared_trials(tpe.run, shared_entry("random search", 1, None, points(8.0)).run) == 0
    derived = shared_entry("NSGA-II", 1, None, [dict(point, k=0.7) for point in points(9.0, 9.1, 9.4)])
    assert study.shared_trials(derived.run, random.run) == 2


def test_a_first_feasible_just_after_the_shared_trials_is_the_search_own():
    random = shared_entry("random search", 1, None, points(9.0, 9.1, 9.2, 9.3))
    after = shared_entry("worst-corner TPE", 1, 2, points(9.0, 9.1, 9.5, 9.6))
    among = shared_entry("worst-corner TPE", 2, 1, points(9.0, 9.1, 9.5, 9.6))
    other = shared_entry("random search", 2, None, points(9.0, 9.1, 9.2, 9.3))
    entries = study.with_shared([after, among, random, other])
    assert [(e.shared, e.own_first) for e in entries] == [(2, True), (2, False), (None, None), (None, None)]
    table = study.summary(entries, 120)
    assert "   * - worst-corner TPE\n     - 2 of 2\n     - 2.5 (2 to 3)\n     - 7.5 (6 to 9)\n     - 1 of 2" in table
    assert "   * - random search\n     - 0 of 2\n     - over 120 (none)\n     - not reached (none)\n" \
           "     - the reference" in table
    rows = study.rst_table(entries)
    assert "     - 2, first feasible after them" in rows and "     - 2, first feasible among them" in rows


def test_first_feasible_after_the_shared_trials():
    base = shared_entry("worst-corner TPE", 1, 1, points(9.0, 9.1, 9.2, 9.3))
    verdicts = (False, True, False, True)
    assert dataclasses.replace(base, shared=2, everywhere=verdicts).first_after_shared == 3
    assert dataclasses.replace(base, shared=3, everywhere=verdicts).first_after_shared == 3
    assert dataclasses.replace(base, shared=4, everywhere=verdicts).first_after_shared is None
    assert dataclasses.replace(base, shared=None, everywhere=verdicts).first_after_shared is None


def test_feasible_trials_and_the_first_after_the_shared_ones_in_the_tables():
    random = dataclasses.replace(shared_entry("random search", 1, 0, points(9.0, 9.1, 9.2, 9.3)),
                                 everywhere=(True, False, False, False))
    tpe = dataclasses.replace(shared_entry("worst-corner TPE", 1, 0, points(9.0, 9.1, 9.5, 9.6)),
                              everywhere=(True, False, True, True))
    late = dataclasses.replace(shared_entry("worst-corner TPE", 2, 0, points(9.0, 9.1, 9.5, 9.6)),
                               everywhere=(True, False, False, False))
    other = dataclasses.replace(shared_entry("random search", 2, 0, points(9.0, 9.1, 9.2, 9.3)),
                                everywhere=(True, True, False, False))
    entries = study.with_shared([tpe, late, random, other])
    table = study.summary(entries, 4)
    assert "     - 0 of 2\n     - over 4 (3 to 3)\n     - 2 (1 to 3)\n" in table
    assert "     - the reference\n     - the reference\n     - 1.5 (1 to 2)\n" in table
    rows = study.rst_table(entries)
    assert "     - 2, first feasible among them, first after them at trial 3\n     - 3\n" in rows
    assert "     - 2, first feasible among them, none after them\n     - 1\n" in rows


def test_verdicts_of_a_worst_corner_run_come_from_its_records():
    run = shared_entry("worst-corner TPE", 1, 2, points(9.0, 9.1, 9.2)).run
    index, runs, audit, everywhere = study.first_feasible_everywhere(None, run, None, None)
    assert (index, runs, audit, everywhere) == (2, 9, 0, (False, False, True))
