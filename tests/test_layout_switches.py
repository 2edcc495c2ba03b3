"""Layout generator of the sampling switches, at the start sizes and at the bounds of the search."""

import re
from pathlib import Path

import klayout.db as db
import pytest

from kokon_tune import blocks

REPO = Path(__file__).resolve().parents[1]
SIZING = REPO / "design" / "cdc.toml"
PORTS = "VX VR VCM VY VYR CXD KREF SAMPLE CHARGE VDD VSS".split()
METALS = {"Metal1": 8, "Metal3": 30}

# The vr devices' least width is the least finger, above 0.2 of the least vx width.
BOUNDS = {
    "low": {"vx_n": 0.5, "vx_p": 0.5, "vr_n": 0.3, "vr_p": 0.3, "vy_n": 0.5, "vyr_n": 0.5,
            "kref_n": 0.5, "kref_p": 1.0, "cxd_n": 0.5, "inverter_n": 0.5, "inverter_p": 1.0},
    "high": {"vx_n": 8.0, "vx_p": 16.0, "vr_n": 12.0, "vr_p": 24.0, "vy_n": 4.0, "vyr_n": 4.0,
             "kref_n": 8.0, "kref_p": 16.0, "cxd_n": 8.0, "inverter_n": 4.0, "inverter_p": 8.0},
}


def sizing_at(widths, path):
    text = SIZING.read_text()
    for name, width in widths.items():
        text, count = re.subn(rf"(?m)^{name} = \{{ w_um = [0-9.]+", f"{name} = {{ w_um = {width}", text, count=1)
        assert count == 1, name
    path.write_text(text)
    blocks.load_switches(path)
    return path


@pytest.fixture(scope="module", params=["start", "low", "high"])
def drawn(request, tmp_path_factory, draw_cell):
    folder = tmp_path_factory.mktemp(request.param)
    sizing = SIZING if request.param == "start" else sizing_at(BOUNDS[request.param], folder / "cdc.toml")
    return draw_cell("switches", sizing, folder)


def texts(layout, cell, number, datatype):
    index = layout.find_layer(number, datatype)
    if index is None:
        return {}
    return {shape.text_string: shape.text.trans.disp for shape in cell.shapes(index).each() if shape.is_text()}


def test_every_port_has_a_pin_and_a_text_label_on_its_metal(drawn):
    layout, cell = drawn
    found = {}
    for metal, number in METALS.items():
        pins = db.Region(cell.shapes(layout.layer(number, 2)))
        wires = db.Region(cell.begin_shapes_rec(layout.layer(number, 0)))
        on_pin = texts(layout, cell, number, 2)
        for name, place in texts(layout, cell, number, 25).items():
            probe = db.Region(db.Box(place.x - 1, place.y - 1, place.x + 1, place.y + 1))
            assert on_pin.get(name) == place, f"{name} has no label on the {metal} pin layer"
            assert not (pins & probe).is_empty(), f"{name} has no {metal} pin shape under its label"
            assert not (wires & probe).is_empty(), f"{name} is labelled where there is no {metal}"
            found[name] = metal
    assert sorted(found) == sorted(PORTS)


def test_the_hold_capacitor_alone_sets_the_outline(drawn):
    layout, cell = drawn
    outline = cell.dbbox()
    mim = cell.dbbox_per_layer(layout.layer(36, 0))
    margins = [mim.left - outline.left, outline.right - mim.right, mim.bottom - outline.bottom, outline.top - mim.top]
    assert max(margins) - min(margins) < 0.01, margins
