"""Trials a minute of the array problem with 1, 2 and 4 workers on one PostgreSQL study.

Each worker is a process of its own with one ngspice at a time, and every
count of workers runs a fresh study with the same trial budget. The figures
are wall time from the first start to the last exit, so process start-up is in
them. This is a benchmark that prints its figures; nothing gates on it.
"""

import argparse
import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
WORKERS = (1, 2, 4)


def run(storage, workers, trials, runs, tag):
    study = f"bench-{tag}-{workers}w"
    command = [sys.executable, "-m", "kokon_tune.cli", "optimise", "--trials", str(trials), "--seed", "1",
               "--sampler", "random", "--storage", storage, "--study", study, "--workers", "1",
               "--runs", str(runs), "--quiet"]
    start = time.monotonic()
    processes = [subprocess.Popen(command + ["--worker", f"w{n}"], cwd=REPO, stdout=subprocess.DEVNULL)
                 for n in range(workers)]
    codes = [process.wait() for process in processes]
    elapsed = time.monotonic() - start
    if any(codes):
        raise SystemExit(f"a worker of {study} exited with {codes}")
    return elapsed


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--trials", type=int, default=96)
    parser.add_argument("--storage", help="a PostgreSQL URL; without it a server is started for the run")
    arguments = parser.parse_args()

    folder = None
    storage = arguments.storage
    if storage is None:
        folder = tempfile.mkdtemp(prefix="kokon-tune-postgres.")
        storage = subprocess.run([REPO / "scripts" / "postgres", "start", folder, "55434"], check=True,
                                 capture_output=True, text=True).stdout.strip()
    tag = f"{os.getpid()}"
    try:
        with tempfile.TemporaryDirectory() as runs:
            elapsed = {w: run(storage, w, arguments.trials, runs, tag) for w in WORKERS}
    finally:
        if folder is not None:
            subprocess.run([REPO / "scripts" / "postgres", "stop", folder], check=True)

    print(f"{arguments.trials} trials of the array problem at all three corners, random sampler, "
          f"{os.cpu_count()} cores")
    print(f"{'workers':>8s} {'seconds':>8s} {'trials/min':>11s} {'ratio':>6s}")
    for workers in WORKERS:
        rate = arguments.trials / elapsed[workers] * 60
        ratio = elapsed[1] / elapsed[workers]
        print(f"{workers:8d} {elapsed[workers]:8.1f} {rate:11.1f} {ratio:6.2f}")


if __name__ == "__main__":
    main()
