"""Second calculations of the switches and drivers figures."""

import pytest

from kokon_tune import blocks, calculations
from kokon_tune import limits as limits_file
from kokon_tune.spice import SimulationError

from pathlib import Path

REPO = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def typical():
    return limits_file.load(REPO / "signoff" / "cdc.limits.toml").corner("typical")


def test_agreement_just_inside_and_just_past_the_tolerance_either_way():
    bar = calculations.TOLERANCE
    assert calculations.compare("r", 100 * (1 + bar - 0.001), 100, "ohm").passed
    assert not calculations.compare("r", 100 * (1 + bar + 0.001), 100, "ohm").passed
    assert calculations.compare("r", 100 * (1 - bar + 0.001), 100, "ohm").passed
    assert not calculations.compare("r", 100 * (1 - bar - 0.001), 100, "ohm").passed
    # a factor of two is caught in both orders
    assert not calculations.compare("tau", 2.0, 1.0, "ns").passed
    assert not calculations.compare("tau", 1.0, 2.0, "ns").passed


@pytest.mark.parametrize("measured, expected", [(float("nan"), 1.0), (1.0, 0.0), (-1.0, 1.0), (None, 1.0)])
def test_a_missing_or_garbled_figure_fails(measured, expected):
    with pytest.raises(calculations.CalculationError):
        calculations.compare("r", measured, expected, "ohm")


def test_drive_capacitance_by_hand():
    # 1 pF from B7 to VX, which has 8 pF more to ground: VX takes 1/9 of the step, so the
    # plate draws 8/9 pF through its VX capacitor and all of the 0.1 pF to VSS
    elements = [("B7", "VX", 1e-12), ("B7", "VSS", 0.1e-12), ("VY", "VX", 1e-12), ("VYR", "VX", 1e-12)]
    load = calculations.drive_capacitance(elements, "B7", ("VX", "VY", "VYR"),
                                          [("VX", 7e-12), ("VY", 1e-12), ("VYR", 1e-12)])
    # VY and VYR each hang 0.5 pF on VX through their series pair
    vx_total = 1e-12 + 7e-12 + 0.5e-12 + 0.5e-12
    assert load == pytest.approx(1e-12 * (1 - 1e-12 / vx_total) + 0.1e-12, rel=1e-9)
    with pytest.raises(calculations.CalculationError, match="not all held"):
        calculations.drive_capacitance([("B7", "VX", 1e-12)], "B7", ("VX", "VY", "VYR"))
    with pytest.raises(calculations.CalculationError, match="no capacitance on B6"):
        calculations.drive_capacitance(elements, "B6", ("VX", "VY", "VYR"), [("VX", 7e-12)])


def test_device_resistance_halves_with_twice_the_width(typical, tmp_path):
    narrow = blocks.Device("n", 2.0, 0.45)
    wide = blocks.Device("n", 4.0, 0.45)
    vcm = typical.vdd / 2
    one = calculations.device_resistance(typical, "n", narrow, typical.vdd, vcm, 0.0, tmp_path / "narrow")
    two = calculations.device_resistance(typical, "n", wide, typical.vdd, vcm, 0.0, tmp_path / "wide")
    assert 100 < one < 1e5
    assert two / one == pytest.approx(0.5, rel=0.05)


def test_a_gate_of_the_wrong_sense_is_caught(typical, tmp_path):
    off = calculations.device_resistance(typical, "n", blocks.Device("n", 2.0, 0.45), 0.0, 1.65, 0.0, tmp_path)
    assert off > 1e8
    assert not calculations.compare("r", 1500.0, off, "ohm").passed


def test_a_broken_netlist_fails_the_check(typical, tmp_path, monkeypatch):
    from kokon_tune import sizing as sizing_file

    monkeypatch.chdir(REPO)
    sizing = sizing_file.load("design/cdc.toml")
    cells = {"cdac": "* none\n", "switches": "* none\n"}
    with pytest.raises(SimulationError):
        calculations.switch_resistance(sizing, typical, cells, tmp_path)
