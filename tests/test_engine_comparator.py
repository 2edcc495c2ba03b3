"""The comparator's problem: its candidates, its rows and the offset row judged on the mismatch samples."""

from pathlib import Path

import pytest

from kokon_tune import blocks
from kokon_tune import limits as limits_file
from kokon_tune import sizing as sizing_file
from kokon_tune.benches import comparator
from kokon_tune.optimise import block, ranking
from kokon_tune.spice import Job, Outcome, SimulationError

REPO = Path(__file__).resolve().parents[1]
SIZING = REPO / "design" / "cdc.toml"


def make():
    return block.ComparatorProblem(sizing_file.load(SIZING), limits_file.load(REPO / "signoff" / "cdc.limits.toml"),
                                   REPO / "signoff" / "cdc.toml")


def test_start_is_the_committed_sizing():
    chosen = make()
    assert chosen.candidate(chosen.start()).devices == chosen.block.devices


def test_pair_keeps_an_even_count_of_fingers_on_the_grid():
    chosen = make()
    candidate = chosen.candidate(dict(chosen.start(), input_w_um=9.37, input_l_um=1.234, buffer_um=0.77))
    pair = candidate["input_n"]
    assert pair.fingers % 2 == 0 and pair.fingers == 4
    assert pair.w_um == blocks.on_finger_grid(9.37, 4) and pair.l_um == 1.23
    assert candidate["buffer_n"].w_um == candidate["buffer_p"].w_um == 0.77
    assert candidate["nand_n"].w_um == candidate["nand_p"].w_um


def test_rows_are_the_locked_rows_and_the_own_rows_guarded():
    chosen = make()
    rows = {row.name: row for row in chosen.rows()}
    assert list(rows) == ["comparator_offset", "comparator_noise", "comparator_delay", "comparator_trip_change",
                          "comparator_memory", "comparator_current"]
    assert rows["comparator_offset"].limit == pytest.approx(10 * (1 - chosen.space.guards["comparator_offset"]))
    assert rows["comparator_offset"].limit == pytest.approx(5.0)
    assert rows["comparator_noise"].limit == pytest.approx(800 * (1 - chosen.space.guard))
    assert rows["comparator_current"].limit == pytest.approx(8 * (1 - chosen.space.guard))
    assert chosen.samples == 40


def test_a_guard_on_no_row_of_the_problem_fails(tmp_path):
    text = SIZING.read_text().replace("guards = { comparator_offset = 0.5 }", "guards = { comparator_offsett = 0.5 }")
    assert "comparator_offsett" in text
    path = tmp_path / "cdc.toml"
    path.write_text(text)
    with pytest.raises(sizing_file.SizingError, match="comparator_offsett"):
        block.ComparatorProblem(sizing_file.load(path), limits_file.load(REPO / "signoff" / "cdc.limits.toml"),
                                REPO / "signoff" / "cdc.toml")


@pytest.mark.parametrize("share", ["1.0", "-0.1", "true", '"half"'])
def test_a_row_guard_outside_a_share_fails(tmp_path, share):
    text = SIZING.read_text().replace("guards = { comparator_offset = 0.5 }", f"guards = {{ comparator_offset = {share} }}")
    path = tmp_path / "cdc.toml"
    path.write_text(text)
    with pytest.raises(sizing_file.SizingError, match="guards.comparator_offset"):
        block.load_space(path, block.KINDS["comparator"])


def test_jobs_are_the_corners_then_one_sample_a_seed(tmp_path):
    chosen = make()
    corners = chosen.corners("all")
    jobs = chosen.jobs(chosen.block, corners, None, tmp_path, 1)
    assert len(jobs) == len(corners) + 40
    assert [job.folder.name for job in jobs[:3]] == [c.name for c in corners]
    samples = jobs[len(corners):]
    assert all("_mismatch" in job.deck and "filesource" not in job.deck for job in samples)
    assert [f".options seed={seed}" in job.deck for seed, job in enumerate(samples, 1)] == [True] * 40
    assert "filesource" in jobs[0].deck and "_mismatch" not in jobs[0].deck


def corner_values():
    values = {name: 0.0 for name in comparator.names()}
    values.update(vdd_level=3.3, unit_charge=160e-15 * 3.3, supply_charge=0.5e-12)
    values.update({name: 0.2e-3 for name in values if name.startswith("trip_")})
    values.update({name: 1e-9 for name in values if "_delay_" in name})
    trials = comparator.NOISE_TRIALS
    for index, level in enumerate(comparator.NOISE_LEVELS):
        values[f"high_{index}"] = trials if level < 0 else (trials // 2 if level == 0 else 0)
    values["high_3"], values["high_5"] = trials - 3, 3
    return values


def sample_values(offset):
    return {"vdd_level": 3.3, "unit_charge": 160e-15 * 3.3, "trip_large": offset}


def outcomes(offsets, failed=()):
    job = Job("", Path("."), ())
    out = [Outcome(job, figures=corner_values()) for _ in range(3)]
    for index, offset in enumerate(offsets):
        if index in failed:
            out.append(Outcome(job, error=SimulationError(".", "made to fail")))
        else:
            out.append(Outcome(job, figures=sample_values(offset)))
    return out


@pytest.mark.parametrize("offsets", [[1e-3, -6e-3, 2e-3], [-6e-3, 2e-3, 1e-3], [2e-3, 1e-3, 6e-3]])
def test_offset_at_typical_is_the_largest_sample_in_any_order(offsets):
    chosen = make()
    corners = chosen.corners("all")
    figures, _ = chosen.simulated(chosen.block, corners, outcomes(offsets))
    assert figures["typical"]["comparator_offset"] == pytest.approx(6.0)
    assert figures["slow_hot"]["comparator_offset"] == pytest.approx(0.2)


def test_a_failed_sample_leaves_the_offset_out_and_the_candidate_infeasible():
    chosen = make()
    corners = chosen.corners("all")
    figures, objective = chosen.simulated(chosen.block, corners, outcomes([1e-3, 2e-3, 3e-3], failed=(1,)))
    assert "comparator_offset" not in figures["typical"]
    score = ranking.score(figures, chosen.rows(), [c.name for c in corners], objective)
    assert not score.feasible and (score.worst_row, score.worst_corner) == ("comparator_offset", "typical")


@pytest.mark.parametrize("offset, feasible", [(4.99e-3, True), (5.01e-3, False)])
def test_a_sample_just_past_the_guarded_offset_is_infeasible(offset, feasible):
    chosen = make()
    corners = chosen.corners("all")
    figures, objective = chosen.simulated(chosen.block, corners, outcomes([1e-3, offset]))
    score = ranking.score(figures, chosen.rows(), [c.name for c in corners], objective)
    assert score.feasible == feasible
    if not feasible:
        assert score.worst_row == "comparator_offset"


def test_write_puts_every_device_in(tmp_path):
    chosen = make()
    point = dict(chosen.start(), input_w_um=6.0, input_l_um=1.5, tail_um=1.2)
    text = chosen.write(SIZING.read_text(), point, "study test, 1 trials, at commit 0000000")
    path = tmp_path / "cdc.toml"
    path.write_text(text)
    written = blocks.load_comparator(path)
    assert (written["input_n"].w_um, written["input_n"].l_um, written["tail_n"].w_um) == (6.0, 1.5, 1.2)
    assert written.devices == chosen.candidate(point).devices
def test_a_record_of_numpy_figures_is_stored_as_plain_numbers():
    import json

    import numpy as np

    from kokon_tune.optimise import problem, records

    score = ranking.score({"typical": {"comparator_noise": np.float64(500.0)}}, [make().rows()[1]], ["typical"],
                          {"typical": np.float64(-60.0)})
    evaluation = problem.Evaluation({"input_w_um": 10.0}, score, {"typical": {"area": np.float64(60.0)}}, {}, False, 43)
    attributes = records.Record.of(0, evaluation, "main").attributes()
    assert json.loads(json.dumps(attributes))["feasible"] is True
