"""Layout of the comparator at the start sizes and across the optimiser's design space."""

import re
from pathlib import Path

import klayout.db as db
import pytest

from kokon_tune import blocks, netlist
from kokon_tune.layout.layers import DRAWING, PINS, TEXTS
from kokon_tune.sizing import load

REPO = Path(__file__).resolve().parents[1]
SIZING = REPO / "design" / "cdc.toml"
METALS = {"VDD": "Metal1", "VSS": "Metal1"}
BOTTOM = ("VX", "VR")
TOP = ("CLK", "OUTN", "OUTP")

# W and L of each device in um, at the corners of an earlier, wider space and at a long
# pair with a small latch, the neutralisers at the least width and at half the pair's.
# Then the corners of [space.comparator], and the sizes of design/cdc.toml with the
# pair or the latch's length at the ends of the box, where the NAND gates move out
# past the pair's risers or their columns narrow and widen.
CASES = {
    "low": {"input_n": (1.0, 0.45), "neutral_n": (0.3, 0.45), "tail_n": (0.5, 0.45), "latch_n": (0.5, 0.45),
            "latch_p": (0.5, 0.45), "reset_p": (0.5, 0.45), "buffer_n": (0.5, 0.45), "buffer_p": (0.5, 0.45),
            "nand_n": (0.5, 0.45), "nand_p": (0.5, 0.45)},
    "high": {"input_n": (32.0, 4.0), "neutral_n": (16.0, 4.0), "tail_n": (16.0, 0.45), "latch_n": (8.0, 3.0),
             "latch_p": (8.0, 3.0), "reset_p": (4.0, 0.45), "buffer_n": (4.0, 0.45), "buffer_p": (4.0, 0.45),
             "nand_n": (4.0, 0.45), "nand_p": (4.0, 0.45)},
    "long_pair": {"input_n": (24.0, 4.0), "neutral_n": (1.2, 4.0), "tail_n": (16.0, 0.45), "latch_n": (0.5, 0.45),
                  "latch_p": (0.5, 0.45), "reset_p": (0.5, 0.45), "buffer_n": (4.0, 0.45), "buffer_p": (4.0, 0.45),
                  "nand_n": (0.5, 0.45), "nand_p": (0.5, 0.45)},
    "box_low": {"input_n": (6.0, 0.6), "neutral_n": (0.3, 0.6), "tail_n": (0.5, 0.45), "latch_n": (3.0, 0.45),
                "latch_p": (1.0, 0.45), "reset_p": (0.5, 0.45), "buffer_n": (1.0, 0.45), "buffer_p": (1.0, 0.45),
                "nand_n": (0.5, 0.45), "nand_p": (0.5, 0.45)},
    "box_high": {"input_n": (32.0, 1.6), "neutral_n": (16.0, 1.6), "tail_n": (2.0, 0.45), "latch_n": (8.0, 2.5),
                 "latch_p": (4.0, 2.5), "reset_p": (2.5, 0.45), "buffer_n": (3.0, 0.45), "buffer_p": (3.0, 0.45),
                 "nand_n": (2.0, 0.45), "nand_p": (2.0, 0.45)},
    "wide_pair": {"input_n": (32.0, 1.6), "neutral_n": (6.08, 1.6)},
    "narrow_pair": {"input_n": (6.0, 0.6), "neutral_n": (1.14, 0.6)},
    "long_latch": {"latch_n": (3.09, 2.5), "latch_p": (2.2, 2.5)},
    "short_latch": {"latch_n": (3.09, 0.45), "latch_p": (2.2, 0.45)},
}


def sized(path, devices):
    head, table = SIZING.read_text().split("[comparator.devices]\n")
    for name, (width, length) in devices.items():
        table, count = re.subn(rf"^{name} = \{{ w_um = [0-9.]+, l_um = [0-9.]+ \}}",
                               f"{name} = {{ w_um = {width}, l_um = {length} }}", table, count=1, flags=re.M)
        assert count == 1, f"{name} is not in the comparator table of {SIZING}"
    path.write_text(head + "[comparator.devices]\n" + table)
    return path


@pytest.fixture(scope="module", params=["start", *CASES])
def drawn(request, tmp_path_factory, draw_cell):
    folder = tmp_path_factory.mktemp(request.param)
    sizing = SIZING if request.param == "start" else sized(folder / "cdc.toml", CASES[request.param])
    layout, cell = draw_cell("comparator", sizing, folder)
    return layout, cell, blocks.load_comparator(sizing)


def texts(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return {}
    return {shape.text.string: shape.text.position().to_dtype(layout.dbu)
            for shape in cell.shapes(index).each() if shape.is_text()}


def covered(layout, cell, spec, point):
    """Whether a shape of the layer, in the cell or below it, holds the point."""
    index = layout.find_layer(*spec)
    if index is None:
        return False
    shapes = db.Region(cell.begin_shapes_rec(index))
    probe = db.Region(db.DBox(point.x - 0.001, point.y - 0.001, point.x + 0.001, point.y + 0.001).to_itype(layout.dbu))
    return not (shapes & probe).is_empty()


def region(layout, cell, name):
    index = layout.find_layer(*DRAWING[name])
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def channels(layout, cell):
    """Each gate over its channel as (gate net, source and drain nets, box), traced through the wiring to
    the Metal3 labels; a net without a label is None."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    stack = [l2n.make_layer(layout.layer(*DRAWING[name]), name)
             for name in ("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")]
    diffusion = l2n.make_layer(layout.layer(*DRAWING["Activ"]), "Activ") - stack[0]
    l2n.register(diffusion, "diffusion")
    l2n.connect(diffusion)
    l2n.connect(diffusion, stack[1])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower)
        l2n.connect(lower, upper)
    l2n.connect(stack[-1])
    label = l2n.make_text_layer(layout.layer(*TEXTS["Metal3"]), "Metal3.text")
    l2n.connect(stack[-1], label)
    l2n.extract_netlist()

    def name(layer, point):
        net = l2n.probe_net(layer, point)
        return None if net is None else net.name

    found = []
    gates = (region(layout, cell, "GatPoly") & region(layout, cell, "Activ")).merged()
    for polygon in gates.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        y = box.center().y
        sides = (name(diffusion, db.DPoint(box.left - 0.02, y)), name(diffusion, db.DPoint(box.right + 0.02, y)))
        found.append((name(stack[0], box.center()), sides, box))
    return found


def gates_by_net(layout, cell, neutralisers=False):
    """The pair's gates, or the neutralisers' with both sides on CLK, as {port: [gate boxes]}."""
    found = {}
    for gate, sides, box in channels(layout, cell):
        if gate in BOTTOM and (sides == ("CLK", "CLK")) == neutralisers:
            found.setdefault(gate, []).append(box)
    return found


def test_every_port_has_a_pin_and_a_text_label(drawn):
    layout, cell, _ = drawn
    ports = netlist.ports("comparator", load(SIZING))
    for port in ports:
        metal = METALS.get(port, "Metal3")
        pins, labels = texts(layout, cell, PINS[metal]), texts(layout, cell, TEXTS[metal])
        assert port in pins and port in labels, f"{port} has no label on {metal}'s pin and text layers"
        assert covered(layout, cell, PINS[metal], pins[port]), f"{port} has no pin shape under its label"
        assert covered(layout, cell, DRAWING[metal], pins[port]), f"{port} is labelled off its {metal}"
    found = set()
    for metal in TEXTS:
        found |= set(texts(layout, cell, TEXTS[metal]))
    assert found == set(ports)


def test_inputs_at_the_bottom_edge_and_outputs_at_the_top(drawn):
    layout, cell, _ = drawn
    outline = cell.dbbox()
    labels = texts(layout, cell, TEXTS["Metal3"])
    for port in BOTTOM:
        assert labels[port].y - outline.bottom < 1.0, f"{port} is not at the bottom edge"
    for port in TOP:
        assert outline.top - labels[port].y < 1.0, f"{port} is not at the top edge"


def test_the_pair_sides_share_their_finger_count_and_centroid(drawn):
    layout, cell, comparator = drawn
    found = gates_by_net(layout, cell)
    pair = comparator["input_n"]
    assert sorted(found) == sorted(BOTTOM), f"the pair's gates reach {sorted(found)}"
    for port, boxes in found.items():
        assert len(boxes) == pair.fingers, f"{port} has {len(boxes)} fingers, not {pair.fingers}"
        for box in boxes:
            assert abs(box.width() - pair.l_um) < 1e-3, f"a {port} finger is {box.width()} um long"
    centroids = {}
    for port, boxes in found.items():
        area = sum(box.area() for box in boxes)
        centroids[port] = (sum(box.center().x * box.area() for box in boxes) / area,
                           sum(box.center().y * box.area() for box in boxes) / area)
    (x1, y1), (x2, y2) = centroids["VX"], centroids["VR"]
    assert abs(x1 - x2) < 0.01 and abs(y1 - y2) < 0.01, centroids


def test_the_risers_and_devices_mirror_about_the_pair(drawn):
    layout, cell, _ = drawn
    labels = texts(layout, cell, TEXTS["Metal3"])
    axis = (labels["VX"].x + labels["VR"].x) / 2
    pair = db.DBox()
    for boxes in gates_by_net(layout, cell).values():
        for box in boxes:
            pair += box
    assert abs(pair.center().x - axis) < 0.01
    risers = {(round(box.left, 3), round(box.right, 3))
              for box in (polygon.bbox().to_dtype(layout.dbu) for polygon in region(layout, cell, "Metal3").each())}
    assert risers == {(round(2 * axis - right, 3), round(2 * axis - left, 3)) for left, right in risers}
    mirror = db.Trans(db.Trans.M90, round(2 * axis / layout.dbu), 0)
    for name in ("Activ", "GatPoly"):
        shapes = region(layout, cell, name).merged()
        assert (shapes ^ shapes.transformed(mirror)).is_empty(), f"{name} does not mirror about x = {axis:.3f}"


def test_the_neutralisers_stand_beside_their_inputs_in_mirror_image(drawn):
    layout, cell, comparator = drawn
    labels = texts(layout, cell, TEXTS["Metal3"])
    axis = (labels["VX"].x + labels["VR"].x) / 2
    found = gates_by_net(layout, cell, neutralisers=True)
    neutral = comparator["neutral_n"]
    assert sorted(found) == sorted(BOTTOM), f"the neutralisers' gates reach {sorted(found)}"
    for port, boxes in found.items():
        assert len(boxes) == neutral.fingers, f"the {port} neutraliser has {len(boxes)} fingers, not {neutral.fingers}"
        for box in boxes:
            assert abs(box.width() - neutral.l_um) < 1e-3, f"a {port} neutraliser finger is {box.width()} um long"
            assert abs(box.height() - neutral.finger_um) < 1e-3, \
                f"a {port} neutraliser finger is {box.height()} um wide"
    assert all(box.right < axis for box in found["VX"]), "the VX neutraliser is not on VX's side"
    assert all(box.left > axis for box in found["VR"]), "the VR neutraliser is not on VR's side"
    pair = db.DBox()
    for boxes in gates_by_net(layout, cell).values():
        for box in boxes:
            pair += box
    assert all(box.right < pair.left for box in found["VX"]) and all(box.left > pair.right for box in found["VR"])

    def corners(box):
        return round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)

    reflected = {corners(db.DBox(2 * axis - box.right, box.bottom, 2 * axis - box.left, box.top))
                 for box in found["VX"]}
    assert reflected == {corners(box) for box in found["VR"]}
