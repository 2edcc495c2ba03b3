"""Block problems: the switches and drivers judged on their benches with the worst-corner ranking."""

import csv
from pathlib import Path

import pytest

from kokon_tune import blocks, cli
from kokon_tune import limits as limits_file
from kokon_tune import sizing as sizing_file
from kokon_tune.limits import LimitsError
from kokon_tune.optimise import block, nsga2, problem
from kokon_tune.optimise.records import OptimiseError
from kokon_tune.sizing import SizingError

REPO = Path(__file__).resolve().parents[1]
SIZING = REPO / "design" / "cdc.toml"
CONFIG = REPO / "signoff" / "cdc.toml"


def make(name, sizing_path=SIZING, config=CONFIG):
    return block.BlockProblem(name, sizing_file.load(sizing_path), limits_file.load(REPO / "signoff" / "cdc.limits.toml"),
                              config)


def copy(tmp_path, old, new):
    text = SIZING.read_text()
    assert old in text
    path = tmp_path / "cdc.toml"
    path.write_text(text.replace(old, new))
    return path


def test_start_is_the_committed_sizing():
    for name in ("switches", "drivers"):
        chosen = make(name)
        start = chosen.start()
        assert set(start) == set(chosen.variables)
        assert chosen.candidate(start).devices == chosen.block.devices


def test_vr_switch_follows_the_vx_switch():
    chosen = make("switches")
    point = dict(chosen.start(), vx_n_um=3.0, vx_p_um=6.0, vr_ratio=0.5, inverter_um=0.7)
    candidate = chosen.candidate(point)
    assert (candidate["vr_n"].w_um, candidate["vr_p"].w_um) == (1.5, 3.0)
    assert (candidate["inverter_n"].w_um, candidate["inverter_p"].w_um) == (0.7, 1.4)
    assert candidate["vy_n"].w_um == candidate["vyr_n"].w_um


def test_rows_are_the_own_rows_of_the_bench():
    names = [row.name for row in make("switches").rows()]
    assert names == ["switches_vx_settle", "switches_injection_change", "switches_vr_track", "cxd"]
    drivers = make("drivers").rows()
    assert [(row.name, row.stretch) for row in drivers] == [("drivers_settle", False), ("drivers_settle_1msps", True)]


def test_guard_tightens_binding_rows_only():
    chosen = make("drivers")
    own = {row.name: row for row in chosen.own_rows}
    rows = {row.name: row for row in chosen.rows()}
    assert rows["drivers_settle"].limit == pytest.approx(own["drivers_settle"].limit * (1 - chosen.space.guard))
    assert rows["drivers_settle_1msps"].limit == own["drivers_settle_1msps"].limit
    cxd = {row.name: row for row in make("switches").rows()}["cxd"]
    assert cxd.sense == "min" and cxd.limit == pytest.approx(block.CXD_ROW.limit * (1 + make("switches").space.guard))


def test_a_config_without_the_rows_fails(tmp_path):
    bare = tmp_path / "cdc.toml"
    bare.write_text('include = "signoff/cdc.limits.toml"\n')
    with pytest.raises(LimitsError, match="no row on a figure of the drivers bench"):
        make("drivers", config=bare)


@pytest.mark.parametrize("old, new, message", [
    ("[space.drivers]", "[space.spare]", "space.drivers: missing"),
    ("unit_n_um = [0.5, 4.0]", "unit_n_um = [0.5, 4.0]\nunit_x_um = [1, 2]", "not a variable"),
    ("unit_n_um = [0.5, 4.0]", "unit_n_um = [4.0, 0.5]", "0 < low < high"),
    ("unit_n_um = [0.5, 4.0]", "unit_n_um = [0.2, 4.0]", "least finger"),
    ("unit_n_um = [0.5, 4.0]", "unit_n_um = 0.5", "pair of finite numbers"),
    ("[space.drivers]\nguard = 0.2", "[space.drivers]\nguard = 1.0", "share from 0 up to 1"),
    ("[space.drivers]\nguard = 0.2", "[space.drivers]", "share from 0 up to 1"),
])
def test_bad_block_spaces_fail(tmp_path, old, new, message):
    with pytest.raises(SizingError, match=message):
        make("drivers", copy(tmp_path, old, new))


def test_write_puts_the_candidate_in_and_marks_it_once(tmp_path):
    path = tmp_path / "cdc.toml"
    path.write_text(SIZING.read_text())
    chosen = make("drivers", path)
    point = dict(chosen.start(), unit_n_um=0.75, unit_p_um=1.3)
    path.write_text(chosen.write(path.read_text(), point, "study one"))
    path.write_text(chosen.write(path.read_text(), point, "study two"))
    text = path.read_text()
    above = text.split("[drivers.devices]")[0].splitlines()
    assert above[-1] == "# Sized by kokon-tune optimise --write: study two"
    assert "study one" not in text
    drivers = blocks.load_drivers(path, sizing_file.load(path))
    assert (drivers["unit_n"].w_um, drivers["unit_p"].w_um) == (0.75, 1.3)
    assert blocks.load_switches(path).devices == blocks.load_switches(SIZING).devices


def test_a_failed_bench_makes_the_candidate_infeasible(tmp_path, monkeypatch):
    chosen = make("drivers")
    monkeypatch.setattr(block.netlist, "render", lambda cell, sizing, **candidate: "* no cell here\n")
    evaluation = problem.Evaluator(chosen, "typical", tmp_path).evaluate([("broken", chosen.start())])[0]
    assert not evaluation.score.feasible and not evaluation.screened
    assert evaluation.score.worst_row == "drivers_settle"


def test_committed_drivers_at_typical(tmp_path):
    chosen = make("drivers")
    evaluation = problem.Evaluator(chosen, "typical", tmp_path).evaluate([("committed", chosen.start())])[0]
    assert evaluation.simulator_runs == 1
    assert evaluation.score.feasible
    assert evaluation.objective["typical"] == pytest.approx(-chosen.block.gate_area_um2)


def test_nsga2_runs_the_array_only():
    with pytest.raises(OptimiseError, match="runs the array problem"):
        nsga2.optimise(make("drivers"), 4, 1)


def test_optimise_writes_the_best_and_names_the_problem(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(REPO)
    sizing = tmp_path / "cdc.toml"
    sizing.write_text(SIZING.read_text())
    status = cli.main(["--sizing", str(sizing), "optimise", "--problem", "drivers", "--trials", "2", "--seed", "1",
                       "--batch", "2", "--runs", str(tmp_path / "runs"), "--quiet", "--write"])
    out = capsys.readouterr().out
    assert status == 0, out
    assert "of the drivers problem" in out and "wrote the best candidate" in out
    rows = list(csv.DictReader((tmp_path / "runs" / "optimise.csv").open()))
    assert [r["problem"] for r in rows] == ["drivers"]
    assert rows[0]["study"] == "drivers-tpe-all-seed1-trials2"
    written = blocks.load_drivers(sizing, sizing_file.load(sizing))
    best = dict(pair.split("=") for pair in rows[0]["candidate"].split())
    assert written["unit_n"].w_um == pytest.approx(float(best["unit_n_um"]))
    assert "# Sized by kokon-tune optimise --write: study drivers-tpe-all-seed1-trials2, 2 trials" in sizing.read_text()


def test_a_figure_just_past_the_guarded_limit_is_infeasible():
    from kokon_tune.optimise import ranking

    chosen = make("drivers")
    rows = chosen.rows()
    bar = next(row.limit for row in rows if row.name == "drivers_settle")
    corners = [c.name for c in chosen.corners("all")]

    def score(worst):
        figures = {c: {"drivers_settle": 0.01, "drivers_settle_1msps": 0.1} for c in corners}
        figures["slow_hot"]["drivers_settle"] = worst
        return ranking.score(figures, rows, corners, {c: -80.0 for c in corners})

    assert score(bar * 0.999).feasible
    past = score(bar * 1.001)
    assert not past.feasible and (past.worst_row, past.worst_corner) == ("drivers_settle", "slow_hot")


def infeasible_run(tmp_path, monkeypatch):
    """A sizing file's copy, the drivers problem and a fake search whose best misses drivers_settle."""
    from kokon_tune.optimise import driver, ranking
    from kokon_tune.optimise.problem import Evaluation
    from kokon_tune.optimise.records import Record, Run

    monkeypatch.chdir(REPO)
    sizing = tmp_path / "cdc.toml"
    sizing.write_text(SIZING.read_text())
    chosen = make("drivers", sizing)
    corners = [c.name for c in chosen.corners("all")]
    figures = {c: {"drivers_settle": 0.1, "drivers_settle_1msps": 0.1, "area": 30.0} for c in corners}
    figures["slow_hot"]["drivers_settle"] = 0.3
    score = ranking.score(figures, chosen.rows(), corners, {c: -30.0 for c in corners})
    parameters = {name: value * 1.5 for name, value in chosen.start().items()}
    final = Evaluation(parameters, score, figures, {c: -30.0 for c in corners}, False, 3)
    record = Record(0, parameters, False, score.margin, score.worst_row, score.worst_corner, -30.0,
                    "typical", 30.0, 3, False, "main")

    def fake(*arguments, **keywords):
        return Run("fake", "optuna", "tpe", "all", 1, "main", [record], final, "drivers")

    monkeypatch.setattr(driver, "optimise", fake)
    return sizing


def test_write_best_writes_an_infeasible_best_and_names_its_worst_row(tmp_path, monkeypatch, capsys):
    sizing = infeasible_run(tmp_path, monkeypatch)
    status = cli.main(["--sizing", str(sizing), "optimise", "--problem", "drivers", "--trials", "1", "--seed", "1",
                       "--runs", str(tmp_path / "runs"), "--quiet", "--write-best"])
    assert status == 0
    assert "though it is infeasible" in capsys.readouterr().out
    text = sizing.read_text()
    assert text != SIZING.read_text()
    assert "--write-best: study fake" in text and "infeasible: worst row drivers_settle at slow_hot" in text


def test_an_infeasible_best_is_not_written(tmp_path, monkeypatch, capsys):
    sizing = infeasible_run(tmp_path, monkeypatch)
    status = cli.main(["--sizing", str(sizing), "optimise", "--problem", "drivers", "--trials", "1", "--seed", "1",
                       "--runs", str(tmp_path / "runs"), "--quiet", "--write"])
    assert status == 1
    assert "not written" in capsys.readouterr().out
    assert sizing.read_text() == SIZING.read_text()
