"""NSGA-II driver: its front, its journal and its settings."""

import csv
import math
from pathlib import Path

import pytest

from kokon_tune import limits as limits_file
from kokon_tune import sizing as sizing_file
from kokon_tune.optimise import nsga2, problem, space
from kokon_tune.optimise.records import OptimiseError, Record

REPO = Path(__file__).resolve().parents[1]
SIZING = REPO / "design" / "cdc.toml"


def record(number, codes, area, feasible=True, corner="slow_hot"):
    return Record(number, {"unit_um": 9.0, "k": 0.6, "cs_um": 9.0, "csr_um": 9.0}, feasible, 0.1 if feasible else -0.1,
                  "overflow", corner, codes, "slow_hot", area, 3, False, "main")


@pytest.fixture(scope="module")
def array_problem():
    design_space, kref = space.load(SIZING)
    return problem.Problem(sizing_file.load(SIZING), design_space, kref,
                           limits_file.load(REPO / "signoff" / "cdc.limits.toml"))


def test_front_keeps_the_undominated_feasible_points_in_both_orders():
    small = record(0, 180.0, 12000.0)
    large = record(1, 205.0, 15000.0)
    beaten = record(2, 175.0, 13000.0)
    better_but_infeasible = record(3, 230.0, 11000.0, feasible=False)
    for order in ([small, large, beaten, better_but_infeasible], [better_but_infeasible, beaten, large, small]):
        assert [r.number for r in nsga2.pareto_front(order)] == [0, 1]


def test_front_of_equal_points_keeps_one():
    assert len(nsga2.pareto_front([record(0, 200.0, 14000.0), record(1, 200.0, 14000.0)])) == 1


def test_front_file_names_each_worst_corner(tmp_path):
    path = tmp_path / "front.csv"
    nsga2.write_front(path, [record(0, 180.0, 12000.0, corner="fast_cold")], space.VARIABLES)
    rows = list(csv.DictReader(path.open()))
    assert (rows[0]["worst_corner"], rows[0]["codes_worst_corner"], rows[0]["area_um2"]) == ("fast_cold", "180.00", "12000.0")
    assert (rows[0]["unit_um"], rows[0]["cs_um"], rows[0]["csr_um"]) == ("9", "9", "9")
    nsga2.plot_front(tmp_path / "front.png", [record(0, 180.0, 12000.0)], "front")
    assert (tmp_path / "front.png").stat().st_size > 0


def test_points_land_on_the_suggestion_grid(array_problem):
    parameters = nsga2.on_grid(array_problem, [9.1234, 20.0, 1.0])
    assert list(parameters) == ["unit_um", "cs_um", "csr_um"]
    assert parameters["unit_um"] == pytest.approx(9.12)
    assert parameters["cs_um"] == array_problem.space.bounds["cs_um"][1] and parameters["csr_um"] == 6.0


def test_first_generation_takes_the_problem_variables(array_problem):
    first = nsga2.first_generation(array_problem, 8, 1)
    assert first.shape == (8, len(array_problem.variables))
    assert list(first[0]) == [array_problem.start()[name] for name in array_problem.variables]
    for column, name in enumerate(array_problem.variables):
        low, high = array_problem.space.bounds[name]
        assert all(low <= value <= high for value in first[:, column])


def test_garbled_journal_fails(tmp_path):
    path = tmp_path / "study.nsga2.jsonl"
    path.write_text('{"event": "ask", "number": 0, "generation": 0, "parameters": {}}\nnot json\n')
    with pytest.raises(OptimiseError, match=":2: not a journal line"):
        nsga2.Journal(path)
    path.write_text('{"event": "guess", "number": 0}\n')
    with pytest.raises(OptimiseError, match="unknown journal event"):
        nsga2.Journal(path)


def test_journal_marks_in_flight_candidates_failed(tmp_path):
    journal = nsga2.Journal(tmp_path / "study.nsga2.jsonl")
    journal.ask(0, 0, {"unit_um": 9.0})
    journal.ask(1, 0, {"unit_um": 9.5})
    journal.tell(record(0, 180.0, 12000.0))
    assert journal.fail_in_flight() == [1]
    again = nsga2.Journal(tmp_path / "study.nsga2.jsonl")
    assert again.failed == {1} and list(again.told) == [0]
    assert again.fail_in_flight() == []


def test_budget_and_population_are_checked(array_problem, tmp_path):
    with pytest.raises(OptimiseError, match="whole number of generations"):
        nsga2.optimise(array_problem, 30, 1, population=8, runs=tmp_path, progress=False)
    with pytest.raises(OptimiseError, match="even count"):
        nsga2.optimise(array_problem, 30, 1, population=5, runs=tmp_path, progress=False)


def test_small_run_records_every_candidate(array_problem, tmp_path):
    run, front = nsga2.optimise(array_problem, 16, 2, corners="typical", population=8, runs=tmp_path / "runs",
                                build=tmp_path / "build", progress=False)
    assert [r.number for r in run.records] == list(range(16))
    assert all(math.isfinite(r.margin) for r in run.records)
    assert all(list(r.parameters) == ["unit_um", "k", "cs_um", "csr_um"] for r in run.records)
    assert (tmp_path / "runs" / f"{run.study}-front.csv").exists()
    assert (tmp_path / "build" / f"{run.study}-front.png").exists()
    with pytest.raises(OptimiseError, match="was started with"):
        nsga2.optimise(array_problem, 16, 2, corners="all", population=8, study=run.study, runs=tmp_path / "runs",
                       build=tmp_path / "build", progress=False)


# the journal is tied to its problem

def test_journal_refuses_another_problem(tmp_path):
    path = tmp_path / "study.nsga2.jsonl"
    nsga2.Journal(path).start("study", {"space": "a", "rows": "b"})
    nsga2.Journal(path).start("study", {"space": "a", "rows": "b"})
    with pytest.raises(OptimiseError, match="its rows changed"):
        nsga2.Journal(path).start("study", {"space": "a", "rows": "c"})


def test_journal_without_its_problem_is_refused(tmp_path):
    path = tmp_path / "study.nsga2.jsonl"
    path.write_text('{"event": "ask", "number": 0, "generation": 0, "parameters": {}}\n')
    with pytest.raises(OptimiseError, match="another problem"):
        nsga2.Journal(path).start("study", {"space": "a"})
    path.write_text('{"event": "problem", "fingerprint": "garbled"}\n')
    with pytest.raises(OptimiseError, match=":1: not a journal line"):
        nsga2.Journal(path)
