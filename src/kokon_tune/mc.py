"""Linearity of the extracted array and offset of the extracted comparator under mismatch.

Every sample is one run of a bench on extracted cells, with the kit's mismatch
sections of its corner and a seed of its own, in a run folder of its own. The
linearity bench runs at the two capacitance extremes and the comparator
bench's sample form at typical. We reduce each run to the bench's figures and
give the worst of each figure with the seed that gave it, its mean and its
spread.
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

# the comparator's offset at typical, worst by magnitude
COMPARATOR_CORNER = "typical"
COMPARATOR_FOLDER = FOLDER / "comparator"
OFFSETS = ("offset_abs_mv", "trip_large_mv")
COMPARATOR_FIGURES = (*OFFSETS, "search_at_reach")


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
    found = _reduce(sizing, plan, jobs, BENCHES["linearity"].figures, "mismatch", workers)
    out = {corner.name: [sample for sample in found if sample.corner == corner.name] for corner in corners}
    for name, samples_at in out.items():
        _refuse_alike(samples_at, f"samples at {name}")
    return out


def _reduce(sizing, plan, jobs, figures, what, workers):
    """Run every job of `plan`, (corner, index, seed) each; any failed run or unreadable figure fails the set."""
    outcomes = spice.run_jobs(jobs, workers, kit=sizing.kit)
    failed = [(where, outcome) for where, outcome in zip(plan, outcomes) if outcome.failed]
    if failed:
        (name, _, first_seed), outcome = failed[0]
        raise MonteCarloError(f"{len(failed)} of {len(jobs)} {what} runs failed, the first at {name} "
                              f"with seed {first_seed}: {outcome.error}")
    out = []
    for (name, index, sample_seed), outcome in zip(plan, outcomes):
        try:
            out.append(Sample(name, index, sample_seed, figures(outcome.figures)))
        except BenchError as error:
            raise MonteCarloError(f"{what} at {name} with seed {sample_seed}: {error}") from None
    return out


def _refuse_alike(samples, what):
    """Refuse a set in which every sample read the same, since then the mismatch models did not act."""
    if len(samples) > 1 and len({tuple(sorted(s.figures.items())) for s in samples}) == 1:
        raise MonteCarloError(f"all {len(samples)} {what} gave the same figures, so the mismatch models did not act")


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


def write_csv(path, samples_by_corner, figures=CSV_FIGURES):
    """Every sample's figures, one row a sample, over any earlier file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    revision = commit()
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, ("corner", "sample", "seed", *figures, "commit"))
        writer.writeheader()
        for samples in samples_by_corner.values():
            for sample in samples:
                row = {"corner": sample.corner, "sample": sample.index, "seed": sample.seed, "commit": revision}
                row.update({name: f"{sample.figures[name]:.6f}" for name in figures})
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


# the comparator's offset

def comparator_job(sizing, corner, folder, cell, seed):
    """The comparator bench's sample form on `cell`, one mismatch sample: its search, no noise trials."""
    bench = BENCHES["comparator"]
    deck = bench.render(sizing, corner, seed=seed, mismatch=True, trials=False)
    return spice.Job(deck, Path(folder), bench.sample_names, {"comparator.spice": cell})


def simulate_comparator(sizing, corner, cell, samples, seed, folder=COMPARATOR_FOLDER, workers=None):
    """Every sample of the comparator at one corner on the netlist `cell`, sample i with seed + i."""
    check_counts(samples, workers)
    plan = [(corner.name, index, seed + index) for index in range(samples)]
    jobs = [comparator_job(sizing, corner, Path(folder) / f"sample_{index:03d}", cell, sample_seed)
            for _, index, sample_seed in plan]
    out = _reduce(sizing, plan, jobs, BENCHES["comparator"].sample_figures, "comparator", workers)
    _refuse_alike(out, "comparator samples")
    return out


def largest(samples, figure):
    """The value of largest magnitude over the samples with its seed, the first on a tie, and the mean and sigma."""
    if not samples:
        raise MonteCarloError("no sample to summarise")
    values = [sample.figures[figure] for sample in samples]
    worst = max(samples, key=lambda sample: abs(sample.figures[figure]))
    sigma = statistics.stdev(values) if len(values) > 1 else None
    return Spread(worst.figures[figure], worst.seed, statistics.fmean(values), sigma)


def offset_table(samples, row):
    """Each offset figure's largest magnitude with its seed, mean and sigma, and whether all lie inside the row."""
    figure = row.figure.split(".")[-1]
    spreads = {name: largest(samples, name) for name in OFFSETS}
    if figure not in spreads:
        raise MonteCarloError(f"{row.name} judges {row.figure}, which the comparator samples do not give")
    outside = [sample for sample in samples if abs(sample.figures[figure]) > row.limit]

    def sigma(value):
        return f"{value:8.3f}" if value is not None else f"{'n/a':>8s}"

    lines = [f"{'figure':14s} {'samples':>7s} {'largest':>8s} {'seed':>6s} {'mean':>8s} {'sigma':>8s}"]
    for name, spread in spreads.items():
        lines.append(f"{name:14s} {len(samples):7d} {spread.worst:8.3f} {spread.worst_seed:6d} {spread.mean:8.3f} "
                     f"{sigma(spread.sigma)}")
    lines.append("in mV; the largest magnitude over the samples with the seed that gave it, mean and sample sigma")
    if outside:
        lines.append(f"FAIL {row.name}: {len(outside)} of {len(samples)} samples lie outside {row.limit:g} {row.unit}, "
                     f"the largest {spreads[figure].worst:.3f} {row.unit} with seed {spreads[figure].worst_seed}")
    else:
        lines.append(f"{row.name}: every sample lies inside {row.limit:g} {row.unit}")
    return "\n".join(lines), not outside
