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


# one of the delay trials' supply charges, for 2 uA at 500 kS/s
SUPPLY_CHARGE = 2e-6 * comparator.FRAME / comparator.DECISIONS_PER_FRAME * len(comparator.DELAYS)


def values(**changes):
    """What the deck at a corner prints, with trips of +1 mV on 5.7 pF and -2 mV on 9.4 pF after either history."""
    out = {name: 0.0 for name in comparator.names()}
    out.update(vdd_level=3.3, unit_charge=UNIT_CHARGE, supply_charge=SUPPLY_CHARGE,
               trip_small_high=1e-3, trip_small_low=1e-3, trip_large_high=-2e-3, trip_large_low=-2e-3)
    out.update({name: 1e-9 for name in out if "_delay_" in name})
    out.update({f"high_{index}": count for index, count in enumerate(expected_highs(0.0, 0.5e-3))})
    out.update(changes)
    return out


def sample_values(**changes):
    out = {"vdd_level": 3.3, "unit_charge": UNIT_CHARGE, "trip_large": -2e-3}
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


# figures at a corner

def test_figures_by_hand():
    result = comparator.figures(values())
    assert result["offset_abs_mv"] == pytest.approx(2.0)
    assert result["trip_small_mv"] == pytest.approx(1.0) and result["trip_large_mv"] == pytest.approx(-2.0)

    # -2 mV on 9.4 pF against +1 mV on 5.7 pF is 24.5 fC, against an LSB of 33 fC
    assert result["trip_change_lsb"] == pytest.approx((2e-3 * 9.4e-12 + 1e-3 * 5.7e-12) / LSB_CHARGE)
    assert result["trip_change_lsb"] == pytest.approx(0.7424, abs=1e-3)
    assert result["memory_lsb"] == 0 and result["memory_mv"] == 0
    assert result["current_ua"] == pytest.approx(2.0)
    assert result["lsb_mv"] == pytest.approx(LSB_CHARGE / 9.4e-12 * 1e3)
    assert result["delay_ns"] == pytest.approx(1.0)
    counts = [out for name, out in sorted(values().items()) if name.startswith("high_")]
    assert result["noise_uv"] == pytest.approx(
        comparator.fit_gaussian(comparator.NOISE_LEVELS, counts, comparator.NOISE_TRIALS)[1] * 1e6)
    assert result["noise_uv"] == pytest.approx(500, rel=0.2)
    assert result["search_at_reach"] == 0


def test_current_is_eight_decisions_a_frame_from_the_charge_of_two():
    # 1 pC over two decisions is 0.5 pC a decision, 4 pC a 2 us frame, 2 uA
    assert comparator.figures(values(supply_charge=1e-12))["current_ua"] == pytest.approx(2.0)


@pytest.mark.parametrize("charge", [0.0, -1e-13])
def test_no_supply_charge_fails(charge):
    with pytest.raises(BenchError, match="drew"):
        comparator.figures(values(supply_charge=charge))


def test_trips_of_one_sign_on_both_loads_partly_cancel():
    result = comparator.figures(values(trip_small_high=1e-3, trip_small_low=1e-3, trip_large_high=1e-3,
                                       trip_large_low=1e-3))
    assert result["trip_change_lsb"] == pytest.approx((9.4e-12 - 5.7e-12) * 1e-3 / LSB_CHARGE)


@pytest.mark.parametrize("name", ["trip_small_high", "trip_small_low", "trip_large_high", "trip_large_low"])
@pytest.mark.parametrize("sign", [1, -1])
def test_offset_is_the_largest_trip_of_either_load_and_history(name, sign):
    assert comparator.figures(values(**{name: sign * 3e-3}))["offset_abs_mv"] == pytest.approx(3.0)


@pytest.mark.parametrize("high, low", [(1e-3, -1e-3), (-1e-3, 1e-3)])
def test_trip_change_takes_the_worse_pairing_of_histories(high, low):
    # the small load's trips pull apart too, so one pairing adds and the other cancels
    result = comparator.figures(values(trip_small_high=high, trip_small_low=low, trip_large_high=high,
                                       trip_large_low=low))
    assert result["trip_change_lsb"] == pytest.approx(1e-3 * (9.4e-12 + 5.7e-12) / LSB_CHARGE)
    assert result["trip_large_mv"] == pytest.approx(0.0) and result["offset_abs_mv"] == pytest.approx(1.0)


@pytest.mark.parametrize("high, low", [(-1.8e-3, -2.2e-3), (-2.2e-3, -1.8e-3)])
def test_memory_is_the_band_between_the_histories_on_the_large_load_either_way(high, low):
    result = comparator.figures(values(trip_large_high=high, trip_large_low=low))
    assert result["memory_mv"] == pytest.approx((high - low) * 1e3)
    assert result["memory_lsb"] == pytest.approx(0.4e-3 * 9.4e-12 / LSB_CHARGE)
    assert result["trip_large_mv"] == pytest.approx(-2.0)


def test_a_band_on_the_small_load_alone_is_no_memory():
    assert comparator.figures(values(trip_small_high=1.5e-3, trip_small_low=0.5e-3))["memory_lsb"] == 0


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
    result = comparator.figures(values(trip_large_low=-comparator.reach()))
    assert result["search_at_reach"] == 1 and result["offset_abs_mv"] == pytest.approx(comparator.reach() * 1e3)
    sample = comparator.sample_figures(sample_values(trip_large=comparator.reach(False)))
    assert sample["search_at_reach"] == 1


# figures of a mismatch sample

def test_a_sample_reads_the_large_load_alone_without_noise():
    result = comparator.sample_figures(sample_values(trip_large=-3e-3))
    assert result["offset_abs_mv"] == pytest.approx(3.0) and result["trip_large_mv"] == pytest.approx(-3.0)
    assert "noise_uv" not in result and "memory_lsb" not in result
    assert set(comparator.names(False)) == set(sample_values())
    assert set(comparator.names(False)) < set(comparator.names()) | {"trip_large"}


def test_a_sample_without_its_trip_fails():
    with pytest.raises(KeyError):
        comparator.sample_figures({"vdd_level": 3.3, "unit_charge": UNIT_CHARGE})


# figures against the rows

def row(name):
    config = REPO / "signoff" / "cdc.toml"
    locked = limits.load(REPO / "signoff" / "cdc.limits.toml")
    rows = {r.name: r for r in (*locked.rows, *limits.own_rows(config, "comparator"))}
    return rows[name]


MEMORY_STEP = LSB_CHARGE / 9.4e-12


@pytest.mark.parametrize("name, figure, changes, inside", [
    ("comparator_offset", "offset_abs_mv", {"trip_large_low": -9.99e-3}, True),
    ("comparator_offset", "offset_abs_mv", {"trip_small_high": 10.01e-3}, False),
    ("comparator_trip_change", "trip_change_lsb",
     {"trip_small_high": 0.0, "trip_small_low": 0.0, "trip_large_high": 0.499 * MEMORY_STEP,
      "trip_large_low": 0.499 * MEMORY_STEP}, True),
    ("comparator_trip_change", "trip_change_lsb",
     {"trip_small_high": 0.0, "trip_small_low": 0.0, "trip_large_high": 0.499 * MEMORY_STEP,
      "trip_large_low": 0.501 * MEMORY_STEP}, False),
    ("comparator_memory", "memory_lsb", {"trip_large_high": -2e-3 + 0.049 * MEMORY_STEP}, True),
    ("comparator_memory", "memory_lsb", {"trip_large_low": -2e-3 + 0.051 * MEMORY_STEP}, False),
    ("comparator_current", "current_ua", {"supply_charge": SUPPLY_CHARGE * 7.99 / 2}, True),
    ("comparator_current", "current_ua", {"supply_charge": SUPPLY_CHARGE * 8.01 / 2}, False),
    ("comparator_delay", "delay_ns", {"outn_delay_below": 29.9e-9}, True),
    ("comparator_delay", "delay_ns", {"outn_delay_below": 30.1e-9}, False),
], ids=["offset-in", "offset-out", "trip-in", "trip-out", "memory-in", "memory-out", "current-in", "current-out",
        "delay-in", "delay-out"])
def test_figures_just_either_side_of_each_limit(name, figure, changes, inside):
    limit = row(name)
    with_delay = dict(values(**changes))
    if figure == "delay_ns":
        # a delay this long is judged at the corner, where the noise trials refuse it
        result = {figure: max(v for k, v in with_delay.items() if "_delay_" in k) * 1e9}
    else:
        result = comparator.figures(with_delay)
    assert (limit.margin(result[figure]) >= 0) == inside


@pytest.mark.parametrize("trip, inside", [(-9.99e-3, True), (10.01e-3, False)])
def test_a_sample_just_either_side_of_the_offset_row(trip, inside):
    assert (row("comparator_offset").margin(comparator.sample_figures(sample_values(trip_large=trip))["offset_abs_mv"])
            >= 0) == inside


@pytest.mark.parametrize("sigma, inside", [(0.79e-3, True), (0.81e-3, False)])
def test_noise_just_either_side_of_its_limit(sigma, inside):
    counts = expected_highs(0.0, sigma, trials=100000)
    mean, fitted = comparator.fit_gaussian(comparator.NOISE_LEVELS, counts, 100000)
    assert (row("comparator_noise").margin(fitted * 1e6) >= 0) == inside


# the deck's log and the command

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
        BENCHES["comparator"].read(log(values()) + "trip_large_low = -2e-3x\n")


def test_command_outside_signoff_fails():
    run = subprocess.run([sys.executable, "benches/comparator.py"], cwd=REPO, capture_output=True, text=True,
                         env={"PYTHONPATH": str(REPO / "src"), "PATH": "/usr/bin:/bin"})
    assert run.returncode == 2 and "SIGNOFF_DIR" in run.stderr


# a deck of our own in place of the bench's, which prints one value

def fake_bench(figure=lambda found: {"doubled": 2 * found["value"]}):
    from kokon_tune.benches import Bench

    return Bench("fake", (), None, ("value",), figure, ("value",), lambda found: {"sample": found["value"]})


def deck(value, extra=""):
    return f"* fake bench\nV1 a 0 dc {value}\nR1 a 0 1k\n{extra}.control\nop\nlet value = v(a)\nprint value\n.endc\n.end\n"


def signoff_run(tmp_path, monkeypatch, seed, decks, bench=None):
    from kokon_tune.benches import reader

    for name, text in (("header.spice", "* header\n"), ("cells.spice", "* cells\n")):
        (tmp_path / name).write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    paths = {}
    for form, text in decks.items():
        paths[form] = tmp_path / f"deck_{form}.sp"
        paths[form].write_text(text)
    return reader.command(["comparator.py"], bench or fake_bench(), paths)


def test_command_runs_the_corner_deck_without_a_seed(tmp_path, monkeypatch, capsys):
    assert signoff_run(tmp_path, monkeypatch, "", {True: deck(1.5), False: deck(2.5)}) == 0
    assert capsys.readouterr().out == "doubled = 3\n"
    included = (tmp_path / "ngspice" / spice.DECK).read_text()
    assert str(tmp_path / "header.spice") in included and str(tmp_path / "cells.spice") in included


def test_command_runs_the_sample_deck_with_a_seed(tmp_path, monkeypatch, capsys):
    assert signoff_run(tmp_path, monkeypatch, "7", {True: deck(1.5), False: deck(2.5)}) == 0
    assert capsys.readouterr().out == "sample = 2.5\n"


def test_command_fails_on_a_failed_run_or_a_bad_figure(tmp_path, monkeypatch, capsys):
    broken = deck(1.5, extra="Xmissing a 0 nosuchcell\n")
    assert signoff_run(tmp_path, monkeypatch, "", {True: broken, False: broken}) == 1

    def refuse(found):
        raise BenchError("no figure")

    assert signoff_run(tmp_path, monkeypatch, "", {True: deck(1.5), False: deck(1.5)}, fake_bench(refuse)) == 1
    assert "doubled" not in capsys.readouterr().out


def test_command_without_its_deck_fails(tmp_path, monkeypatch):
    from kokon_tune.benches import reader

    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert reader.command(["comparator.py"], fake_bench(), {True: tmp_path / "missing.sp"}) == 1


def test_command_without_a_seed_variable_fails(tmp_path, monkeypatch):
    from kokon_tune.benches import reader

    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert reader.command(["comparator.py"], fake_bench(), {True: tmp_path / "deck.sp"}) == 2


# waveforms

def edges(points, level):
    """Times at which a PWL waveform reaches `level` from the other side."""
    times, values_ = np.array(points[::2], float), np.array(points[1::2], float)
    return [times[i + 1] for i in range(len(times) - 1) if values_[i + 1] == level and values_[i] != level]


def parse(pwl):
    return [float(number) for number in pwl.split()]


def value_at(points, time):
    return float(np.interp(time, points[::2], points[1::2]))


def updates(rate):
    """The times at which the search's rate leaves zero, one a step."""
    times, levels = rate[::2], rate[1::2]
    return [times[i + 1] for i in range(len(times) - 1) if levels[i] == 0 and levels[i + 1] != 0]


@pytest.mark.parametrize("trials", [True, False], ids=["corner", "sample"])
@pytest.mark.parametrize("part", ["noise", "search"])
def test_inputs_float_before_each_rising_clock_and_are_held_again_after_it_falls(part, trials):
    waves = comparator.waveforms(trials)[part]
    clock, hold = parse(waves["clock"]), parse(waves["hold"])
    rises, falls = edges(clock, 1.0), edges(clock, 0.0)
    opened, closed = edges(hold, 0.0), edges(hold, 1.0)
    assert len(rises) == len(falls) == len(opened) > 0
    for rise, fall, open_ in zip(rises, falls, opened):
        assert open_ < rise - comparator.EDGE
        assert not any(open_ < close < fall for close in closed)


@pytest.mark.parametrize("trials", [True, False], ids=["corner", "sample"])
def test_levels_and_search_steps_move_only_while_the_inputs_are_held_or_the_clock_is_low(trials):
    for part, waves in comparator.waveforms(trials).items():
        clock, hold = parse(waves["clock"]), parse(waves["hold"])
        level, rate = parse(waves["level"]), parse(waves["rate"])
        for time in level[::2]:
            assert value_at(hold, time) == 1.0 or time == 0.0, (part, time)
        for time, step in zip(rate[::2], rate[1::2]):
            if step:
                assert value_at(clock, time) == 0.0, (part, time)


@pytest.mark.parametrize("trials, count, first", [(True, comparator.SEARCH_STEPS, 16e-3),
                                                  (False, comparator.SAMPLE_STEPS, 32e-3)], ids=["corner", "sample"])
def test_search_steps_halve_from_the_first_step(trials, count, first):
    rate = parse(comparator.waveforms(trials)["search"]["rate"])
    levels = sorted({value for value in rate[1::2] if value}, reverse=True)
    assert len(levels) == count
    width = comparator.BIT_UPDATE[1] - comparator.BIT_UPDATE[0]
    assert levels[0] * width == pytest.approx(first)
    assert levels[-1] * width < 32e-6
    assert all(a / b == pytest.approx(2.0) for a, b in zip(levels, levels[1:]))
    assert len(updates(rate)) == count * len(comparator.searches(trials))


@pytest.mark.parametrize("part, trials, leading", [("noise", True, 2), ("search", True, 3), ("search", False, 2)],
                         ids=["noise", "corner", "sample"])
def test_each_part_searches_after_one_lead_decision(part, trials, leading):
    # at a corner the first step also has its history's decision before it
    waves = comparator.waveforms(trials)[part]
    rises = edges(parse(waves["clock"]), 1.0)
    rate = parse(waves["rate"])
    first_step = min(time for time, step in zip(rate[::2], rate[1::2]) if step)
    assert len([rise for rise in rises if rise < first_step]) == leading


def test_every_corner_search_step_follows_a_decision_of_its_history():
    waves = comparator.waveforms(True)["search"]
    clock, level, rate, wide = (parse(waves[name]) for name in ("clock", "level", "rate", "wide"))
    rises = edges(clock, 1.0)
    parts = comparator.searches(True)
    assert len(updates(rate)) == comparator.SEARCH_STEPS * len(parts)
    for index, update in enumerate(updates(rate)):
        load, history = parts[index // comparator.SEARCH_STEPS]
        trial, before = [rise for rise in rises if rise < update][-1:-3:-1]
        assert value_at(level, trial) == 0.0
        assert value_at(level, before) == comparator.HISTORIES[history]
        assert value_at(wide, trial) == value_at(wide, before) == float(load == "large")


def test_trips_are_read_after_each_part_s_last_step():
    for trials in (True, False):
        rate = parse(comparator.waveforms(trials)["search"]["rate"])
        times = list(comparator.trip_times(trials).values())
        lasts = updates(rate)[comparator.steps(trials) - 1::comparator.steps(trials)]
        assert len(times) == len(lasts) == len(comparator.searches(trials))
        for time, last in zip(times, lasts):
            assert last < time < last + comparator.BIT_CYCLE - comparator.BIT_UPDATE[0]


# one run of the sample form

def test_sample_form_at_typical_on_the_schematic(tmp_path):
    sizing = sizing_file.load(SIZING)
    corner = limits.load(REPO / "signoff" / "cdc.limits.toml").corner("typical")
    deck = spice.render("benches/comparator.spice.j2", comparator.context(sizing, trials=False), corner,
                        cells=("comparator",))
    found = spice.run(deck, tmp_path, comparator.names(False), {"comparator.spice": netlist.render("comparator", sizing)})
    result = comparator.sample_figures(found)
    assert result["offset_abs_mv"] < 10 and result["search_at_reach"] == 0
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
