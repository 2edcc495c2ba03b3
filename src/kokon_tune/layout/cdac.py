"""Layout generator of the cdac capacitor array, run by `klayout -zz -r`.

Every unit is one instance of the kit's cmim PCell on a square grid with a full
ring of dummy units, placed from the map in the sizing file. Bottom plates drop
through Via4 onto Metal4 tracks, one track for each bit in a column, which end
on Metal3 buses under the bottom dummy row. Top plates of neighbouring units of
one node are strapped on TopMetal1; the few joins that a common-centroid map
cannot make by abutment, and the ties to the bridges above the array, run on
TopMetal2.

Usage: klayout -zz -r src/kokon_tune/layout/cdac.py -rd sizing=design/cdc.toml -rd output=build/gds/cdac.gds
"""

import os
import sys

import pya

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))

from kokon_tune import placement  # noqa: E402
from kokon_tune import sizing as sizing_file  # noqa: E402
from kokon_tune.layout import drawing  # noqa: E402
from kokon_tune.layout.drawing import LayoutError, pcell  # noqa: E402
from kokon_tune.sizing import DUMMY  # noqa: E402


# cmim PCell geometry around its MIM, for 10.3 um units
METAL5_ENCLOSURE = sizing_file.METAL5_ENCLOSURE_UM
TOPMETAL1_INSET = 0.11

# wiring
STRAP_HALF = 2.0
TRACK_WIDTH = 0.44
TRACK_PITCH = 1.2
TRACK_START = 0.5
BUS_WIDTH = 0.3
BUS_PITCH = 0.65
BUS_START = 0.3
TOPMETAL2_WIDTH = 2.0
VIA = 0.19
VIA_SPACE = 0.26
TOPVIA1 = 0.42
TOPVIA2 = 0.9
LANDING = 2.4


class Drawing(drawing.Drawing):
    def wire(self, name, points, width):
        """Manhattan wire through the points, with square ends half a width long."""
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.box(name, min(x1, x2) - half, min(y1, y2) - half,
                     max(x1, x2) + half, max(y1, y2) + half)

    def label(self, name, text, x, y, size=1.0):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        self.cell.shapes(self.layer(name)).insert(pya.DText(text, x, y))

    def via_pair(self, via, x, y, vertical=True):
        """Two vias along a track, for a connection that survives one bad via."""
        step = (VIA + VIA_SPACE) / 2
        for sign in (-1, 1):
            dx, dy = (0, sign * step) if vertical else (sign * step, 0)
            self.square(via, x + dx, y + dy, VIA)

    def stack(self, x, y, bottom, top):
        """Via stack between two of Metal1 to Metal5 with 1 um pads."""
        metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
        vias = ["Via1", "Via2", "Via3", "Via4"]
        low, high = metals.index(bottom), metals.index(top)
        for index in range(low, high + 1):
            self.square(metals[index], x, y, 1.0)
        for index in range(low, high):
            for dx in (-0.225, 0.225):
                for dy in (-0.225, 0.225):
                    self.square(vias[index], x + dx, y + dy, VIA)

    def top_stack(self, x, y, to_metal5):
        """TopVia2 from TopMetal2 onto a TopMetal1 landing, and TopVia1 on to Metal5."""
        self.square("TopMetal1", x, y, LANDING)
        self.square("TopVia2", x, y, TOPVIA2)
        if to_metal5:
            self.square("TopVia1", x, y, TOPVIA1)


def unit_box(sizing, grid_row, grid_column):
    x, y = placement.unit_origin(sizing, grid_row, grid_column)
    return x, y, x + sizing.unit_w_um, y + sizing.unit_l_um


def expect(condition, problem):
    if not condition:
        raise LayoutError(f"the TopMetal2 routes no longer fit the placement map: {problem}")


def node_of(sizing, name):
    return "VSS" if name == DUMMY else sizing.bit(name).node


def generate(sizing_path, output):
    sizing = sizing_file.load(sizing_path)
    if sizing.dummy_rings != 1:
        raise LayoutError(f"{sizing_path}: dummy.rings: the generator draws one ring, not {sizing.dummy_rings}")
    problems = placement.placement_problems(sizing)
    if problems:
        raise LayoutError(f"{sizing_path}: array.placement breaks the layout rule: " + "; ".join(problems))

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("cdac")
    draw = Drawing(layout, top)
    pitch = sizing.pitch_um
    unit_w, unit_l = sizing.unit_w_um, sizing.unit_l_um
    rows, columns = placement.grid_size(sizing)
    names = placement.grid_map(sizing)
    nodes = {position: node_of(sizing, name) for position, name in names.items()}

    # units
    unit = pcell(layout, "cmim", {"w": f"{unit_w}u", "l": f"{unit_l}u"})
    for (row, column) in names:
        x, y = placement.unit_origin(sizing, row, column)
        top.insert(pya.DCellInstArray(unit.cell_index(), pya.DTrans(x, y)))

    # top plate straps
    for (row, column), node in nodes.items():
        x1, y1, x2, y2 = unit_box(sizing, row, column)
        cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
        right = nodes.get((row, column + 1))
        below = nodes.get((row + 1, column))
        if right == node:
            draw.box("TopMetal1", x2 - TOPMETAL1_INSET - 0.5, cy - STRAP_HALF,
                     x1 + pitch + TOPMETAL1_INSET + 0.5, cy + STRAP_HALF)
        if below == node:
            draw.box("TopMetal1", cx - STRAP_HALF, y1 - pitch + unit_l - TOPMETAL1_INSET - 0.5,
                     cx + STRAP_HALF, y1 + TOPMETAL1_INSET + 0.5)

    # dummy plates to one network on Metal5, tied to their top plates by TopVia1
    for (row, column), node in nodes.items():
        if node != "VSS":
            continue
        x1, y1, x2, y2 = unit_box(sizing, row, column)
        cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
        if nodes.get((row, column + 1)) == "VSS":
            draw.box("Metal5", x2, cy - STRAP_HALF, x1 + pitch, cy + STRAP_HALF)
            draw.square("TopVia1", (x2 + x1 + pitch) / 2, cy, TOPVIA1)
        if nodes.get((row + 1, column)) == "VSS":
            draw.box("Metal5", cx - STRAP_HALF, y1 - pitch + unit_l, cx + STRAP_HALF, y1)
            draw.square("TopVia1", cx, (y1 + y1 - pitch + unit_l) / 2, TOPVIA1)

    # bottom plates: one Metal4 track for each bit in a column, ending on a Metal3 bus
    bit_names = [bit.name for bit in sizing.bits]
    row_height = unit_l + 2 * METAL5_ENCLOSURE
    if BUS_START + len(bit_names) * BUS_PITCH > row_height:
        raise LayoutError(f"{len(bit_names)} buses do not fit under a dummy row of {row_height:.2f} um")
    plate = unit_w + 2 * METAL5_ENCLOSURE
    bus_y = {name: BUS_START + index * BUS_PITCH + BUS_WIDTH / 2 for index, name in enumerate(bit_names)}
    bus_start = {}
    for column in range(columns):
        present = [name for name in bit_names if any(names[(row, column)] == name for row in range(rows))]
        if TRACK_START + len(present) * TRACK_PITCH > plate:
            raise LayoutError(f"column {column} needs {len(present)} tracks, more than fit under a unit")
        for slot, name in enumerate(present):
            x = column * pitch - METAL5_ENCLOSURE + TRACK_START + TRACK_WIDTH / 2 + slot * TRACK_PITCH
            centres = [unit_box(sizing, row, column) for row in range(rows) if names[(row, column)] == name]
            top_y = max((b[1] + b[3]) / 2 for b in centres)
            draw.box("Metal4", x - TRACK_WIDTH / 2, bus_y[name] - BUS_WIDTH / 2 - 0.1,
                     x + TRACK_WIDTH / 2, top_y + 0.5)
            for box in centres:
                draw.via_pair("Via4", x, (box[1] + box[3]) / 2)
            draw.square("Via3", x, bus_y[name], VIA)
            bus_start[name] = min(bus_start.get(name, x), x)

    # guard ring outline
    bridge_row_y = rows * pitch
    inner_x1 = -METAL5_ENCLOSURE - sizing.guard_space_um
    inner_y1 = -METAL5_ENCLOSURE - sizing.guard_space_um
    inner_x2 = (columns - 1) * pitch + unit_w + METAL5_ENCLOSURE + sizing.guard_space_um
    bridge_l = max(b.l_um for b in sizing.bridges)
    inner_y2 = bridge_row_y + bridge_l + METAL5_ENCLOSURE + sizing.guard_space_um
    width = sizing.guard_width_um
    pin_x = inner_x2 + width - BUS_WIDTH / 2

    # buses and their pins at the outer edge of the guard ring
    for name, y in bus_y.items():
        draw.box("Metal3", bus_start[name] - 0.3, y - BUS_WIDTH / 2, pin_x + BUS_WIDTH / 2, y + BUS_WIDTH / 2)
        draw.label("Metal3.pin", name, pin_x, y, size=BUS_WIDTH)

    # bridges above the array: Csr over the first column, Cs where VY rises
    bridge_columns = {"Csr": 0, "Cs": 5}
    landing = {}
    for bridge in sizing.bridges:
        cell = pcell(layout, "cmim", {"w": f"{bridge.w_um}u", "l": f"{bridge.l_um}u"})
        x = bridge_columns[bridge.name] * pitch
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, bridge_row_y)))
        cy = bridge_row_y + bridge.l_um / 2
        # Metal5 tongue that carries the bottom plate out to a TopVia1 landing
        if bridge.name == "Csr":
            lx = x + bridge.w_um + METAL5_ENCLOSURE + 2.4
            draw.box("Metal5", x + bridge.w_um, cy - LANDING / 2 - 0.2, lx + LANDING / 2 + 0.2, cy + LANDING / 2 + 0.2)
        else:
            lx = x - METAL5_ENCLOSURE - 2.5
            draw.box("Metal5", lx - LANDING / 2 - 0.2, cy - LANDING / 2 - 0.2, x, cy + LANDING / 2 + 0.2)
        draw.top_stack(lx, cy, to_metal5=True)
        landing[bridge.name] = (lx, cy)

    def pad_point(row, column, dx, dy):
        x1, y1, _, _ = unit_box(sizing, row, column)
        return x1 + dx, y1 + dy

    def on_pad(point):
        draw.square("TopVia2", point[0], point[1], TOPVIA2)

    half = unit_w / 2
    rings = sizing.dummy_rings

    def grid(array_row, array_column):
        return array_row + rings, array_column + rings

    # VX: from a unit of the top row up to the bridge bottoms
    vx_unit = grid(0, 2)
    expect(nodes[vx_unit] == "VX", f"{vx_unit} is not on VX")
    start = pad_point(*vx_unit, half, half)
    on_pad(start)
    rail_y = landing["Cs"][1]
    draw.wire("TopMetal2", [start, (start[0], rail_y)], TOPMETAL2_WIDTH)
    draw.wire("TopMetal2", [landing["Csr"], landing["Cs"]], TOPMETAL2_WIDTH)
    draw.label("TopMetal2.pin", "VX", start[0], rail_y, size=TOPMETAL2_WIDTH)

    # VY: the upper half joins B0 over the row gap, and rises to the top plate of Cs
    vy_upper, vy_b0 = grid(2, 4), grid(4, 3)
    expect(nodes[vy_upper] == "VY" and names[vy_b0] == "B0", f"{vy_upper} is not on VY or {vy_b0} is not B0")
    a = pad_point(*vy_upper, 1.4, 1.4)
    gap_y = placement.unit_origin(sizing, vy_b0[0] - 1, vy_b0[1])[1] - (pitch - unit_l) / 2
    b = pad_point(*vy_b0, unit_w - 2.3, unit_l - 1.7)
    on_pad(a)
    on_pad(b)
    draw.wire("TopMetal2", [a, (a[0], gap_y), (b[0], gap_y), b], TOPMETAL2_WIDTH)
    riser = grid(1, 4)
    expect(nodes[riser] == "VY", f"{riser} is not on VY")
    c = pad_point(*riser, half, half)
    on_pad(c)
    cs_x = bridge_columns["Cs"] * pitch + half
    cs_y = bridge_row_y + 2.0
    draw.wire("TopMetal2", [c, (cs_x, c[1]), (cs_x, cs_y)], TOPMETAL2_WIDTH)
    on_pad((cs_x, cs_y))
    draw.label("TopMetal2.pin", "VY", cs_x, cs_y - 6.0, size=TOPMETAL2_WIDTH)

    # VYR: the two halves join over the left and bottom dummy rows, and rise to Csr
    vyr_upper, vyr_lower = grid(1, 0), grid(6, 7)
    expect(nodes[vyr_upper] == "VYR" and nodes[vyr_lower] == "VYR", f"{vyr_upper} or {vyr_lower} is not on VYR")
    ring_x = half
    bottom_y = unit_l / 2
    right_x = placement.unit_origin(sizing, 0, vyr_lower[1])[0] + half
    a = pad_point(*vyr_upper, 1.4, half)
    b = pad_point(*vyr_lower, half, 1.6)
    csr_y = bridge_row_y + 2.0
    on_pad(a)
    on_pad(b)
    on_pad((ring_x, csr_y))
    draw.wire("TopMetal2", [a, (ring_x, a[1])], TOPMETAL2_WIDTH)
    draw.wire("TopMetal2", [(ring_x, csr_y), (ring_x, bottom_y), (right_x, bottom_y), b], TOPMETAL2_WIDTH)
    draw.label("TopMetal2.pin", "VYR", ring_x, (rows // 2) * pitch, size=TOPMETAL2_WIDTH)

    # guard ring of four ptap1 bars
    outer_x1, outer_y1 = inner_x1 - width, inner_y1 - width
    outer_x2, outer_y2 = inner_x2 + width, inner_y2 + width
    drawing.tap_ring(layout, top, draw, pya.DBox(outer_x1, outer_y1, outer_x2, outer_y2), width, 0.08)
    draw.label("Metal1.pin", "VSS", outer_x1 + width / 2, (outer_y1 + outer_y2) / 2, size=width * 0.8)

    # dummy network down to the guard ring, on the left and right dummy columns
    ring_x_left = (outer_x1 + inner_x1) / 2
    ring_x_right = (outer_x2 + inner_x2) / 2
    for row in range(2, rows - 2, 3):
        x1, y1, x2, y2 = unit_box(sizing, row, 0)
        cy = (y1 + y2) / 2
        draw.box("Metal5", ring_x_left - 0.5, cy - 0.5, x1, cy + 0.5)
        draw.stack(ring_x_left, cy, "Metal1", "Metal5")
        x1, y1, x2, y2 = unit_box(sizing, row, columns - 1)
        draw.box("Metal5", x2, cy - 0.5, ring_x_right + 0.5, cy + 0.5)
        draw.stack(ring_x_right, cy, "Metal1", "Metal5")

    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    layout.write(output)
    print(f"wrote {output}")


generate(globals().get("sizing", "design/cdc.toml"), globals().get("output", "build/gds/cdac.gds"))
