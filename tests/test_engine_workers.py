"""Many workers on one study, resuming after a kill, and bad input."""

import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import optuna
import pytest
from optuna.trial import TrialState

from kokon_tune.cli import main

REPO = Path(__file__).resolve().parents[1]
SIZING = REPO / "design" / "cdc.toml"
POLLS = 3000


@pytest.fixture(scope="module")
def postgres():
    url = os.environ.get("KOKON_TUNE_POSTGRES")
    if not url:
        pytest.fail("KOKON_TUNE_POSTGRES must name a PostgreSQL server; start one with scripts/postgres")
    return url


def command(storage, study, runs, trials, worker="main", driver="optuna"):
    arguments = [sys.executable, "-m", "kokon_tune.cli", "optimise", "--trials", str(trials), "--seed", "4",
                 "--corners", "typical", "--runs", str(runs), "--study", study, "--quiet", "--workers", "1"]
    if driver == "optuna":
        arguments += ["--sampler", "random", "--batch", "2", "--storage", storage, "--worker", worker]
    else:
        arguments += ["--driver", "nsga2", "--population", "8"]
    return arguments


def study_name(kind, tmp_path):
    # A server outlives a pytest session, and tmp_path's name repeats from one session to the next.
    return f"{kind}-{os.getpid()}-{tmp_path.name}"


def trials_of(storage, study):
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    return optuna.load_study(study_name=study, storage=storage).get_trials(deepcopy=False)


def kill_when(process, ready):
    """SIGKILL the process once ready() holds while it is stopped, checked by count of polls."""
    for _ in range(POLLS):
        if process.poll() is not None:
            pytest.fail("the run ended before it could be killed")

        # Freeze the run before judging it, so that the state we read is the state it dies in;
        # a batch can finish between an unfrozen read and the kill.
        os.kill(process.pid, signal.SIGSTOP)
        try:
            held = ready()
        except Exception:
            held = False
        if held:
            os.kill(process.pid, signal.SIGKILL)
            process.wait()
            return
        os.kill(process.pid, signal.SIGCONT)
        time.sleep(0.01)
    process.kill()
    pytest.fail("the run never reached the kill point")


# many workers

def test_three_workers_share_one_budget(postgres, tmp_path):
    study = study_name("workers", tmp_path)
    processes = [subprocess.Popen(command(postgres, study, tmp_path / "runs", 24, worker=f"w{n}"), cwd=REPO,
                                  stdout=subprocess.DEVNULL, stderr=subprocess.PIPE) for n in range(3)]
    for process in processes:
        assert process.wait() == 0, process.stderr.read().decode()
    trials = trials_of(postgres, study)
    numbers = [t.number for t in trials]
    assert len(trials) == 24
    assert sorted(numbers) == list(range(24))
    assert all(t.state == TrialState.COMPLETE for t in trials)
    assert {t.user_attrs["worker"] for t in trials} <= {"w0", "w1", "w2"}
    assert len((tmp_path / "runs" / "optimise.csv").read_text().splitlines()) == 1 + 3


# resume after a kill

def resume(storage, tmp_path):
    study = study_name("resume", tmp_path)
    arguments = command(storage, study, tmp_path / "runs", 24)
    process = subprocess.Popen(arguments, cwd=REPO, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)

    def ready():
        states = [t.state for t in trials_of(storage, study)]
        return states.count(TrialState.COMPLETE) >= 6 and TrialState.RUNNING in states

    kill_when(process, ready)
    before = trials_of(storage, study)
    kept = {t.number: (t.params, t.value) for t in before if t.state == TrialState.COMPLETE}
    in_flight = {t.number for t in before if t.state == TrialState.RUNNING}
    assert len(kept) >= 6 and in_flight

    subprocess.run(arguments, cwd=REPO, check=True, stdout=subprocess.DEVNULL)
    after = {t.number: t for t in trials_of(storage, study)}
    complete = [t for t in after.values() if t.state == TrialState.COMPLETE]
    assert len(complete) == 24
    assert {n: (after[n].params, after[n].value) for n in kept} == kept
    assert all(after[n].state == TrialState.FAIL for n in in_flight)
    assert len(after) == 24 + len(in_flight)
    print(f"{storage.split(':')[0]}: {len(kept)} completed before the kill, {len(in_flight)} in flight, "
          f"{len(complete)} completed after the restart")


def test_resume_after_a_kill_on_sqlite(tmp_path):
    resume(f"sqlite:///{tmp_path / 'study.sqlite3'}", tmp_path)


def test_resume_after_a_kill_on_postgresql(postgres, tmp_path):
    resume(postgres, tmp_path)


def test_nsga2_resumes_from_its_checkpoint(tmp_path):
    from kokon_tune.optimise.nsga2 import Journal

    study = study_name("nsga2", tmp_path)
    runs = tmp_path / "runs"
    arguments = command(None, study, runs, 32, driver="nsga2")
    journal = runs / f"{study}.nsga2.jsonl"
    process = subprocess.Popen(arguments, cwd=REPO, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)

    def ready():
        done = Journal(journal)
        return len(done.told) >= 8 and len(done.asked) > len(done.told)

    kill_when(process, ready)
    before = Journal(journal)
    kept = {n: r for n, r in before.told.items()}
    in_flight = set(before.asked) - set(before.told)

    subprocess.run(arguments, cwd=REPO, check=True, stdout=subprocess.DEVNULL)
    after = Journal(journal)
    assert len(after.told) == 32
    assert {n: after.told[n] for n in kept} == kept
    assert in_flight <= after.failed
    assert (runs / f"{study}-front.csv").exists()
    print(f"nsga2: {len(kept)} completed before the kill, {len(in_flight)} in flight, "
          f"{len(after.told)} completed after the restart")


# bad input stops before any simulation

def test_unreachable_storage(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(REPO)
    url = "postgresql://kokon@127.0.0.1:1/kokon"
    code = main(["optimise", "--trials", "2", "--seed", "1", "--storage", url, "--study", "unreachable",
                 "--runs", str(tmp_path / "runs"), "--quiet"])
    assert code == 2
    assert url in capsys.readouterr().err
    assert not (REPO / "build" / "optimise" / "unreachable").exists()


def test_bad_space_leaves_the_study_untouched(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(REPO)
    storage = f"sqlite:///{tmp_path / 'study.sqlite3'}"
    options = ["--trials", "2", "--seed", "1", "--corners", "typical", "--sampler", "random", "--storage", storage,
               "--study", "kept", "--runs", str(tmp_path / "runs"), "--quiet"]
    assert main(["optimise", *options]) == 0
    before = [(t.number, t.params, t.value) for t in trials_of(storage, "kept")]
    broken = tmp_path / "cdc.toml"
    broken.write_text(SIZING.read_text().replace("k = [0.5, 0.9]", "k = [0.9, 0.5]"))
    assert main(["--sizing", str(broken), "optimise", *options[:-5], "--trials", "4", *options[-5:]]) == 2
    assert "space.k" in capsys.readouterr().err
    assert [(t.number, t.params, t.value) for t in trials_of(storage, "kept")] == before


def test_unknown_driver(capsys):
    with pytest.raises(SystemExit) as exit:
        main(["optimise", "--driver", "genetic", "--trials", "2", "--seed", "1"])
    assert exit.value.code == 2
    assert "genetic" in capsys.readouterr().err
