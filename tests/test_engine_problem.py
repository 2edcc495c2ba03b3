"""Design space and candidates of the array problem."""

import dataclasses
from pathlib import Path

import pytest

from kokon_tune import limits as limits_file
from kokon_tune import sizing as sizing_file
from kokon_tune.model import screens
from kokon_tune.optimise import problem, space
from kokon_tune.sizing import SizingError

REPO = Path(__file__).resolve().parents[1]
SIZING = REPO / "design" / "cdc.toml"
GOOD = {"unit_um": 9.6, "cs_um": 9.6, "csr_um": 9.6}
GOOD_K = 0.661


class HeldK(problem.Problem):
    """The array problem with k taken from the point, to try the overflow row on its own."""

    def candidate(self, parameters):
        return space.sized(self.sizing, parameters)

    def shown(self, parameters, sizing):
        return dict(parameters)


def build(kind=problem.Problem):
    design_space, kref = space.load(SIZING)
    return kind(sizing_file.load(SIZING), design_space, kref, limits_file.load(REPO / "signoff" / "cdc.limits.toml"))


@pytest.fixture(scope="module")
def array_problem():
    return build()


@pytest.fixture(scope="module")
def held_k_problem():
    return build(HeldK)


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
    assert design_space.code_guard == 1.0
    assert kref.resistance(0.7) == pytest.approx(0.21 * 40e3)


@pytest.mark.parametrize("old, new, key", [
    ("k = [0.5, 0.9]", "k = [0.9, 0.5]", "space.k"),
    ("k = [0.5, 0.9]", "k = [0.5]", "space.k"),
    ("k = [0.5, 0.9]", "k = [0.5, 1.0]", "space.k"),
    ("unit_um = [7.0, 12.0]", "unit_um = [7.0, \"12\"]", "space.unit_um"),
    ("cs_um = [6.0, 12.0]\n", "", "space.cs_um"),
    ("array_area_um2 = 15500", "array_area_um2 = 15500\npitch_um = [11, 13]", "space.pitch_um"),
    ("sample_ns = 1200", "sample_ns = 0", "kref.sample_ns"),
    ("code_guard = 1.0", "code_guard = -0.5", "space.code_guard"),
    ("code_guard = 1.0", "code_guard = nan", "space.code_guard"),
    ("code_guard = 1.0\n", "", "space.code_guard"),
])
def test_bad_space_refused(tmp_path, old, new, key):
    with pytest.raises(SizingError) as error:
        space.load(variant(tmp_path, old, new))
    assert f": {key}: " in str(error.value)


def test_candidate_sizing(array_problem):
    sizing = array_problem.candidate(GOOD)
    assert (sizing.unit_w_um, sizing.unit_l_um, sizing.pitch_um, sizing.k) == (9.6, 9.6, 11.4, GOOD_K)
    assert [(b.name, b.w_um, b.l_um) for b in sizing.bridges] == [("Cs", 9.6, 9.6), ("Csr", 9.6, 9.6)]
    assert space.derived(array_problem.space, array_problem.sizing, GOOD, array_problem.limits.corners,
                         array_problem.offset)[0] == sizing
    with pytest.raises(ValueError, match="csr_um"):
        array_problem.candidate({"unit_um": 9.6, "cs_um": 9.6})


# derived k

def highest_codes(array_problem, sizing, k):
    moved = dataclasses.replace(sizing, k=k)
    return {corner.name: screens.offset_span(screens.corner_array(moved, corner), array_problem.sensor, k, corner.vdd,
                                             array_problem.offset).highest.fractional
            for corner in array_problem.limits.corners}


def test_derived_k_is_the_last_step_within_the_guard(array_problem):
    limit = array_problem.full_scale - array_problem.space.code_guard
    for parameters in (GOOD, {"unit_um": 9.7, "cs_um": 6.0, "csr_um": 9.7}, array_problem.start()):
        sizing = array_problem.candidate(parameters)
        assert max(highest_codes(array_problem, sizing, sizing.k).values()) <= limit
        assert max(highest_codes(array_problem, sizing, round(sizing.k + space.K_STEP, 4)).values()) > limit

    # fast_cold, the corner with the smallest LSB, sets k
    above = highest_codes(array_problem, array_problem.candidate(GOOD), round(GOOD_K + space.K_STEP, 4))
    assert above["fast_cold"] > limit >= max(above["typical"], above["slow_hot"])


def test_derived_k_is_the_same_for_a_typical_only_search(array_problem, tmp_path):
    sizing = problem.Evaluator(array_problem, "typical", tmp_path).screen(GOOD)[0]
    assert sizing.k == GOOD_K


def test_derived_k_takes_the_ends_of_its_bounds(array_problem, tmp_path):
    # a 7 um unit overflows even at the low bound, and the overflow row rejects it
    small = {"unit_um": 7.0, "cs_um": 7.0, "csr_um": 7.0}
    sizing, score = problem.Evaluator(array_problem, "all", tmp_path).screen(small)[:2]
    assert sizing.k == array_problem.space.bounds["k"][0]
    assert not score.feasible and score.worst_row == "overflow"
    narrow = dataclasses.replace(array_problem.space, bounds=dict(array_problem.space.bounds, k=(0.5, 0.6)))
    sizing, _ = space.derived(narrow, array_problem.sizing, GOOD, array_problem.limits.corners, array_problem.offset)
    assert sizing.k == 0.6


# area share

def test_unit_and_bridges_are_bounded_by_the_area_share(array_problem):
    high = array_problem.space.bounds["unit_um"][1]
    assert array_problem.space.bounds["cs_um"][1] == array_problem.space.bounds["csr_um"][1] == high
    assert array_problem.space.bounds["k"] == (0.5, 0.9)

    def area(side):
        return problem.array_area_um2(space.sized(array_problem.sizing, {"unit_um": side, "k": 0.7, "cs_um": side,
                                                                          "csr_um": side}))

    assert area(high) <= 15500 < area(round(high + 0.01, 2))
    assert problem.area_bounded(array_problem.space, array_problem.sizing) == array_problem.space


def test_start_snaps_the_committed_unit_to_the_area_bound(array_problem):
    assert array_problem.sizing.unit_w_um == 10.3
    start = array_problem.start()
    assert start == space.start(array_problem.space, array_problem.sizing)
    assert start["unit_um"] == array_problem.space.bounds["unit_um"][1]


# evaluation

def test_committed_sizing_misses_on_area_and_schematic_dnl(array_problem, tmp_path):
    evaluator = problem.Evaluator(array_problem, "all", tmp_path)
    evaluation = evaluator.evaluate([("committed", space.parameters_of(array_problem.sizing))])[0]
    assert evaluation.screened and evaluation.simulator_runs == 0
    assert evaluation.parameters["k"] == array_problem.candidate(space.parameters_of(array_problem.sizing)).k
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


def test_overflow_just_past_full_scale_at_fast_cold(held_k_problem, tmp_path):
    evaluator = problem.Evaluator(held_k_problem, "all", tmp_path)
    fits = evaluator.screen(dict(GOOD, k=0.66))[1]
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
    small = {"unit_um": 7.0, "cs_um": 7.0, "csr_um": 7.0}
    evaluation = problem.Evaluator(array_problem, "all", tmp_path).evaluate(
        [("overflow", small)], simulate_all=True)[0]
    assert evaluation.simulator_runs == 3
    assert evaluation.figures["fast_cold"]["overflow"] > 255


# overflow over the whole offset interval

SEED_41_BEST = {"unit_um": 9.57, "k": 0.66, "cs_um": 9.54, "csr_um": 9.07}


def test_overflow_at_zero_offset_makes_the_candidate_infeasible(held_k_problem, tmp_path):
    # the best worst-corner TPE candidate of seed 41 reads 255.676 at fast_cold with 0 mV
    evaluator = problem.Evaluator(held_k_problem, "all", tmp_path)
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


# writing

def test_written_sizing_holds_the_derived_k(array_problem, tmp_path):
    shown = array_problem.shown(GOOD, array_problem.candidate(GOOD))
    path = tmp_path / "cdc.toml"
    path.write_text(array_problem.write(SIZING.read_text(), shown, "study test"))
    written = sizing_file.load(path)
    assert (written.unit_w_um, written.pitch_um, written.k) == (9.6, 11.4, GOOD_K)
    assert [b.w_um for b in written.bridges] == [9.6, 9.6]
