"""Linearity of the extracted array under mismatch at the two capacitance extremes.

Every sample is one run of the linearity bench on the extracted array, with the
kit's mismatch sections of its corner and a seed of its own, in a run folder of
its own. We reduce each run to the bench's figures and give, per corner, the
worst DNL and INL with the seed that gave each, their mean and their spread.
"""

import csv
import statistics
from dataclasses import dataclass
from pathlib import Path

from . import spice
from .benches import BENCHES, BenchError
from .optimise.records import commit

FOLDER = Path("build/mc")
SPREAD = ("dnl_lsb", "inl_lsb")
CSV_FIGURES = ("dnl_lsb", "inl_lsb", "vy_sum_lsb", "vyr_sum_lsb", "full_scale_lsb", "ranging_gap_lsb",
               "direction_error_lsb")
CSV_FIELDS = ("corner", "sample", "seed", *CSV_FIGURES, "commit")


class MonteCarloError(ValueError):
    pass


@dataclass(frozen=True)
class Sample:
    corner: str
    index: int
    seed: int
    figures: dict


@dataclass(frozen=True)
class Spread:
    worst: float
    worst_seed: int
    mean: float
    sigma: float


@dataclass(frozen=True)
class Summary:
    corner: str
    samples: int
    spreads: dict


def check_counts(samples, workers=None):
    if samples < 1:
        raise MonteCarloError(f"the sample count must be 1 or more, not {samples}")
    if workers is not None and workers < 1:
        raise MonteCarloError(f"the worker count must be 1 or more, not {workers}")


def extremes(limits):
    """The locked corners whose capacitor section is not typical."""
    corners = tuple(corner for corner in limits.corners if corner.cap != "typ")
    if not corners:
        raise MonteCarloError(f"{limits.path} holds no corner at a capacitance extreme")
    return corners


def simulate(sizing, corners, extracted, samples, seed, folder=FOLDER, workers=None):
    """Every sample at every corner on one pool, as lists of samples by corner name.

    `extracted` holds the extracted netlist of each cell that the bench holds.
    Sample i runs with seed + i, so both corners draw the same mismatch.
    """
    check_counts(samples, workers)

    # one deck a sample
    plan, jobs = [], []
    for corner in corners:
        for index in range(samples):
            jobs.append(BENCHES["linearity"].job(sizing, corner, Path(folder) / corner.name / f"sample_{index:03d}",
                                                 extracted, seed=seed + index, mismatch=True))
            plan.append((corner.name, index, seed + index))
    outcomes = spice.run_jobs(jobs, workers, kit=sizing.kit)

    # any failed run fails the whole set
    failed = [(where, outcome) for where, outcome in zip(plan, outcomes) if outcome.failed]
    if failed:
        (name, _, first_seed), outcome = failed[0]
        raise MonteCarloError(f"{len(failed)} of {len(jobs)} mismatch runs failed, the first at {name} "
                              f"with seed {first_seed}: {outcome.error}")

    # figures of every sample
    out = {corner.name: [] for corner in corners}
    for (name, index, sample_seed), outcome in zip(plan, outcomes):
        try:
            figures = BENCHES["linearity"].figures(outcome.figures)
        except BenchError as error:
            raise MonteCarloError(f"{name} with seed {sample_seed}: {error}") from None
        out[name].append(Sample(name, index, sample_seed, figures))

    # Refuse a set in which every sample read the same, since then the mismatch models did not act.
    for name, found in out.items():
        if len(found) > 1 and len({tuple(sorted(s.figures.items())) for s in found}) == 1:
            raise MonteCarloError(f"all {len(found)} samples at {name} gave the same figures, "
                                  f"so the mismatch models did not act")
    return out


def spread(samples, figure):
    """Worst value over the samples with its seed, the first on a tie, and the mean and sample sigma."""
    values = [sample.figures[figure] for sample in samples]
    worst = max(samples, key=lambda sample: sample.figures[figure])
    sigma = statistics.stdev(values) if len(values) > 1 else None
    return Spread(worst.figures[figure], worst.seed, statistics.fmean(values), sigma)


def summarise(samples):
    if not samples:
        raise MonteCarloError("no sample to summarise")
    corners = {sample.corner for sample in samples}
    if len(corners) != 1:
        raise MonteCarloError(f"samples of {len(corners)} corners summarised together")
    return Summary(samples[0].corner, len(samples), {figure: spread(samples, figure) for figure in SPREAD})


def write_csv(path, samples_by_corner):
    """Every sample's figures, one row a sample, over any earlier file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    revision = commit()
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, CSV_FIELDS)
        writer.writeheader()
        for samples in samples_by_corner.values():
            for sample in samples:
                row = {"corner": sample.corner, "sample": sample.index, "seed": sample.seed, "commit": revision}
                row.update({name: f"{sample.figures[name]:.6f}" for name in CSV_FIGURES})
                writer.writerow(row)
    return path


def table(summaries, corners):
    caps = {corner.name: corner.cap for corner in corners}

    def sigma(value):
        return f"{value:7.4f}" if value is not None else f"{'n/a':>7s}"

    lines = [f"{'corner':10s} {'cap':4s} {'samples':>7s} {'DNL':>7s} {'seed':>6s} {'mean':>7s} {'sigma':>7s}"
             f" {'INL':>7s} {'seed':>6s} {'mean':>7s} {'sigma':>7s}"]
    for summary in summaries:
        cells = "".join(f" {s.worst:7.4f} {s.worst_seed:6d} {s.mean:7.4f} {sigma(s.sigma)}"
                        for s in (summary.spreads[figure] for figure in SPREAD))
        lines.append(f"{summary.corner:10s} {caps[summary.corner]:4s} {summary.samples:7d}{cells}")
    lines.append("DNL and INL in LSB; worst over the samples with the seed that gave it, mean and sample sigma")
    return "\n".join(lines)
