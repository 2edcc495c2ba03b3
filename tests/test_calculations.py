"""Second calculations of the switches and drivers figures."""

import pytest

from kokon_tune import blocks, calculations
from kokon_tune.model import capacitors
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
        calculations.bench_resistances(sizing, [typical], cells, tmp_path)


# switch time constants

SWITCH_PORTS = "VX VR VCM VY VYR CXD KREF SAMPLE CHARGE VDD VSS"


def resistor_cells(vx_ohm, vr_ohm):
    """Switches of plain resistors, 2 pF of hold on VR, and an array of 2 pF on VX with 1 pF to VY."""
    switches = (f".subckt switches {SWITCH_PORTS}\nR1 VX VCM {vx_ohm}\nR2 VR VCM {vr_ohm}\nR3 VY VSS 100\n"
                "R4 VYR VSS 100\nR5 CXD KREF 100\nX1 VR VSS cap_cmim w=10u l=10u\nC1 VR VSS 1e-15\n.ends\n")
    ports = " ".join(["VX", "VY", "VYR", *[f"B{i}" for i in range(7, -1, -1)], *[f"R{i}" for i in range(7, -1, -1)],
                      "VSS"])
    cdac = f".subckt cdac {ports}\nC1 VX VSS 1e-12\nC2 VX B7 1e-12\nC3 VX VY 1e-12\nC4 VY VSS 1e-12\n.ends\n"
    return {"switches": switches, "cdac": cdac}


def test_node_capacitance_counts_every_capacitor_on_the_node():
    elements = [("VX", "VSS", 1e-12), ("B7", "VX", 2e-12), ("VY", "VSS", 5e-12), ("VX", "VX", 9e-12)]
    assert calculations.node_capacitance(elements, "VX") == pytest.approx(3e-12)
    with pytest.raises(calculations.CalculationError, match="no capacitance on VR"):
        calculations.node_capacitance(elements, "VR")


def test_passives_leave_the_transistors_out():
    cmim = capacitors.cmim("typ")
    text = ("* cell\n.subckt x A B\nX0 A G B VSS sg13_hv_nmos w=1u l=0.45u\nX1 A VSS cap_cmim l=10u w=10u\n"
            "Cw0 A B 1e-15\n.ends\n")
    elements = calculations.passives(text, cmim, 27.0)
    assert [(a, b) for a, b, _ in elements] == [("A", "VSS"), ("A", "B")]
    assert elements[0][2] == pytest.approx(cmim.capacitance(10.0, 10.0, 27.0))


def test_ramp_lag_against_resistance_times_capacitance(typical, tmp_path, monkeypatch):
    from kokon_tune import sizing as sizing_file

    monkeypatch.chdir(REPO)
    sizing = sizing_file.load("design/cdc.toml")
    cells = resistor_cells(1000, 2000)
    calculated = calculations.time_constants(sizing, typical, cells, {"VX": 1000.0, "VR": 2000.0})
    hold = capacitors.cmim("typ").capacitance(10.0, 10.0, typical.temp_c) + 1e-15
    # VX: 1 pF to VSS, 1 pF to B7, 1 pF to VY, the 3 pF sensor and the comparator's 20 fF
    assert calculated[0].capacitance_f == pytest.approx(3e-12 + 3e-12 + 20e-15)
    assert calculated[1].capacitance_f == pytest.approx(hold)
    comparisons = calculations.ramp_time_constants(sizing, typical, cells, tmp_path, calculated)
    assert all(c.passed for c in comparisons), [(c.name, c.ratio) for c in comparisons]
    assert comparisons[0].ratio == pytest.approx(1.0, abs=0.05)
    # a resistance read at half its value is caught
    halved = calculations.time_constants(sizing, typical, cells, {"VX": 500.0, "VR": 1000.0})
    assert not any(c.passed for c in calculations.ramp_time_constants(sizing, typical, cells, tmp_path / "half",
                                                                       halved))
