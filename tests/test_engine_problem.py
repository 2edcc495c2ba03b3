"""Design space and candidates of the array problem."""

from pathlib import Path

import pytest

from kokon_tune import limits as limits_file
from kokon_tune import sizing as sizing_file
from kokon_tune.optimise import problem, space
from kokon_tune.sizing import SizingError

REPO = Path(__file__).resolve().parents[1]
SIZING = REPO / "design" / "cdc.toml"
GOOD = {"unit_um": 9.6, "k": 0.66, "cs_um": 9.6, "csr_um": 9.6}


@pytest.fixture(scope="module")
def array_problem():
    design_space, kref = space.load(SIZING)
    return problem.Problem(sizing_file.load(SIZING), design_space, kref, limits_file.load(REPO / "signoff" / "cdc.limits.toml"))


def variant(tmp_path, old, new):
    text = SIZING.read_text()
    assert old in text
    path = tmp_path / "cdc.toml"
    path.write_text(text.replace(old, new, 1))
    return path


# design space

def test_committed_space():
    design_space, kref = space.load(SIZING)
    assert design_space.bounds["k"] == (0.5, 0.9)
    assert design_space.array_area_um2 == 15500
    assert kref.resistance(0.7) == pytest.approx(0.21 * 40e3)


@pytest.mark.parametrize("old, new, key", [
    ("k = [0.5, 0.9]", "k = [0.9, 0.5]", "space.k"),
    ("k = [0.5, 0.9]", "k = [0.5]", "space.k"),
    ("k = [0.5, 0.9]", "k = [0.5, 1.0]", "space.k"),
    ("unit_um = [7.0, 12.0]", "unit_um = [7.0, \"12\"]", "space.unit_um"),
    ("cs_um = [6.0, 12.0]\n", "", "space.cs_um"),
    ("array_area_um2 = 15500", "array_area_um2 = 15500\npitch_um = [11, 13]", "space.pitch_um"),
    ("sample_ns = 1200", "sample_ns = 0", "kref.sample_ns"),
])
def test_bad_space_refused(tmp_path, old, new, key):
    with pytest.raises(SizingError) as error:
        space.load(variant(tmp_path, old, new))
    assert f": {key}: " in str(error.value)


def test_candidate_sizing():
    sizing = space.candidate(sizing_file.load(SIZING), GOOD)
    assert (sizing.unit_w_um, sizing.unit_l_um, sizing.pitch_um, sizing.k) == (9.6, 9.6, 11.4, 0.66)
    assert [(b.name, b.w_um, b.l_um) for b in sizing.bridges] == [("Cs", 9.6, 9.6), ("Csr", 9.6, 9.6)]
    with pytest.raises(ValueError, match="k"):
        space.candidate(sizing_file.load(SIZING), {"unit_um": 9.6, "cs_um": 9.6, "csr_um": 9.6})


# evaluation

def test_committed_sizing_misses_on_area_and_schematic_dnl(array_problem, tmp_path):
    evaluator = problem.Evaluator(array_problem, "all", tmp_path)
    evaluation = evaluator.evaluate([("committed", space.parameters_of(array_problem.sizing))])[0]
    assert evaluation.screened and evaluation.simulator_runs == 0
    assert not evaluation.score.feasible
    assert evaluation.figures["typical"]["area"] > 15500
    assert evaluation.score.worst_row == "dnl"


def test_feasible_candidate_is_simulated_at_every_corner(array_problem, tmp_path):
    evaluator = problem.Evaluator(array_problem, "all", tmp_path)
    _, model_score, _, model_objective, _ = evaluator.screen(GOOD)
    evaluation = evaluator.evaluate([("good", GOOD)])[0]
    assert not evaluation.screened and evaluation.simulator_runs == 3
    assert evaluation.score.feasible
    assert evaluation.score.objective_corner == "slow_hot"
    assert evaluation.score.objective == pytest.approx(model_score.objective, abs=0.01)
    assert evaluation.figures["fast_cold"]["dnl"] < 0.01


def test_typical_only_costs_one_run(array_problem, tmp_path):
    evaluation = problem.Evaluator(array_problem, "typical", tmp_path).evaluate([("good", GOOD)])[0]
    assert evaluation.simulator_runs == 1
    assert list(evaluation.figures) == ["typical"]


def test_overflow_just_past_full_scale_at_fast_cold(array_problem, tmp_path):
    evaluator = problem.Evaluator(array_problem, "all", tmp_path)
    fits = evaluator.screen(GOOD)[1]
    overflows = evaluator.screen(dict(GOOD, k=0.675))[1]
    assert fits.feasible
    assert not overflows.feasible and (overflows.worst_row, overflows.worst_corner) == ("overflow", "fast_cold")


def test_failed_simulation_makes_the_candidate_infeasible(array_problem, tmp_path, monkeypatch):
    monkeypatch.setattr(problem.netlist, "render", lambda cell, sizing: "* no array here\n")
    evaluation = problem.Evaluator(array_problem, "all", tmp_path).evaluate([("broken", GOOD)])[0]
    assert evaluation.simulator_runs == 3
    assert not evaluation.score.feasible
    assert evaluation.score.worst_row == "overflow"
    assert (tmp_path / "broken" / "typical" / "deck.log").exists()


def test_simulate_all_runs_a_rejected_candidate(array_problem, tmp_path):
    evaluation = problem.Evaluator(array_problem, "all", tmp_path).evaluate(
        [("overflow", dict(GOOD, k=0.75))], simulate_all=True)[0]
    assert evaluation.simulator_runs == 3
    assert evaluation.figures["fast_cold"]["overflow"] > 255


# overflow over the whole offset interval

SEED_41_BEST = {"unit_um": 9.57, "k": 0.66, "cs_um": 9.54, "csr_um": 9.07}


def test_overflow_at_zero_offset_makes_the_candidate_infeasible(array_problem, tmp_path):
    # the best worst-corner TPE candidate of seed 41 reads 255.676 at fast_cold with 0 mV
    evaluator = problem.Evaluator(array_problem, "all", tmp_path)
    model = evaluator.screen(SEED_41_BEST)[1]
    assert not model.feasible and (model.worst_row, model.worst_corner) == ("overflow", "fast_cold")
    evaluation = evaluator.evaluate([("seed_41", SEED_41_BEST)], simulate_all=True)[0]
    assert not evaluation.score.feasible
    assert evaluation.figures["fast_cold"]["overflow"] == pytest.approx(255.676, abs=0.002)


# screened candidates

def test_screened_candidate_lies_below_every_simulated_one(array_problem, tmp_path, monkeypatch):
    # the committed point misses area and schematic DNL in the model, the good one
    # passes the model and its simulation fails, which is the lowest a simulated candidate scores
    monkeypatch.setattr(problem.netlist, "render", lambda cell, sizing: "* no array here\n")
    rejected, failed = problem.Evaluator(array_problem, "all", tmp_path).evaluate(
        [("committed", space.parameters_of(array_problem.sizing)), ("broken", GOOD)])
    assert rejected.screened and not failed.screened
    assert rejected.score.margin > failed.score.margin
    assert rejected.score.constraint > failed.score.constraint
