"""The Optuna driver on the array problem, with small budgets."""

import csv
import dataclasses
import re
import subprocess
from pathlib import Path

import optuna
import pytest
from optuna.samplers._tpe.sampler import _split_trials

from kokon_tune import limits as limits_file
from kokon_tune import sizing as sizing_file
from kokon_tune.cli import main
from kokon_tune.limits import Row
from kokon_tune.optimise import block, driver, problem, records, space

REPO = Path(__file__).resolve().parents[1]
SIZING = REPO / "design" / "cdc.toml"


@pytest.fixture(scope="module")
def array_problem():
    design_space, kref = space.load(SIZING)
    return problem.Problem(sizing_file.load(SIZING), design_space, kref,
                           limits_file.load(REPO / "signoff" / "cdc.limits.toml"))


def search(array_problem, tmp_path, study, **options):
    settings = dict(trials=8, seed=3, corners="typical", sampler="random", batch=4)
    settings.update(options)
    return driver.optimise(array_problem, storage=f"sqlite:///{tmp_path / 'study.sqlite3'}", study=study,
                           runs=tmp_path / "runs", build=tmp_path / "build", progress=False, **settings)


def test_budget_is_a_count_and_every_run_is_recorded(array_problem, tmp_path):
    run = search(array_problem, tmp_path, "first")
    assert [r.number for r in run.records] == list(range(8))
    assert run.simulator_runs[-1] == sum(r.simulator_runs for r in run.records)
    assert list(run.final.figures) == ["typical", "slow_hot", "fast_cold"]
    rows = list(csv.DictReader((tmp_path / "runs" / "optimise.csv").open()))
    assert len(rows) == 1
    assert (rows[0]["trials"], rows[0]["seed"], rows[0]["corners"]) == ("8", "3", "typical")
    assert f"k={run.final.parameters['k']:.4g}" in rows[0]["candidate"].split()
    assert int(rows[0]["simulator_runs"]) == run.simulator_runs[-1]


def test_same_seed_gives_the_same_search(array_problem, tmp_path):
    one = search(array_problem, tmp_path, "one", trials=6, batch=3)
    two = search(array_problem, tmp_path, "two", trials=6, batch=3)
    assert [r.parameters for r in one.records] == [r.parameters for r in two.records]


def test_finished_study_runs_nothing_more(array_problem, tmp_path):
    first = search(array_problem, tmp_path, "taken", trials=3, batch=2)
    again = search(array_problem, tmp_path, "taken", trials=3, batch=2)
    assert [r.parameters for r in again.records] == [r.parameters for r in first.records]


def test_study_with_other_settings_is_refused(array_problem, tmp_path):
    search(array_problem, tmp_path, "settings", trials=2, batch=1)
    with pytest.raises(driver.OptimiseError, match="was started with"):
        search(array_problem, tmp_path, "settings", trials=2, batch=1, corners="all")


def test_bad_settings_refused(array_problem, tmp_path):
    with pytest.raises(driver.OptimiseError, match="sampler"):
        search(array_problem, tmp_path, "a", sampler="grid")
    with pytest.raises(driver.OptimiseError, match="corners"):
        search(array_problem, tmp_path, "b", corners="fast")
    with pytest.raises(driver.OptimiseError, match="counts"):
        search(array_problem, tmp_path, "c", trials=0)


def test_first_feasible_counts_runs_up_to_it(array_problem, tmp_path):
    run = search(array_problem, tmp_path, "first_feasible")
    feasible = [i for i, r in enumerate(run.records) if r.feasible]
    expected = run.simulator_runs[feasible[0]] if feasible else None
    assert run.first_feasible_runs == expected


def test_command_prints_the_best_candidate_at_every_corner(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(REPO)
    code = main(["optimise", "--trials", "4", "--seed", "1", "--sampler", "random", "--runs",
                 str(tmp_path / "runs"), "--quiet"])
    assert code == 0
    out = capsys.readouterr().out
    for text in ("best candidate at every corner", "typical", "slow_hot", "fast_cold", "worst row", "candidate:"):
        assert text in out
    candidate = next(line for line in out.splitlines() if line.startswith("candidate:"))
    assert re.fullmatch(r"candidate: unit_um [\d.]+, k 0\.\d+, cs_um [\d.]+, csr_um [\d.]+", candidate)


def test_sqlite_study_in_a_new_folder(array_problem, tmp_path):
    run = driver.optimise(array_problem, 1, 3, "typical", "random", f"sqlite:///{tmp_path / 'new' / 'deep' / 's.sqlite3'}",
                          "fresh", 1, runs=tmp_path / "runs", build=tmp_path / "build", progress=False)
    assert len(run.records) == 1


# the first trial and the seed 43 search

def test_every_search_starts_from_the_committed_point(array_problem, tmp_path):
    start = space.start(array_problem.space, array_problem.sizing)
    for sampler in ("tpe", "random"):
        run = search(array_problem, tmp_path, f"start_{sampler}", trials=2, batch=2, sampler=sampler)
        assert run.records[0].parameters == pytest.approx(start)


def test_worst_corner_tpe_with_seed_43_finds_a_feasible_candidate(array_problem, tmp_path):
    # before it started from the committed point, all 120 trials of this search were rejected by the screens
    run = search(array_problem, tmp_path, "seed_43", trials=120, seed=43, corners="all", sampler="tpe")
    assert run.first_feasible is not None


# refused settings

def test_zero_workers_refused_before_anything_runs(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(REPO)
    runs = tmp_path / "runs"
    for driver_name in ("optuna", "nsga2"):
        code = main(["optimise", "--driver", driver_name, "--trials", "20", "--seed", "1", "--workers", "0",
                     "--runs", str(runs), "--quiet"])
        assert code == 2
        assert "workers" in capsys.readouterr().err
    assert main(["study", "--trials", "20", "--seeds", "1", "--workers", "0", "--runs", str(runs)]) == 2
    assert not (runs / "optimise.csv").exists()


def test_sqlite_url_without_a_path_is_one_clear_line(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    for url in ("sqlite:///", "sqlite:////"):
        code = main(["--sizing", str(SIZING), "optimise", "--trials", "2", "--seed", "1", "--storage", url,
                     "--limits", str(REPO / "signoff" / "cdc.limits.toml"), "--runs", str(tmp_path / "runs"),
                     "--quiet"])
        error = capsys.readouterr().err
        assert code == 2
        assert error.count("\n") == 1 and "Traceback" not in error and "sqlite" in error
    assert not list(tmp_path.iterdir())


def test_commit_is_dirty_for_changes_outside_the_ledgers(tmp_path):
    def git(*arguments):
        subprocess.run(["git", *arguments], cwd=tmp_path, check=True, capture_output=True)

    git("init", "-q")
    (tmp_path / "runs").mkdir()
    (tmp_path / "runs" / "optimise.csv").write_text("study\n")
    (tmp_path / "design.toml").write_text("k = 0.7\n")
    git("add", ".")
    git("-c", "user.name=ci", "-c", "user.email=ci@localhost", "commit", "-q", "-m", "first")
    head = records.commit(tmp_path)
    assert head != "none" and not head.endswith("-dirty")
    (tmp_path / "runs" / "optimise.csv").write_text("study\nanother\n")
    assert records.commit(tmp_path) == head
    (tmp_path / "design.toml").write_text("k = 0.6\n")
    assert records.commit(tmp_path) == f"{head}-dirty"
    assert records.commit(tmp_path / "absent") == "none"


# a block-like problem with no simulator: its objective is an area negated, far below -1

@dataclasses.dataclass(frozen=True)
class AreaSpace:
    bounds: dict
    guard: float


class AreaProblem:
    """Width x in [0.5, 4]: feasible from x = 2 on, and the area grows with x, so the best is x = 2."""

    name = "area"
    variables = {"x": 0.01}
    objective_label = "gate area"

    def __init__(self, guard=0.0, sizing_path=SIZING):
        self.space = AreaSpace({"x": (0.5, 4.0)}, guard)
        self.limits = limits_file.load(REPO / "signoff" / "cdc.limits.toml")
        self.sizing = sizing_file.load(sizing_path)

    bench = "strength = x"

    def rows(self):
        return [block.guarded(Row("strength", "area.strength", 2.0, "min", "", False, 0), self.space.guard)]

    def bench_text(self):
        return self.bench

    def corners(self, which):
        return problem.corners_of(self.limits, which)

    def start(self):
        return {"x": 0.5}

    def candidate(self, parameters):
        return parameters["x"]

    def shown(self, parameters, x):
        return parameters

    def screen(self, x, corners):
        return None, None, None

    def jobs(self, x, corners, context, folder, seed):
        return []

    def simulated(self, x, corners, outcomes):
        return ({c.name: {"strength": x, "area": 10 * x} for c in corners},
                {c.name: -10 * x for c in corners})


def test_tpe_keeps_feasible_trials_ahead_of_infeasible_ones(tmp_path):
    chosen = AreaProblem()
    run = driver.optimise(chosen, 40, 5, "all", "tpe", f"sqlite:///{tmp_path / 's.sqlite3'}", "area", 4,
                          runs=tmp_path / "runs", build=tmp_path / "build", progress=False)
    study = optuna.load_study(study_name="area", storage=f"sqlite:///{tmp_path / 's.sqlite3'}")
    trials = study.get_trials(deepcopy=False)
    feasible = {t.number for t in trials if t.params["x"] >= 2.0}
    assert feasible and len(feasible) < len(trials)
    good, _ = _split_trials(study, trials, len(feasible))
    assert {t.number for t in good} == feasible
    assert run.final.score.feasible and run.final.parameters["x"] == min(t.params["x"] for t in trials
                                                                          if t.number in feasible)


# a study is tied to its problem

def test_resume_with_another_guard_is_refused(tmp_path):
    url = f"sqlite:///{tmp_path / 's.sqlite3'}"
    settings = dict(trials=2, seed=1, corners="all", sampler="random", storage=url, study="guarded", batch=1,
                    runs=tmp_path / "runs", build=tmp_path / "build", progress=False)
    driver.optimise(AreaProblem(guard=0.2), **settings)
    assert len(driver.optimise(AreaProblem(guard=0.2), **settings).records) == 2
    with pytest.raises(driver.OptimiseError, match="another problem: its rows, space changed") as error:
        driver.optimise(AreaProblem(guard=0.1), **settings)
    assert "\n" not in str(error.value)


def test_resume_with_another_sizing_is_refused(tmp_path):
    url = f"sqlite:///{tmp_path / 's.sqlite3'}"
    settings = dict(trials=2, seed=1, corners="all", sampler="random", storage=url, study="sized", batch=1,
                    runs=tmp_path / "runs", build=tmp_path / "build", progress=False)
    driver.optimise(AreaProblem(), **settings)
    changed = tmp_path / "cdc.toml"
    changed.write_text(SIZING.read_text().replace("k = 0.70", "k = 0.69"))
    with pytest.raises(driver.OptimiseError, match="its sizing changed"):
        driver.optimise(AreaProblem(sizing_path=changed), **settings)
    commented = tmp_path / "commented.toml"
    commented.write_text("# a comment changes no size\n" + SIZING.read_text())
    assert len(driver.optimise(AreaProblem(sizing_path=commented), **settings).records) == 2


def test_resume_with_another_bench_is_refused(tmp_path):
    url = f"sqlite:///{tmp_path / 's.sqlite3'}"
    settings = dict(trials=2, seed=1, corners="all", sampler="random", storage=url, study="benched", batch=1,
                    runs=tmp_path / "runs", build=tmp_path / "build", progress=False)
    driver.optimise(AreaProblem(), **settings)
    changed = AreaProblem()
    changed.bench = "strength = 2 x"
    with pytest.raises(driver.OptimiseError, match="its bench changed"):
        driver.optimise(changed, **settings)


def test_block_bench_text_follows_the_deck_and_the_reader(monkeypatch):
    from kokon_tune.benches import switches

    monkeypatch.chdir(REPO)
    sizing = sizing_file.load("design/cdc.toml")
    switches_problem = block.BlockProblem("switches", sizing, limits_file.load("signoff/cdc.limits.toml"),
                                          REPO / "signoff" / "cdc.toml")
    text = switches_problem.bench_text()
    assert "Xswitches_steady" in text and "def figures(values):" in text
    assert switches_problem.bench_text() == text
    switches_problem.decks.clear()
    monkeypatch.setattr(switches, "KREF_OHM", 2 * switches.KREF_OHM)
    assert switches_problem.bench_text() != text


def test_study_without_a_fingerprint_is_refused(tmp_path):
    url = f"sqlite:///{tmp_path / 's.sqlite3'}"
    settings = dict(trials=2, seed=1, corners="all", sampler="random", storage=url, study="old", batch=1,
                    runs=tmp_path / "runs", build=tmp_path / "build", progress=False)
    driver.optimise(AreaProblem(), **settings)
    study = optuna.load_study(study_name="old", storage=url)
    study._storage.set_study_user_attr(study._study_id, "problem", None)
    with pytest.raises(driver.OptimiseError, match="another problem"):
        driver.optimise(AreaProblem(), **settings)


def test_fingerprint_follows_the_limits_and_the_corners(tmp_path):
    base = records.fingerprint(AreaProblem())
    assert base == records.fingerprint(AreaProblem())
    text = (REPO / "signoff" / "cdc.limits.toml").read_text()
    for old, new, part in (("max = 10\n", "max = 9\n", "limits"), ("temp = 27", "temp = 25", "corners")):
        assert old in text
        path = tmp_path / f"{part}.toml"
        path.write_text(text.replace(old, new, 1))
        chosen = AreaProblem()
        chosen.limits = limits_file.load(path)
        changed = records.fingerprint(chosen)
        assert [name for name in base if base[name] != changed[name]] == [part]
