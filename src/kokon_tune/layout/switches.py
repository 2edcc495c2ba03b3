"""Layout generator of the sampling switches, run by `klayout -zz -r`.

The transistors stand in two rows under the VR hold capacitor, n devices below
and p devices above in one NWell, the n and p device of one switch or inverter
in one column. Sources and drains reach Metal2 tracks in a channel outside
their row, gates reach Metal2 tracks in the channel between the rows, and each
net climbs between them on a Metal3 riser, which for a port runs on down to a
pin at the bottom edge. The hold units sit on a grid two wide over the rows,
their Metal5 bottom plates tied to the substrate ring and their top plates
joined on TopMetal1 where VR comes up between them.

Usage: klayout -zz -r src/kokon_tune/layout/switches.py -rd sizing=design/cdc.toml -rd output=build/gds/switches.gds
"""

import os
import sys

import pya

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))

from kokon_tune import blocks  # noqa: E402
from kokon_tune.layout import drawing  # noqa: E402
from kokon_tune.layout.drawing import LayoutError, pcell  # noqa: E402
from kokon_tune.layout.layers import LAYERS  # noqa: E402


PORTS = ("VX", "VR", "VCM", "VY", "VYR", "CXD", "KREF", "SAMPLE", "CHARGE", "VDD", "VSS")

# Columns from left to right, an n device and a p device in each, given as
# (sizing name, gate, net of the source strips, net of the drain strips).
# The PCell's first strip and every second one are sources. Drains are never
# more than sources, so the switched nodes take them.
COLUMNS = (
    (("vy_n", "SAMPLE", "VSS", "VY"), None),
    (("vyr_n", "SAMPLE", "VSS", "VYR"), None),
    (("inverter_n", "SAMPLE", "VSS", "sample_n"), ("inverter_p", "SAMPLE", "VDD", "sample_n")),
    (("vx_n", "SAMPLE", "VCM", "VX"), ("vx_p", "sample_n", "VCM", "VX")),
    (("vr_n", "SAMPLE", "VCM", "VR"), ("vr_p", "sample_n", "VCM", "VR")),
    (("inverter_n", "CHARGE", "VSS", "charge_n"), ("inverter_p", "CHARGE", "VDD", "charge_n")),
    (("kref_n", "CHARGE", "KREF", "CXD"), ("kref_p", "charge_n", "KREF", "CXD")),
    (("cxd_n", "charge_n", "VSS", "CXD"), None),
)

# Metal3 risers: net, column, and whether it stands over the column or in the gap to its right
RISERS = (
    ("VY", 0, "over"), ("SAMPLE", 0, "gap"), ("VYR", 1, "over"), ("VDD", 2, "over"),
    ("sample_n", 2, "gap"), ("VX", 3, "over"), ("VCM", 3, "gap"), ("VR", 4, "over"),
    ("CHARGE", 5, "gap"), ("KREF", 6, "over"), ("charge_n", 6, "gap"), ("CXD", 7, "over"),
)
HOLD_RISER = "VR"
RAILS = {"n": "VSS", "p": "VDD"}

# rows and columns
# The rows stand 1.4 um apart because the NWell edge between them must keep
# 0.62 um from the actives of both.
COLUMN_GAP = 0.8
ROW_GAP = 1.4
FLOOR = 0.7

# gate contacts, measured out from the gate side of the active
GATE_BAR = (0.18, 0.48)
GATE_CONTACT = 0.33
GATE_PAD = (0.25, 0.4)
CONTACT = 0.16

# Metal2 tracks and Metal3 risers
STRIP_WIDTH = 0.21
TRACK_WIDTH = 0.28
TRACK_PITCH = 0.6
TRACK_CLEAR = 0.45
TRACK_SPACE = 0.3
VIA = 0.19
VIA_REACH = 0.15
RISER_WIDTH = 0.3
RISER_PITCH = 0.6
# Metal2's least area of 0.144 um2 (M2.d) on a track of TRACK_WIDTH
LEAST_TRACK = 0.6

# n-tap bar over the p row
# The ntap1 PCell draws nBuLay with the tap, so keep the bar 1 um tall for NBL.a.
TAP_HEIGHT = 1.0
TAP_OXIDE_SPACE = 0.3
TAP_METAL_SPACE = 0.2
NWELL_TAP = 0.24

# hold capacitor, its VR stack and the substrate ring
# Keep 2 um between the Metal5 plates, so that the VR island fits between them.
PLATE_GAP = 2.0
STRAP = 3.0
STACK_CLEAR = 1.2
PAD = 1.0
TOPVIA1 = 0.42
RING_WIDTH = 1.0
RING_SPACE = 0.5
PIN_LENGTH = 0.6


class Drawing(drawing.Drawing):
    def vias(self, via, x, y):
        """Four vias in a square, for the stacks with 1 um pads."""
        for dx in (-0.225, 0.225):
            for dy in (-0.225, 0.225):
                self.square(via, x + dx, y + dy, VIA)

    def stack(self, x, y, bottom, top):
        metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
        vias = ["Via1", "Via2", "Via3", "Via4"]
        low, high = metals.index(bottom), metals.index(top)
        for index in range(low, high + 1):
            self.square(metals[index], x, y, PAD)
        for index in range(low, high):
            self.vias(vias[index], x, y)


def boxes(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return []
    region = pya.Region(cell.begin_shapes_rec(index)).merged()
    unit = layout.dbu
    return sorted((polygon.bbox().to_dtype(unit) for polygon in region.each()), key=lambda box: box.left)


def layer_box(layout, cell, name):
    return cell.dbbox_per_layer(layout.layer(*LAYERS[name]))


class Transistor:
    """One hv MOS PCell of a row, its strips and fingers in cell coordinates once placed."""

    def __init__(self, layout, spec, size, kind):
        self.name, self.gate, self.source, self.drain = spec
        model = "nmosHV" if kind == "n" else "pmosHV"
        self.cell = pcell(layout, model, {"w": f"{size.w_um:.3f}u", "l": f"{size.l_um:.3f}u", "ng": size.fingers})
        activ = layer_box(layout, self.cell, "Activ")
        self.width = activ.right
        self.finger_width = activ.height()
        self.local_strips = [(box.left, box.right) for box in boxes(layout, self.cell, "Metal1")]
        self.local_fingers = [(box.left, box.right) for box in boxes(layout, self.cell, "GatPoly")]
        if len(self.local_fingers) != size.fingers or len(self.local_strips) != size.fingers + 1:
            raise LayoutError(f"{self.name}: the {model} PCell drew {len(self.local_fingers)} fingers and "
                              f"{len(self.local_strips)} strips for ng={size.fingers}")
        self.x = 0.0
        self.y = 0.0

    @property
    def strips(self):
        """(centre x, net) of each source and drain strip."""
        return [(self.x + (left + right) / 2, self.source if index % 2 == 0 else self.drain)
                for index, (left, right) in enumerate(self.local_strips)]

    @property
    def finger_centres(self):
        return [self.x + (left + right) / 2 for left, right in self.local_fingers]

    @property
    def fingers(self):
        return [(self.x + left, self.x + right) for left, right in self.local_fingers]

    def box_of(self, layout, name):
        return layer_box(layout, self.cell, name).moved(self.x, self.y)


def tracks(intervals):
    """Left-edge assignment of {net: (left, right)} to tracks, track 0 first."""
    ends, assigned = [], {}
    for net, (left, right) in sorted(intervals.items(), key=lambda item: item[1][0]):
        for index, end in enumerate(ends):
            if end + TRACK_SPACE <= left:
                ends[index] = right
                assigned[net] = index
                break
        else:
            assigned[net] = len(ends)
            ends.append(right)
    return assigned, len(ends)


def span(points, reach=VIA_REACH):
    """A track's extent over its vias, at least LEAST_TRACK long so that it keeps Metal2's least area."""
    low, high = min(points) - reach, max(points) + reach
    grow = max(0.0, LEAST_TRACK - (high - low)) / 2
    return low - grow, high + grow


def generate(sizing_path, output):
    switches = blocks.load_switches(sizing_path)
    hold = switches.hold
    if hold.count < 2:
        raise LayoutError(f"{sizing_path}: switches.hold.count: VR comes up between two units, "
                          f"so the generator needs at least two")

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("switches")
    draw = Drawing(layout, top)

    # columns
    rows = {"n": [], "p": []}
    column_edges = []
    x = 0.0
    for n_spec, p_spec in COLUMNS:
        members = []
        for kind, spec in (("n", n_spec), ("p", p_spec)):
            if spec is not None:
                device = Transistor(layout, spec, switches[spec[0]], kind)
                rows[kind].append(device)
                members.append(device)
        width = max(device.width for device in members)
        for device in members:
            device.x = x
        column_edges.append((x, x + width))
        x += width + COLUMN_GAP

    # risers
    riser_x = {}
    for net, column, where in RISERS:
        left, right = column_edges[column]
        riser_x[net] = (left + right) / 2 if where == "over" else right + COLUMN_GAP / 2
    ordered = sorted(riser_x.values())
    for a, b in zip(ordered, ordered[1:]):
        if b - a < RISER_PITCH - 1e-9:
            raise LayoutError(f"two Metal3 risers stand {b - a:.3f} um apart, under the pitch of {RISER_PITCH} um")

    # source and drain tracks of each row's channel
    channel = {}
    for kind, devices in rows.items():
        points = {}
        for device in devices:
            for centre, net in device.strips:
                if net != RAILS[kind]:
                    points.setdefault(net, []).append(centre)
        intervals = {}
        for net, xs in points.items():
            if net in riser_x:
                xs = xs + [riser_x[net]]
            intervals[net] = span(xs)
        assigned, count = tracks(intervals)
        channel[kind] = (intervals, assigned, count)

    # gate segments, one track in each row
    gate_segments = {}
    for kind, devices in rows.items():
        points = {}
        for device in devices:
            points.setdefault(device.gate, []).extend(device.finger_centres)
        segments = {}
        for net, xs in points.items():
            if net not in riser_x:
                raise LayoutError(f"gate net {net} has no riser")
            segments[net] = span(xs + [riser_x[net]])
        ordered = sorted(segments.items(), key=lambda item: item[1][0])
        for (net_a, (_, right)), (net_b, (left, _)) in zip(ordered, ordered[1:]):
            if left - right < TRACK_SPACE - 1e-9:
                raise LayoutError(f"the {kind} gate segments of {net_a} and {net_b} come within {left - right:.3f} um")
        gate_segments[kind] = segments

    # heights: the n row faces up to the gate channel, the p row faces down to it
    n_count, p_count = channel["n"][2], channel["p"][2]
    n_far = FLOOR + TRACK_CLEAR + (n_count - 1) * TRACK_PITCH
    n_edge = n_far + max(device.finger_width for device in rows["n"])
    p_edge = n_edge + ROW_GAP
    p_far = p_edge + max(device.finger_width for device in rows["p"])
    edge = {"n": n_edge, "p": p_edge}
    far = {"n": n_far, "p": p_far}
    outward = {"n": 1, "p": -1}

    def track_y(kind, index):
        return far[kind] - outward[kind] * (TRACK_CLEAR + index * TRACK_PITCH)

    def gate_y(kind, offset):
        return edge[kind] + outward[kind] * offset

    for device in rows["n"]:
        device.y = n_edge - device.finger_width
    for device in rows["p"]:
        device.y = p_edge

    p_left = min(device.x for device in rows["p"])
    p_right = max(device.x + device.width for device in rows["p"])
    oxide_top = max(device.box_of(layout, "ThickGateOx").top for device in rows["p"])
    last_track = track_y("p", p_count - 1)
    tap_y = max(oxide_top + TAP_OXIDE_SPACE, last_track + VIA_REACH + TAP_METAL_SPACE)
    tap_centre = tap_y + TAP_HEIGHT / 2
    rail_y = {"n": -RING_WIDTH / 2, "p": tap_centre}

    # transistors
    for device in rows["n"] + rows["p"]:
        top.insert(pya.DCellInstArray(device.cell.cell_index(), pya.DTrans(device.x, device.y)))

    # strips out to their tracks, or to the ring and the n-tap
    for kind, devices in rows.items():
        _, assigned, _ = channel[kind]
        for device in devices:
            start = device.y if kind == "n" else device.y + device.finger_width
            for centre, net in device.strips:
                if net == RAILS[kind]:
                    end = rail_y[kind]
                else:
                    end = track_y(kind, assigned[net])
                    draw.square("Via1", centre, end, VIA)
                    end -= outward[kind] * VIA_REACH
                draw.box("Metal1", centre - STRIP_WIDTH / 2, start, centre + STRIP_WIDTH / 2, end)

    # source and drain tracks
    for kind in rows:
        intervals, assigned, _ = channel[kind]
        for net, (left, right) in intervals.items():
            y = track_y(kind, assigned[net])
            draw.box("Metal2", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)

    # gate bars, contacts and their track
    for kind, devices in rows.items():
        bar_near, bar_far = gate_y(kind, GATE_BAR[0]), gate_y(kind, GATE_BAR[1])
        y = gate_y(kind, GATE_CONTACT)
        for device in devices:
            fingers = device.fingers
            draw.box("GatPoly", fingers[0][0], bar_near, fingers[-1][1], bar_far)
            for centre in device.finger_centres:
                draw.square("Cont", centre, y, CONTACT)
                draw.box("Metal1", centre - GATE_PAD[0] / 2, y - GATE_PAD[1] / 2,
                         centre + GATE_PAD[0] / 2, y + GATE_PAD[1] / 2)
                draw.square("Via1", centre, y, VIA)
        for net, (left, right) in gate_segments[kind].items():
            draw.box("Metal2", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)

    # thick oxide over both rows, one NWell and one pSD over the p row
    oxide = pya.DBox()
    for device in rows["n"] + rows["p"]:
        oxide += device.box_of(layout, "ThickGateOx")
    draw.box("ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)
    nwell = pya.DBox()
    implant = pya.DBox()
    for device in rows["p"]:
        nwell += device.box_of(layout, "NWell")
        implant += device.box_of(layout, "pSD")
    nwell += pya.DBox(p_left - NWELL_TAP, tap_y - NWELL_TAP, p_right + NWELL_TAP, tap_y + TAP_HEIGHT + NWELL_TAP)
    draw.box("NWell", nwell.left, nwell.bottom, nwell.right, nwell.top)
    draw.box("pSD", implant.left, implant.bottom, implant.right, implant.top)

    # n-tap bar
    tap = pcell(layout, "ntap1", {"w": f"{p_right - p_left:.3f}u", "l": f"{TAP_HEIGHT:.3f}u"})
    top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(p_left, tap_y)))

    block = top.dbbox()

    # risers and port pins
    attach = {}
    for kind in rows:
        intervals, assigned, _ = channel[kind]
        for net in intervals:
            if net in riser_x:
                attach.setdefault(net, []).append(("Via2", track_y(kind, assigned[net])))
        for net in gate_segments[kind]:
            attach.setdefault(net, []).append(("Via2", gate_y(kind, GATE_CONTACT)))
    attach.setdefault("VDD", []).append(("tap", tap_centre))
    stack_y = tap_y + TAP_HEIGHT + STACK_CLEAR
    attach.setdefault(HOLD_RISER, []).append(("stack", stack_y))
    bottom_edge = -RING_WIDTH
    for net, x in riser_x.items():
        if net not in attach:
            raise LayoutError(f"the riser of {net} meets nothing")
        ys = [y for _, y in attach[net]]
        low = bottom_edge if net in PORTS else min(ys) - VIA_REACH
        draw.box("Metal3", x - RISER_WIDTH / 2, low, x + RISER_WIDTH / 2, max(ys) + VIA_REACH)
        for what, y in attach[net]:
            if what == "Via2":
                draw.square("Via2", x, y, VIA)
            elif what == "tap":
                draw.box("Metal2", x - RISER_WIDTH / 2, y - 0.3, x + RISER_WIDTH / 2, y + 0.3)
                draw.square("Via1", x, y, VIA)
                draw.square("Via2", x, y, VIA)
        if net in PORTS:
            draw.pin("Metal3", net, x - RISER_WIDTH / 2, bottom_edge, x + RISER_WIDTH / 2, bottom_edge + PIN_LENGTH)

    # hold units in two columns, VR coming up in the gap between the first two
    unit = pcell(layout, "cmim", {"w": f"{hold.w_um:.3f}u", "l": f"{hold.l_um:.3f}u"})
    plate = layer_box(layout, unit, "Metal5")
    top_plate = layer_box(layout, unit, "TopMetal1")
    pitch_x = plate.width() + PLATE_GAP
    pitch_y = plate.height() + PLATE_GAP
    centre_x = riser_x[HOLD_RISER]
    array_left = centre_x - plate.width() - PLATE_GAP / 2
    array_bottom = RING_SPACE
    places = [(index // 2, index % 2) for index in range(hold.count)]
    plates, tops = {}, {}
    for row, column in places:
        ox = array_left + column * pitch_x - plate.left
        oy = array_bottom + row * pitch_y - plate.bottom
        top.insert(pya.DCellInstArray(unit.cell_index(), pya.DTrans(ox, oy)))
        plates[(row, column)] = plate.moved(ox, oy)
        tops[(row, column)] = top_plate.moved(ox, oy)

    # VR stack and the top plate straps
    if stack_y - STRAP / 2 < tops[(0, 0)].bottom or stack_y + STRAP / 2 > tops[(0, 0)].top:
        raise LayoutError(f"the VR stack at y={stack_y:.2f} does not meet the top plates of the first row")
    draw.stack(centre_x, stack_y, "Metal3", "Metal5")
    draw.square("TopVia1", centre_x, stack_y, TOPVIA1)
    for (row, column), box in tops.items():
        right = tops.get((row, column + 1))
        above = tops.get((row + 1, column))
        if right is not None:
            y = stack_y if row == 0 else box.center().y
            draw.box("TopMetal1", box.right - 1.0, y - STRAP / 2, right.left + 1.0, y + STRAP / 2)
        if above is not None:
            x = box.center().x
            draw.box("TopMetal1", x - STRAP / 2, box.top - 1.0, x + STRAP / 2, above.bottom + 1.0)

    # substrate ring of four ptap1 bars
    array = pya.DBox()
    for box in plates.values():
        array += box
    inner_x1 = min(array.left, block.left) - RING_SPACE
    inner_x2 = max(array.right, block.right) + RING_SPACE
    inner_y1 = 0.0
    inner_y2 = array.top + RING_SPACE
    outer_x1, outer_y1 = inner_x1 - RING_WIDTH, inner_y1 - RING_WIDTH
    outer_x2, outer_y2 = inner_x2 + RING_WIDTH, inner_y2 + RING_WIDTH
    inset = 0.08
    drawing.tap_ring(layout, top, draw, pya.DBox(outer_x1, outer_y1, outer_x2, outer_y2), RING_WIDTH, inset)
    draw.pin("Metal1", "VSS", outer_x1 + inset, outer_y1 + inset, outer_x1 + RING_WIDTH + PIN_LENGTH, inner_y1 - inset)

    # bottom plates down to the ring beside each unit
    for (row, column), box in plates.items():
        y = box.center().y
        if column == 0:
            ring_x = (outer_x1 + inner_x1) / 2
            draw.box("Metal5", ring_x - PAD / 2, y - PAD / 2, box.left + 0.1, y + PAD / 2)
        else:
            ring_x = (outer_x2 + inner_x2) / 2
            draw.box("Metal5", box.right - 0.1, y - PAD / 2, ring_x + PAD / 2, y + PAD / 2)
        draw.stack(ring_x, y, "Metal1", "Metal5")

    # origin at the ring's outer corner
    top.transform(pya.DTrans(pya.DVector(-outer_x1, -outer_y1)))

    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    layout.write(output)
    outline = top.dbbox()
    print(f"wrote {output}, {outline.width():.2f} x {outline.height():.2f} um, {outline.area():.0f} um2")


generate(globals().get("sizing", "design/cdc.toml"), globals().get("output", "build/gds/switches.gds"))
