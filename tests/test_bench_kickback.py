"""Figures of the kickback bench from what its deck prints, its post script and one run."""

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from kokon_tune import limits as limits_file
from kokon_tune import netlist, spice
from kokon_tune import sizing as sizing_file
from kokon_tune.benches import BENCHES, BenchError
from kokon_tune.benches import kickback

REPO = Path(__file__).resolve().parents[1]
LSB_V = 0.004
LIMIT = limits_file.load(REPO / "signoff" / "cdc.limits.toml").row("kickback").limit


def values(**changes):
    out = {name: 0.0 for name in kickback.names()}
    out.update(lsb=16 * LSB_V, decision_high=0.97, decision_low=-0.97)
    out.update(changes)
    return out


def shift(lsb_a_cycle):
    """A group's change of a node, in volts, for a shift a cycle in LSB."""
    return lsb_a_cycle * kickback.CYCLES * LSB_V


def log(numbers):
    return "ngspice chatter\nvx_high_reference = 1.58\n" + "".join(f"{k} = {v:.12e}\n" for k, v in numbers.items())


def test_figures_by_hand():
    result = kickback.figures(values(vx_high=shift(0.02), vx_vr_low=shift(-0.03), vr_high=shift(0.05)))
    assert result["vx_high_lsb"] == pytest.approx(0.02)
    assert result["vx_vr_low_lsb"] == pytest.approx(-0.03)
    assert result["vr_high_lsb"] == pytest.approx(0.05)
    assert result["residual_lsb"] == pytest.approx(0.03)
    assert result["lsb_mv"] == pytest.approx(4.0)


def test_vr_alone_is_printed_but_not_judged():
    result = kickback.figures(values(vr_low=shift(0.5), vx_low=shift(0.01)))
    assert result["vr_low_lsb"] == pytest.approx(0.5)
    assert result["residual_lsb"] == pytest.approx(0.01)


@pytest.mark.parametrize("name", ["vx_high", "vx_low", "vx_vr_high", "vx_vr_low"])
def test_just_past_the_limit(name):
    past = kickback.figures(values(**{name: shift(-(LIMIT + 0.001))}))["residual_lsb"]
    inside = kickback.figures(values(**{name: shift(LIMIT - 0.001)}))["residual_lsb"]
    assert inside < LIMIT < past


def test_largest_is_taken_in_both_orders():
    one = kickback.figures(values(vx_high=shift(0.04), vx_vr_low=shift(-0.07)))
    other = kickback.figures(values(vx_high=shift(-0.07), vx_vr_low=shift(0.04)))
    assert one["residual_lsb"] == other["residual_lsb"] == pytest.approx(0.07)
    one = kickback.figures(values(vx_low=shift(0.06), vx_vr_high=shift(0.02)))
    other = kickback.figures(values(vx_low=shift(0.02), vx_vr_high=shift(0.06)))
    assert one["residual_lsb"] == other["residual_lsb"] == pytest.approx(0.06)


def test_missing_garbled_and_degenerate_logs_fail():
    text = log(values())
    with pytest.raises(BenchError, match="no value for vx_vr_low"):
        BENCHES["kickback"].read(text.replace("vx_vr_low =", "vx_vr_lost ="))
    with pytest.raises(BenchError, match="garbled"):
        BENCHES["kickback"].read(text.replace("vx_high = ", "vx_high = x"))
    with pytest.raises(BenchError, match="not finite"):
        BENCHES["kickback"].read(text + "vr_low = nan\n")
    with pytest.raises(BenchError, match="twice"):
        BENCHES["kickback"].read(text + "lsb = 1.0\n")
    with pytest.raises(BenchError, match="no LSB"):
        kickback.figures(values(lsb=0.0))
    assert BENCHES["kickback"].read(text) == values()


@pytest.mark.parametrize("name, level", [("decision_high", 0.2), ("decision_high", -0.97),
                                         ("decision_low", -0.2), ("decision_low", 0.97)])
def test_a_group_without_its_decision_fails(name, level):
    with pytest.raises(BenchError, match="not every decision"):
        kickback.figures(values(**{name: level}))


def run_post(path):
    return subprocess.run([sys.executable, str(REPO / "benches" / "kickback.py"), str(path)],
                          capture_output=True, text=True, cwd=REPO)


def test_post_script(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(log(values(vx_vr_high=shift(0.25))))
    run = run_post(path)
    assert run.returncode == 0, run.stderr
    assert "residual_lsb = 0.25\n" in run.stdout
    path.write_text(log(values()).replace("decision_low", "decision_gone"))
    run = run_post(path)
    assert run.returncode == 1 and "no value for decision_low" in run.stderr


def test_deck_measures_what_the_reader_wants():
    deck = (REPO / "benches" / "kickback.sp").read_text()
    for name in kickback.names():
        assert f"print {name}" in deck, name


# timing of the deck

def pwl_points(deck, source):
    line = next(line for line in deck.splitlines() if line.startswith(source + " "))
    numbers = [float(n) for n in re.search(r"pwl\((.*)\)", line)[1].split()]
    return list(zip(numbers[::2], numbers[1::2]))


def level(points, time):
    before = [value for moment, value in points if moment <= time]
    return before[-1]


def test_readings_come_in_the_reset_half_with_the_plates_still():
    deck = (REPO / "benches" / "kickback.sp").read_text()
    sizing = sizing_file.load(REPO / "design" / "cdc.toml")
    context = kickback.context(sizing)
    clock = pwl_points(deck, "Vclock")
    assert kickback.CYCLES >= 8
    for group, times in context["readings"].items():
        first, second = times["first"], times["second"]
        assert second - first == pytest.approx(kickback.CYCLES * kickback.BIT_CYCLE)
        rises = [moment for (_, was), (moment, value) in zip(clock, clock[1:])
                 if was == 0 and value == 1 and first < moment < second]
        assert len(rises) == kickback.CYCLES, group
        # each reading is in a reset half, after a cycle whose clock was high
        middle = (kickback.CLOCK_RISE + kickback.CLOCK_FALL) / 2
        for time in (first, second):
            assert level(clock, time) == 0 and level(clock, time - kickback.BIT_CYCLE + middle) == 1
        for bit in context["bits"]:
            plate = pwl_points(deck, f"Vlevel_{bit}")
            assert all(not first <= moment <= second for moment, _ in plate[1:]), (group, bit)


def test_plates_set_the_two_decisions():
    deck = (REPO / "benches" / "kickback.sp").read_text()
    sizing = sizing_file.load(REPO / "design" / "cdc.toml")
    readings = kickback.context(sizing)["readings"]
    raised = {}
    for group, times in readings.items():
        raised[group] = {bit.name for bit in sizing.bits
                         if level(pwl_points(deck, f"Vlevel_{bit.name.lower()}"), times["first"]) == 1}
    # the pedestal is low in the high group, and B4 and B5 are up in the low group
    assert raised == {"high": set(), "low": {"B4", "B5"}}
    assert level(pwl_points(deck, f"Vlevel_{sizing.pedestal.lower()}"), kickback.SAMPLE) == 1


# one run at typical on the schematic cells

def test_run_at_typical_takes_both_decisions(tmp_path):
    sizing = sizing_file.load(REPO / "design" / "cdc.toml")
    corner = limits_file.load(REPO / "signoff" / "cdc.limits.toml").corner("typical")
    bench = BENCHES["kickback"]
    schematic = {cell: netlist.render(cell, sizing) for cell in bench.cells}
    outcome = spice.run_jobs([bench.job(sizing, corner, tmp_path / "typical", schematic)])[0]
    if outcome.failed:
        raise outcome.error
    measured = outcome.figures
    assert measured["decision_high"] > 0.5 and measured["decision_low"] < -0.5
    result = bench.figures(measured)
    # a one-unit step of about 4 mV an LSB, and a residual that is a number
    assert 3.0 < result["lsb_mv"] < 5.0
    assert math.isfinite(result["residual_lsb"]) and result["residual_lsb"] >= 0
