"""Device tables of the switches and drivers in the sizing file."""

import re
from pathlib import Path

import pytest

from kokon_tune import blocks, netlist
from kokon_tune import sizing as sizing_file
from kokon_tune.sizing import SizingError

REPO = Path(__file__).resolve().parents[1]
SIZING = REPO / "design" / "cdc.toml"


def copy(tmp_path, old, new):
    """The sizing file with the line of `old`'s key, or `old` itself, replaced by `new`."""
    text = SIZING.read_text()
    key = re.match(r"^(\w+) = \{", old)
    if key:
        text, count = re.subn(rf"^{key[1]} = \{{.*\}}$", lambda _: old, text, count=1, flags=re.M)
        assert count == 1
    assert old in text
    path = tmp_path / "cdc.toml"
    path.write_text(text.replace(old, new))
    return path


def test_fingers_of_at_most_four_micrometres():
    assert [blocks.fingers(w) for w in (0.5, 4.0, 4.01, 8.0, 16.0, 16.2)] == [1, 1, 2, 2, 4, 5]
    assert blocks.on_finger_grid(8.05) == pytest.approx(8.04)
    assert blocks.on_finger_grid(0.2) == pytest.approx(blocks.LEAST_FINGER_UM)


def test_committed_switches_and_their_gate_area():
    switches = blocks.load_switches(SIZING)
    assert switches["vx_p"].fingers == blocks.fingers(switches["vx_p"].w_um)
    # two inverters of one size, for SAMPLE and CHARGE
    by_hand = sum(d.w_um * d.l_um for d in switches.devices.values()) + 0.45 * (
        switches["inverter_n"].w_um + switches["inverter_p"].w_um)
    assert switches.gate_area_um2 == pytest.approx(by_hand)
    assert switches.hold.count >= 1


def test_drivers_repeat_the_unit_fingers():
    sizing = sizing_file.load(SIZING)
    drivers = blocks.load_drivers(SIZING, sizing)
    unit_n, unit_p = drivers["unit_n"], drivers["unit_p"]
    by_bit = {d.bit: d for d in drivers.drivers()}
    assert by_bit["B7"].n.fingers == 8 * unit_n.fingers
    assert by_bit["B7"].p.w_um == pytest.approx(8 * unit_p.w_um)
    assert by_bit["B0"].n.w_um == pytest.approx(unit_n.w_um)
    # the pedestal's series pair has twice the fingers, and counts twice in the area
    pedestal = by_bit[sizing.pedestal]
    assert pedestal.pedestal and pedestal.n.fingers == 2 * unit_n.fingers * pedestal.units
    # SAMPLE's inverter is a copy of the one-unit devices
    assert (drivers["inverter_n"].w_um, drivers["inverter_p"].w_um) == (unit_n.w_um, unit_p.w_um)
    area = unit_n.gate_area_um2 + unit_p.gate_area_um2 + sum(
        (2 if d.pedestal else 1) * (d.n.gate_area_um2 + d.p.gate_area_um2) for d in by_bit.values())
    assert drivers.gate_area_um2 == pytest.approx(area)


@pytest.mark.parametrize("old, new, message", [
    ("vx_n = { w_um = 2.0, l_um = 0.45 }", "", "switches.devices.vx_n: missing"),
    ("vx_n = { w_um = 2.0, l_um = 0.45 }", "vx_n = { w_um = 2.0, l_um = 0.44 }", "under the least hv length"),
    ("vx_n = { w_um = 2.0, l_um = 0.45 }", "vx_n = { w_um = 0.29, l_um = 0.45 }", "under the least finger"),
    ("vx_n = { w_um = 2.0, l_um = 0.45 }", "vx_n = { w_um = 8.05, l_um = 0.45 }", "does not split"),
    ("vx_n = { w_um = 2.0, l_um = 0.45 }", "vx_n = { w_um = 2.0, l_um = 0.45, m = 2 }", "unknown key"),
    ("vx_n = { w_um = 2.0, l_um = 0.45 }", "vx_n = { w_um = \"2\", l_um = 0.45 }", "finite number"),
    ("[switches.devices]\n", "[switches.devices]\nspare_n = { w_um = 1.0, l_um = 0.45 }\n",
     "not a device of the cell"),
    ("count = 4", "count = 1", "whole number of at least 2"),
    ("w_um = 28.82", "w_um = 28.825", "grid"),
])
def test_bad_switch_tables_fail(tmp_path, old, new, message):
    with pytest.raises(SizingError, match=message):
        blocks.load_switches(copy(tmp_path, old, new))


def test_bad_driver_table_fails(tmp_path):
    path = copy(tmp_path, "[drivers.devices]", "[drivers.parts]")
    with pytest.raises(SizingError, match="drivers.devices: missing"):
        blocks.load_drivers(path, sizing_file.load(SIZING))


def test_committed_netlists_come_from_the_tables(monkeypatch):
    monkeypatch.chdir(REPO)
    sizing = sizing_file.load("design/cdc.toml")
    for cell in ("switches", "drivers"):
        assert netlist.render(cell, sizing) == (REPO / "cells" / f"{cell}.spice").read_text()
    text = netlist.render("switches", sizing)
    assert text.count("cap_cmim") == blocks.load_switches(SIZING).hold.count
    assert " m=" not in text
