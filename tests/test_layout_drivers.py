"""Layout of the bottom-plate drivers at the corners of the optimiser's design space."""

import re
from pathlib import Path

import klayout.db as db
import pytest

from kokon_tune import netlist
from kokon_tune.layout.layers import PINS, TEXTS
from kokon_tune.sizing import load

REPO = Path(__file__).resolve().parents[1]
SIZING = REPO / "design" / "cdc.toml"

# unit_n and unit_p in um
CORNERS = {"low": (0.5, 0.5), "high": (4.0, 8.0)}
METALS = {"VDD": "Metal1", "VSS": "Metal1"}


def sized(path, widths):
    head, table = SIZING.read_text().split("[drivers.devices]\n")
    for name, width in zip(("unit_n", "unit_p"), widths):
        table, count = re.subn(rf"^{name} = {{ w_um = [0-9.]+", f"{name} = {{ w_um = {width}", table,
                               count=1, flags=re.M)
        assert count == 1, f"{name} is not in the drivers table of {SIZING}"
    path.write_text(head + "[drivers.devices]\n" + table)
    return path


@pytest.fixture(scope="module", params=sorted(CORNERS))
def drawn(request, tmp_path_factory, draw_cell):
    folder = tmp_path_factory.mktemp(request.param)
    return draw_cell("drivers", sized(folder / "cdc.toml", CORNERS[request.param]), folder)


def texts(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return {}
    return {shape.text.string: shape.text.position().to_dtype(layout.dbu)
            for shape in cell.shapes(index).each() if shape.is_text()}


def covered(layout, cell, spec, point):
    index = layout.find_layer(*spec)
    probe = db.DBox(point.x - 0.001, point.y - 0.001, point.x + 0.001, point.y + 0.001)
    return index is not None and any(
        shape.dbbox().contains(point) for shape in cell.shapes(index).each_overlapping(probe) if not shape.is_text())


def test_every_port_has_a_pin_and_a_text_label(drawn):
    layout, cell = drawn
    ports = netlist.ports("drivers", load(SIZING))
    for port in ports:
        metal = METALS.get(port, "Metal3")
        pins, labels = texts(layout, cell, PINS[metal]), texts(layout, cell, TEXTS[metal])
        assert port in pins and port in labels, f"{port} has no label on {metal}'s pin and text layers"
        assert covered(layout, cell, PINS[metal], pins[port]), f"{port} has no pin shape under its label"
        assert covered(layout, cell, (PINS[metal][0], 0), pins[port]), f"{port} is labelled off its {metal}"
    found = set()
    for metal in TEXTS:
        found |= set(texts(layout, cell, TEXTS[metal]))
    assert found == set(ports)


def test_outputs_along_the_top_edge_in_bit_order(drawn):
    layout, cell = drawn
    bits = [bit.name for bit in load(SIZING).bits]
    labels = texts(layout, cell, TEXTS["Metal3"])
    xs = [labels[bit].x for bit in bits]
    assert xs == sorted(xs)
    assert len({round(labels[bit].y, 3) for bit in bits}) == 1
    assert all(labels[bit].y > labels[f"{bit}_N"].y for bit in bits)
