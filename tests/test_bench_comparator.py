"""Figures of the comparator bench from what its deck prints, its Gaussian fit and its waveforms."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kokon_tune import limits, netlist, spice
from kokon_tune import sizing as sizing_file
from kokon_tune.benches import BENCHES, BenchError
from kokon_tune.benches import comparator

REPO = Path(__file__).resolve().parents[1]
SIZING = REPO / "design" / "cdc.toml"

# one sixteenth of a 160 fF unit charged to 3.3 V
UNIT_CHARGE = 160e-15 * 3.3
LSB_CHARGE = UNIT_CHARGE / 16

# a grid of nine levels for the fit's own cases
GRID = (-2e-3, -1e-3, -0.5e-3, -0.25e-3, 0.0, 0.25e-3, 0.5e-3, 1e-3, 2e-3)


def expected_highs(mean, sigma, trials=comparator.NOISE_TRIALS):
    return [round(trials * 0.5 * math.erfc((level - mean) / sigma / math.sqrt(2))) for level in comparator.NOISE_LEVELS]


def values(**changes):
    out = {name: 0.0 for name in comparator.names()}
    out.update(vdd_level=3.3, unit_charge=UNIT_CHARGE, trip_small=1e-3, trip_large=-2e-3)
    out.update({name: 1e-9 for name in out if "_delay_" in name})
    out.update({f"high_{index}": count for index, count in enumerate(expected_highs(0.0, 0.5e-3))})
    out.update(changes)
    return out


# Gaussian fit

def test_fit_recovers_a_known_sigma_from_exact_shares():
    counts = expected_highs(0.1e-3, 0.4e-3, trials=100000)
    mean, sigma = comparator.fit_gaussian(comparator.NOISE_LEVELS, counts, 100000)
    assert mean == pytest.approx(0.1e-3, abs=2e-6)
    assert sigma == pytest.approx(0.4e-3, rel=0.005)


def test_fit_recovers_a_known_sigma_from_drawn_decisions():
    # as many decisions a level as the bench draws, from a fixed seed
    generator = np.random.default_rng(7)
    levels = np.array(comparator.NOISE_LEVELS)
    estimates = []
    for _ in range(200):
        noise = generator.normal(0.0, 0.6e-3, (comparator.NOISE_TRIALS, len(levels)))
        highs = np.sum(levels + noise < 0, axis=0)
        estimates.append(comparator.fit_gaussian(levels, highs, comparator.NOISE_TRIALS)[1])
    assert np.mean(estimates) == pytest.approx(0.6e-3, rel=0.05)
    assert np.std(estimates) < 0.2 * 0.6e-3


def test_fit_with_two_mixed_levels_gives_a_small_sigma():
    counts = [30, 30, 30, 29, 15, 1, 0, 0, 0]
    mean, sigma = comparator.fit_gaussian(GRID, counts, 30)
    assert abs(mean) < 1e-5 and 0.05e-3 < sigma < 0.25e-3


@pytest.mark.parametrize("counts, trials, message", [
    ([0] * 9, 30, "same decision"),
    ([30] * 9, 30, "same decision"),
    ([0, 0, 0, 5, 15, 25, 30, 30, 30], 30, "wrong way"),
    ([30, 30, 30, 31, 15, 0, 0, 0, 0], 30, "whole numbers"),
    ([30, 30, 30, 30, 14.5, 0, 0, 0, 0], 30, "whole numbers"),
    ([30, 30, 30, -1, 15, 0, 0, 0, 0], 30, "whole numbers"),
    ([30, 15, 0], 30, "each of"),
], ids=["all-low", "all-high", "rising", "over-trials", "fraction", "negative", "short"])
def test_fit_refuses_counts_that_fix_no_sigma(counts, trials, message):
    with pytest.raises(BenchError, match=message):
        comparator.fit_gaussian(GRID, counts, trials)


@pytest.mark.parametrize("counts", [[30, 30, 30, 30, 30, 0, 0, 0, 0], [30, 30, 30, 30, 15, 0, 0, 0, 0]],
                         ids=["step", "one-mixed-level"])
def test_fit_refuses_a_step_with_no_spread(counts):
    # noise far below the levels' spacing leaves the sigma unknown, not zero
    with pytest.raises(BenchError, match="no spread"):
        comparator.fit_gaussian(GRID, counts, 30)


# figures

def test_figures_by_hand():
    result = comparator.figures(values())
    assert result["offset_abs_mv"] == pytest.approx(2.0)
    assert result["trip_small_mv"] == pytest.approx(1.0) and result["trip_large_mv"] == pytest.approx(-2.0)

    # -2 mV on 9.4 pF against +1 mV on 5.7 pF is 24.5 fC, against an LSB of 33 fC
    assert result["trip_change_lsb"] == pytest.approx((2e-3 * 9.4e-12 + 1e-3 * 5.7e-12) / LSB_CHARGE)
    assert result["trip_change_lsb"] == pytest.approx(0.7424, abs=1e-3)
    assert result["lsb_mv"] == pytest.approx(LSB_CHARGE / 9.4e-12 * 1e3)
    assert result["delay_ns"] == pytest.approx(1.0)
    counts = [out for name, out in sorted(values().items()) if name.startswith("high_")]
    assert result["noise_uv"] == pytest.approx(
        comparator.fit_gaussian(comparator.NOISE_LEVELS, counts, comparator.NOISE_TRIALS)[1] * 1e6)
    assert result["noise_uv"] == pytest.approx(500, rel=0.2)
    assert result["search_at_reach"] == 0


def test_trips_of_one_sign_on_both_loads_partly_cancel():
    result = comparator.figures(values(trip_small=1e-3, trip_large=1e-3))
    assert result["trip_change_lsb"] == pytest.approx((9.4e-12 - 5.7e-12) * 1e-3 / LSB_CHARGE)


@pytest.mark.parametrize("small, large", [(3e-3, -1e-3), (-1e-3, 3e-3), (-3e-3, 1e-3), (1e-3, -3e-3)])
def test_offset_is_the_larger_trip_either_way(small, large):
    assert comparator.figures(values(trip_small=small, trip_large=large))["offset_abs_mv"] == pytest.approx(3.0)


@pytest.mark.parametrize("name", ["outp_delay_above", "outn_delay_above", "outp_delay_below", "outn_delay_below"])
def test_delay_is_the_latest_output_of_either_trial(name):
    assert comparator.figures(values(**{name: 2.5e-9}))["delay_ns"] == pytest.approx(2.5)


def test_an_output_that_moves_before_the_clock_fails():
    with pytest.raises(BenchError, match="before the clock"):
        comparator.figures(values(outp_delay_below=-1e-10))


def test_no_unit_charge_fails():
    with pytest.raises(BenchError, match="no LSB"):
        comparator.figures(values(unit_charge=0.0))


def test_a_search_that_runs_to_its_reach_is_flagged():
    reach = 2 * comparator.FIRST_STEP * (1 - 2 ** -comparator.SEARCH_STEPS)
    result = comparator.figures(values(trip_large=-reach))
    assert result["search_at_reach"] == 1 and result["offset_abs_mv"] == pytest.approx(reach * 1e3)


def test_figures_without_trials_leave_the_noise_out():
    reduced = {name: value for name, value in values().items() if name in comparator.names(False)}
    result = comparator.figures(reduced, trials=False)
    assert "noise_uv" not in result and result["offset_abs_mv"] == pytest.approx(2.0)
    assert set(comparator.names(False)) < set(comparator.names())


# figures against the rows

def row(name):
    config = REPO / "signoff" / "cdc.toml"
    locked = limits.load(REPO / "signoff" / "cdc.limits.toml")
    rows = {r.name: r for r in (*locked.rows, *limits.own_rows(config, "comparator"))}
    return rows[name]


@pytest.mark.parametrize("name, figure, changes, inside", [
    ("comparator_offset", "offset_abs_mv", {"trip_large": -9.99e-3}, True),
    ("comparator_offset", "offset_abs_mv", {"trip_large": -10.01e-3}, False),
    ("comparator_trip_change", "trip_change_lsb", {"trip_small": 0.0, "trip_large": 0.499 * LSB_CHARGE / 9.4e-12},
     True),
    ("comparator_trip_change", "trip_change_lsb", {"trip_small": 0.0, "trip_large": 0.501 * LSB_CHARGE / 9.4e-12},
     False),
    ("comparator_delay", "delay_ns", {"outn_delay_below": 29.9e-9}, True),
    ("comparator_delay", "delay_ns", {"outn_delay_below": 30.1e-9}, False),
], ids=["offset-in", "offset-out", "trip-in", "trip-out", "delay-in", "delay-out"])
def test_figures_just_either_side_of_each_limit(name, figure, changes, inside):
    limit = row(name)
    reduced = {key: value for key, value in values(**changes).items() if key in comparator.names(False)}
    assert (limit.margin(comparator.figures(reduced, trials=False)[figure]) >= 0) == inside


@pytest.mark.parametrize("sigma, inside", [(0.79e-3, True), (0.81e-3, False)])
def test_noise_just_either_side_of_its_limit(sigma, inside):
    counts = expected_highs(0.0, sigma, trials=100000)
    mean, fitted = comparator.fit_gaussian(comparator.NOISE_LEVELS, counts, 100000)
    assert (row("comparator_noise").margin(fitted * 1e6) >= 0) == inside


# the deck's log and the post script

def log(numbers):
    return "ngspice chatter\ndecision = 3.3\n" + "".join(f"{k} = {v:.12e}\n" for k, v in numbers.items())


def test_reader_takes_the_printed_values():
    numbers = values()
    assert BENCHES["comparator"].read(log(numbers)) == pytest.approx(numbers)


def test_missing_and_garbled_values_fail():
    numbers = values()
    del numbers["high_4"]
    with pytest.raises(BenchError, match="high_4"):
        BENCHES["comparator"].read(log(numbers))
    with pytest.raises(BenchError, match="garbled"):
        BENCHES["comparator"].read(log(values()) + "trip_large = -2e-3x\n")


def test_post_script_prints_figures_and_fails_on_a_bad_log(tmp_path):
    good = tmp_path / "good.log"
    good.write_text(log(values()))
    run = subprocess.run([sys.executable, "benches/comparator.py", str(good)], cwd=REPO, capture_output=True,
                         text=True, env={"PYTHONPATH": str(REPO / "src"), "PATH": "/usr/bin:/bin"})
    assert run.returncode == 0, run.stderr
    assert "offset_abs_mv = 2" in run.stdout and "noise_uv = " in run.stdout
    bad = tmp_path / "bad.log"
    bad.write_text(log(values()).replace("high_3", "hgh_3"))
    run = subprocess.run([sys.executable, "benches/comparator.py", str(bad)], cwd=REPO, capture_output=True,
                         text=True, env={"PYTHONPATH": str(REPO / "src"), "PATH": "/usr/bin:/bin"})
    assert run.returncode == 1 and "high_3" in run.stderr


# waveforms

def edges(points, level):
    """Times at which a PWL waveform reaches `level` from the other side."""
    times, values_ = np.array(points[::2], float), np.array(points[1::2], float)
    return [times[i + 1] for i in range(len(times) - 1) if values_[i + 1] == level and values_[i] != level]


def parse(pwl):
    return [float(number) for number in pwl.split()]


@pytest.mark.parametrize("part", ["noise", "search"])
def test_inputs_float_before_each_rising_clock_and_are_held_again_after_it_falls(part):
    waves = comparator.waveforms()[part]
    clock, hold = parse(waves["clock"]), parse(waves["hold"])
    rises, falls = edges(clock, 1.0), edges(clock, 0.0)
    opened, closed = edges(hold, 0.0), edges(hold, 1.0)
    assert len(rises) == len(falls) == len(opened) > 0
    for rise, fall, open_ in zip(rises, falls, opened):
        assert open_ < rise - comparator.EDGE
        assert not any(open_ < close < fall for close in closed)


def test_levels_and_search_steps_move_only_while_the_inputs_are_held_or_the_clock_is_low():
    for part, waves in comparator.waveforms().items():
        clock, hold = parse(waves["clock"]), parse(waves["hold"])
        level, rate = parse(waves["level"]), parse(waves["rate"])

        def value(points, time):
            return float(np.interp(time, points[::2], points[1::2]))

        for time in level[::2]:
            assert value(hold, time) == 1.0 or time == 0.0, (part, time)
        for time, step in zip(rate[::2], rate[1::2]):
            if step:
                assert value(clock, time) == 0.0, (part, time)


def test_search_steps_halve_and_reach_the_first_step_twice():
    rate = parse(comparator.waveforms()["search"]["rate"])
    levels = sorted({value for value in rate[1::2] if value}, reverse=True)
    assert len(levels) == comparator.SEARCH_STEPS
    width = comparator.BIT_UPDATE[1] - comparator.BIT_UPDATE[0]
    assert levels[0] * width == pytest.approx(comparator.FIRST_STEP)
    assert all(a / b == pytest.approx(2.0) for a, b in zip(levels, levels[1:]))


@pytest.mark.parametrize("part", ["noise", "search"])
def test_each_part_searches_after_one_lead_decision(part):
    waves = comparator.waveforms()[part]
    rises = edges(parse(waves["clock"]), 1.0)
    rate = parse(waves["rate"])
    first_step = min(time for time, step in zip(rate[::2], rate[1::2]) if step)
    assert len([rise for rise in rises if rise < first_step]) == 2


# one run of the deck without noise trials

def test_search_at_typical_on_the_schematic(tmp_path):
    sizing = sizing_file.load(SIZING)
    corner = limits.load(REPO / "signoff" / "cdc.limits.toml").corner("typical")
    deck = spice.render("benches/comparator.spice.j2", comparator.context(sizing, trials=False), corner,
                        cells=("comparator",))
    found = spice.run(deck, tmp_path, comparator.names(False), {"comparator.spice": netlist.render("comparator", sizing)})
    result = comparator.figures(found, trials=False)
    assert result["offset_abs_mv"] < 10 and result["search_at_reach"] == 0
    assert 0.1 < result["delay_ns"] < 30
    assert 3.0 < result["lsb_mv"] < 4.0


@pytest.mark.parametrize("delay, message", [(comparator.SLOWEST_FOR_NOISE * 0.99, None),
                                            (comparator.SLOWEST_FOR_NOISE * 1.01, "noise trials allow")])
def test_a_comparator_too_slow_for_the_noise_trials_fails(delay, message):
    changed = values(outp_delay_above=delay)
    if message is None:
        assert comparator.figures(changed)["delay_ns"] == pytest.approx(delay * 1e9)
    else:
        with pytest.raises(BenchError, match=message):
            comparator.figures(changed)
        assert comparator.figures(changed, trials=False)["delay_ns"] == pytest.approx(delay * 1e9)
