"""Layout generator of the StrongARM comparator, run by `klayout -zz -r`.

Four rows of the kit's hv PCells stand over each other, mirrored about the
cell's vertical axis with the VX side on the left and the VR side on the right:
the input pair in two rows with a neutraliser beside each input's side, then
the n row of the latch, the tail and the NAND gates, then the p row of the
latch, the reset devices and the NAND gates. Each n device shares a poly sheet
with the p device over it, sources and drains reach Metal2 tracks in the
channels between the rows, and each net climbs on a Metal3 riser, VX and VR to
pins at the bottom edge and CLK, OUTN and OUTP to pins at the top edge. Each
output rises at the outer edge beside its NAND gate and crosses to the other
gate over a VDD shield on the n-tap. A VDD riser inside each NAND gate and the
set buffer's VSS strip screen the outputs from the latch nodes and the pair's
drains, and the NAND gates move out past the pair's risers when the pair is wide.

Usage: klayout -zz -r src/kokon_tune/layout/comparator.py -rd sizing=design/cdc.toml -rd output=build/gds/comparator.gds
"""

import math
import os
import sys
from dataclasses import dataclass, field

import pya

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))

from kokon_tune import blocks  # noqa: E402
from kokon_tune.layout import drawing  # noqa: E402
from kokon_tune.layout.drawing import Drawing, LayoutError, pcell  # noqa: E402
from kokon_tune.layout.layers import LAYERS  # noqa: E402


BOTTOM_PORTS = ("VX", "VR")
TOP_PORTS = ("CLK", "OUTN", "OUTP")
MIRROR = {"VX": "VR", "di_x": "di_r", "latch_x": "latch_r", "OUTN": "OUTP", "nand_outn": "nand_outp",
          "sense_x": "sense_r", "set_x": "set_r", "OUTP_far": "OUTN_far", "clock_x": "clock_r",
          "shield_x": "shield_r"}
MIRROR.update({right: left for left, right in MIRROR.items()})

# Each output is routed as two pieces: its own, from its NAND gate's drains to
# its pin, and a far one from the other NAND gate's hold input, joined over the
# n-tap. The neutralisers' sources and drains reach CLK on a riser each side.
FAR = {"OUTN": "OUTN_far", "OUTP": "OUTP_far"}
NETS = {far: net for net, far in FAR.items()}

# channels from the bottom edge up; a riser spans a range of them
BOTTOM, PAIR_SOURCES, PAIR_GATES, LATCH_SOURCES, LATCH_GATES, LATCH_DRAINS, CROSSING, TOP = range(8)

# rows and columns
RING = 0.5              # p-tap ring width
RING_INSET = 0.08
FLOOR = 0.4             # ring to the lowest track
COLUMN_GAP = 0.3        # Act.b with room for the strips' vias
CLOCK_GAP = 0.6         # between the two reset devices, where CLK's contact stands
WELL_GAP = 1.4          # n to p Activ, the NWell edge 0.62 um from both
OXIDE_CLEAR = 0.27      # TGO.b, and the NWell to the ring
TAP = 1.0               # ntap1 height, NBL.a
TAP_REACH = 0.24        # ntap1 NWell and nBuLay past its Activ
BURIED_CLEAR = 0.5      # NBL.f
TAP_OXIDE_SPACE = 0.3
TAP_METAL_SPACE = 0.2

# wiring
STRIP_FIRST = 0.45      # Activ to the nearest source and drain track
GATE_FIRST = 0.33       # Activ to a gate contact and the nearest gate track
TRACK_WIDTH = 0.28
TRACK_PITCH = 0.6
TRACK_SPACE = 0.3       # end to end on one track
LEAST_TRACK = 0.6       # Metal2's least area of 0.144 um2 (M2.d)
STRIP_WIDTH = 0.21
LEAST_STRIP = 0.6       # a strip that meets no track, for Metal1's least area of 0.09 um2 (M1.d)
GATE_BAR = (0.18, 0.48)
GATE_PAD = (0.25, 0.4)
CONTACT = 0.16
VIA = 0.19
VIA_REACH = 0.15
WIRE = 0.2
CLOCK_CONTACT = 0.25    # P Activ edge to CLK's contact in the gap
CLOCK_STUB = 0.3
SHIELD_FIRST = 0.2      # n-tap edge to the VDD shield under the crossings
SHIELD_INSET = 0.3      # a NAND gate's inner Activ edge to its shield riser
RISER_WIDTH = 0.3
RISER_PITCH = 0.6
PAIR_CLEAR = 0.45       # pair Activ to the risers that pass beside it
PIN_LENGTH = 0.6
GRID = 0.005            # the kit's drawing grid

# An output's tracks are assigned as if they still ran to these slots beside the
# axis, though drawn only out to its risers, so that the latch's and the pair's
# nets keep their tracks and the rows their heights.
AXIS_SLOTS = {"OUTN": -2 * RISER_PITCH, "OUTP": 2 * RISER_PITCH, "OUTN_far": -2 * RISER_PITCH,
              "OUTP_far": 2 * RISER_PITCH}


def um(value):
    return f"{round(value, 4):g}u"


@dataclass
class Part:
    """One PCell, with the net of each strip and of each finger, and its shapes once placed."""
    name: str
    model: str
    device: blocks.Device
    strips: list
    gates: list
    cell: object = None
    move: object = None
    activ: object = None
    strip_boxes: list = field(default_factory=list)
    finger_boxes: list = field(default_factory=list)

    def make(self, layout):
        # The PCell's w is the total width, which it splits over the ng fingers.
        if len(self.strips) != self.device.fingers + 1 or len(self.gates) != self.device.fingers:
            raise LayoutError(f"{self.name}: {len(self.strips)} strip nets and {len(self.gates)} gate nets "
                              f"for {self.device.fingers} fingers")
        self.cell = pcell(layout, self.model, {
            "w": um(self.device.w_um), "l": um(self.device.l_um), "ng": self.device.fingers})
        self.activ = self.cell.dbbox_per_layer(layout.layer(*LAYERS["Activ"]))
        metal = layout.layer(*LAYERS["Metal1"])
        poly = layout.layer(*LAYERS["GatPoly"])
        self.strip_boxes = sorted((shape.dbox for shape in self.cell.shapes(metal).each()), key=lambda box: box.left)
        self.finger_boxes = sorted((shape.dbox for shape in self.cell.shapes(poly).each()), key=lambda box: box.left)
        if len(self.strip_boxes) != self.device.fingers + 1 or len(self.finger_boxes) != self.device.fingers:
            raise LayoutError(f"{self.name}: the {self.model} PCell drew {len(self.strip_boxes)} strips and "
                              f"{len(self.finger_boxes)} fingers for ng={self.device.fingers}")

    @property
    def width(self):
        return self.activ.width()

    @property
    def height(self):
        return self.activ.height()

    def place(self, top, x, y):
        """Put the PCell's Activ corner at (x, y) and move its strips and fingers with it."""
        move = pya.DTrans(x - self.activ.left, y - self.activ.bottom)
        self.move = move
        top.insert(pya.DCellInstArray(self.cell.cell_index(), move))
        self.activ = move * self.activ
        self.strip_boxes = [move * box for box in self.strip_boxes]
        self.finger_boxes = [move * box for box in self.finger_boxes]

    def box_of(self, layout, name):
        return self.move * self.cell.dbbox_per_layer(layout.layer(*LAYERS[name]))

    def strip_nets(self):
        return list(zip(self.strip_boxes, self.strips))

    def finger_nets(self):
        return list(zip(self.finger_boxes, self.gates))


def mirrored(part, name):
    """The same PCell for the other side: nets swapped and read from the right."""
    return Part(name, part.model, part.device, [MIRROR.get(net, net) for net in reversed(part.strips)],
                [MIRROR.get(net, net) for net in reversed(part.gates)])


def interleaved(count, first, second):
    """Sides of `count` fingers in the order A B B A A B B A, so that a pair of strips between them is shared."""
    return [first if (index + 1) // 2 % 2 == 0 else second for index in range(count)]


def alternate(count, source, drain):
    return [source if index % 2 == 0 else drain for index in range(count + 1)]


def pair_row(name, pair, near, far):
    """One row of the input pair: each side's drains on every fourth strip, the tail between them."""
    count = pair.fingers
    drains = {"VX": "di_x", "VR": "di_r"}
    gates = interleaved(count, near, far)
    # every even strip k is the drain of the fingers k - 1 and k, which share a side
    strips = [drains[gates[min(index, count - 1)]] if index % 2 == 0 else "tail" for index in range(count + 1)]
    device = blocks.Device(name, round(pair.finger_um * count, 6), pair.l_um, count)
    return Part(name, "nmosHV", device, strips, gates)


def nand_stacks(comparator):
    """The NAND gate of OUTP as an n stack of set and hold devices in series and a p pair in parallel.

    The n stack's fingers run set, hold, hold, set, so that OUTP, the middle node
    and VSS take every fourth strip; the p fingers follow the same gates.
    """
    n, p = comparator["nand_n"], comparator["nand_p"]
    if n.fingers != p.fingers or abs(n.l_um - p.l_um) > 1e-9:
        raise LayoutError(f"{comparator.path}: nand_n and nand_p share their poly, so they need one length and "
                          f"one finger count, not {n.l_um} um in {n.fingers} and {p.l_um} um in {p.fingers}")
    count = 2 * n.fingers
    gates = interleaved(count, "set_r", "OUTN")
    n_strips = [("OUTP", "nand_outp", "VSS", "nand_outp")[index % 4] for index in range(count + 1)]
    p_strips = alternate(count, "VDD", "OUTP")
    n_part = Part("nand_n_outp", "nmosHV", blocks.Device("nand_n", round(n.finger_um * count, 6), n.l_um, count),
                  n_strips, gates)
    p_part = Part("nand_p_outp", "pmosHV", blocks.Device("nand_p", round(p.finger_um * count, 6), p.l_um, count),
                  p_strips, list(gates))
    return n_part, p_part


def single(name, model, device, source, drain, gate):
    return Part(name, model, device, alternate(device.fingers, source, drain), [gate] * device.fingers)


def resets(comparator):
    """The reset devices of di_x and latch_x, sharing one VDD strip between them."""
    reset = comparator["reset_p"]
    count = 2 * reset.fingers
    strips = ["VDD" if index % 2 else ("di_x", "latch_x")[index // 2 % 2] for index in range(count + 1)]
    device = blocks.Device("reset_p", round(reset.finger_um * count, 6), reset.l_um, count)
    return Part("reset_x", "pmosHV", device, strips, ["CLK"] * count)


@dataclass
class Column:
    """Devices of the n row and the p row over them, whose gates meet in the channel between."""
    n: list
    p: list
    sheet: bool                 # one poly sheet for every finger, else a bar for each finger
    output: str = ""            # an inverter's output, its drains joined on Metal1 across the channel
    x: float = 0.0
    width: float = 0.0

    def span(self, parts):
        return sum(part.width for part in parts) + CLOCK_GAP * (len(parts) - 1)


def inverter(comparator, gate, output):
    """A buffer inverter of the left side in one finger, its output on the outer strip."""
    n, p = comparator["buffer_n"], comparator["buffer_p"]
    if n.fingers != 1 or p.fingers != 1:
        raise LayoutError(f"{comparator.path}: the buffers are drawn in one finger, so buffer_n and buffer_p "
                          f"need at most {blocks.FINGER_UM} um")
    return Column([Part(f"{output}_n", "nmosHV", n, [output, "VSS"], [gate])],
                  [Part(f"{output}_p", "pmosHV", p, [output, "VDD"], [gate])], sheet=True, output=output)


def reflected(column):
    """The column of the right side that mirrors a column of the left."""
    def flip(parts):
        return [mirrored(part, part.name.replace("_x", "_r")) for part in reversed(parts)]

    return Column(flip(column.n), flip(column.p), column.sheet, MIRROR.get(column.output, column.output))


def columns_of(comparator):
    tail = comparator["tail_n"]
    latch_n = single("latch_n_x", "nmosHV", comparator["latch_n"], "di_x", "latch_x", "latch_r")
    latch_p = single("latch_p_x", "pmosHV", comparator["latch_p"], "VDD", "latch_x", "latch_r")
    nand_n, nand_p = nand_stacks(comparator)
    reset = resets(comparator)
    left = [
        Column([mirrored(nand_n, "nand_n_outn")], [mirrored(nand_p, "nand_p_outn")], sheet=False),
        inverter(comparator, "sense_x", "set_x"),
        inverter(comparator, "latch_x", "sense_x"),
        Column([latch_n], [latch_p], sheet=True),
    ]
    centre = Column([single("tail", "nmosHV", tail, "VSS", "tail", "CLK")], [reset, mirrored(reset, "reset_r")],
                    sheet=True)
    right = [reflected(column) for column in reversed(left[1:])]
    return left + [centre] + right + [Column([nand_n], [nand_p], sheet=False)]


def span(points):
    """A track's extent over its vias, at least LEAST_TRACK long."""
    low, high = min(points) - VIA_REACH, max(points) + VIA_REACH
    grow = math.ceil(round(max(0.0, LEAST_TRACK - (high - low)) / 2 / GRID, 6)) * GRID
    return low - grow, high + grow


def assign(points, risers, rail=None, slots=None):
    """Tracks of one side of a channel: {net: index}, {net: (left, right)} and the count.

    Nets that mirror each other share a track when they do not overlap. Mirror
    pairs that cross each other take the tracks nearest the row, nested with the
    first pair outermost, so that both nets of a pair see mirrored neighbours and
    the other tracks stand between them and the next channel. The rail spans the
    whole width. A net with a slot is assigned as if it reached the slot too.
    """
    intervals, held = {}, {}
    slots = slots or {}
    for net, xs in points.items():
        reach = xs + [risers[net]] if net in risers else xs
        if len(reach) > 1 or net in risers:
            intervals[net] = span(reach)
            held[net] = span(reach + [slots[net]]) if net in slots else intervals[net]
    # a net of both sides, such as the tail, runs the same way each side of the axis
    for net, (left, right) in intervals.items():
        if net not in MIRROR and net != rail and net in risers and risers[net] == 0.0:
            intervals[net] = held[net] = (-max(-left, right), max(-left, right))
    units, crossing, seen = [], [], set()
    if rail in points:
        units.append([rail])
        seen.add(rail)
    for net in sorted(intervals, key=lambda name: (min(points[name]), name)):
        if net in seen:
            continue
        partner = MIRROR.get(net)
        if partner in intervals and partner not in seen:
            (a1, a2), (b1, b2) = held[net], held[partner]
            if a2 + TRACK_SPACE <= b1 or b2 + TRACK_SPACE <= a1:
                units.append([net, partner])
            else:
                crossing.append((net, partner))
            seen |= {net, partner}
        else:
            units.append([net])
            seen.add(net)
    if rail in points:
        intervals[rail] = held[rail] = (-1e6, 1e6)
    tracks, index = [], {}
    for unit in units:
        for number in range(len(tracks) + 1):
            if number == len(tracks):
                tracks.append([])
            used = tracks[number]
            if all(held[net][1] + TRACK_SPACE <= left or right + TRACK_SPACE <= held[net][0]
                   for net in unit for left, right in used):
                used.extend(held[net] for net in unit)
                index.update({net: number for net in unit})
                break
    shells = len(crossing)
    index = {net: number + 2 * shells for net, number in index.items()}
    for shell, (near, far) in enumerate(crossing):
        index[near] = shell
        index[far] = 2 * shells - 1 - shell
    return index, intervals, len(tracks) + 2 * shells


def place_risers(wanted, fixed):
    """x of each riser: wanted is [(net, preferred x, channels, direction)], placed in order.

    A riser keeps RISER_PITCH from every other whose channels it shares. The
    left side is placed and the right side mirrors it. A riser moves only
    leftward from its preferred x for a direction of -1, only rightward for 1,
    and to the nearer clear place either way for 0.
    """
    ranges = {net: channels for net, (_, channels) in fixed.items()}
    placed = {net: x for net, (x, _) in fixed.items()}

    def clear(x, channels):
        return all(abs(x - other) >= RISER_PITCH - 1e-9 and abs(x + other) >= RISER_PITCH - 1e-9
                   for net, other in placed.items()
                   if ranges[net][0] <= channels[1] and channels[0] <= ranges[net][1]) \
            and abs(2 * x) >= RISER_PITCH - 1e-9

    for net, preferred, channels, direction in wanted:
        steps = [direction * 0.01 * k for k in range(2000)] if direction else \
            [step for k in range(2000) for step in ((-0.01 * k, 0.01 * k) if k else (0.0,))]
        for step in steps:
            x = round(preferred + step, 2)
            if x < 0 and clear(x, channels):
                break
        else:
            raise LayoutError(f"no place for the riser of {net}")
        placed[net] = x
        ranges[net] = channels
    for net in list(placed):
        if net in MIRROR and MIRROR[net] not in placed:
            placed[MIRROR[net]] = -placed[net]
    return placed


def generate(sizing_path, output):
    comparator = blocks.load_comparator(sizing_path)
    pair = comparator["input_n"]

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("comparator")
    draw = Drawing(layout, top)

    # the pair in two rows, the upper one with its sides swapped
    lower = pair_row("input_lower", pair, "VX", "VR")
    upper = pair_row("input_upper", pair, "VR", "VX")
    neutral_x = single("neutral_x", "nmosHV", comparator["neutral_n"], "clock_x", "clock_x", "VX")
    neutral_r = mirrored(neutral_x, "neutral_r")
    neutrals = [neutral_x, neutral_r]
    columns = columns_of(comparator)
    n_parts = [part for column in columns for part in column.n]
    p_parts = [part for column in columns for part in column.p]
    for part in [lower, upper] + neutrals + n_parts + p_parts:
        part.make(layout)

    # columns from the left, centred on the axis
    for column in columns:
        column.width = max(column.span(column.n), column.span(column.p))
    total = sum(column.width for column in columns) + COLUMN_GAP * (len(columns) - 1)
    x = -total / 2
    for column in columns:
        column.x = x
        x += column.width + COLUMN_GAP
    pair_half = lower.width / 2
    beside = -pair_half - PAIR_CLEAR

    # Move the NAND gates out past the pair's drain risers when the pair is wide,
    # leaving room for their shield risers, or the outputs' tracks would cross them.
    nand_edge = round(beside, 2) - 2 * RISER_PITCH - SHIELD_INSET
    move = max(0.0, columns[0].x + columns[0].width - nand_edge)
    columns[0].x -= move
    columns[-1].x += move

    # strip and gate points of each side of each channel, by column x alone
    def part_x(column, parts, part):
        x = column.x + (column.width - column.span(parts)) / 2
        for other in parts:
            if other is part:
                return x
            x += other.width + CLOCK_GAP

    def strip_xs(part, left):
        return [(left + (box.left + box.right) / 2 - part.activ.left, net) for box, net in part.strip_nets()]

    def finger_xs(part, left):
        return [(left + (box.left + box.right) / 2 - part.activ.left, net) for box, net in part.finger_nets()]

    placements = {}
    for column in columns:
        for parts in (column.n, column.p):
            for part in parts:
                placements[part.name] = part_x(column, parts, part)
    placements[lower.name] = placements[upper.name] = -pair_half

    sides = {"sources_low": strip_xs(lower, -pair_half), "gates_low": finger_xs(lower, -pair_half),
             "gates_high": finger_xs(upper, -pair_half), "strips_low": strip_xs(upper, -pair_half),
             "strips_high": [], "latch_gates": [], "drains": []}
    local = {column.output for column in columns if column.output}
    for part in n_parts:
        sides["strips_high"] += [(x, net) for x, net in strip_xs(part, placements[part.name]) if net not in local]
    for part in p_parts:
        sides["drains"] += [(x, net) for x, net in strip_xs(part, placements[part.name])
                            if net != "VDD" and net not in local]
    contacts = []           # (x, net) of each gate contact in the latch channel
    for column in columns:
        if column.sheet:
            if column.n[0].gates[0] != "CLK":
                contacts.append((column.x + column.width / 2, column.n[0].gates[0]))
        else:
            n_part, p_part = column.n[0], column.p[0]
            for (x, net), (x_p, net_p) in zip(finger_xs(n_part, placements[n_part.name]),
                                              finger_xs(p_part, placements[p_part.name])):
                if abs(x - x_p) > 1e-6 or net != net_p:
                    raise LayoutError(f"{n_part.name} and {p_part.name} do not line up finger for finger")
                contacts.append((x, FAR.get(net, net)))
    sides["latch_gates"] = [(x, net) for x, net in contacts if net not in local]
    channel_of = {"sources_low": PAIR_SOURCES, "gates_low": PAIR_GATES, "gates_high": PAIR_GATES,
                  "strips_low": LATCH_SOURCES, "strips_high": LATCH_SOURCES, "latch_gates": LATCH_GATES,
                  "drains": LATCH_DRAINS}
    points = {}
    for side, items in sides.items():
        points[side] = {}
        for x, net in items:
            points[side].setdefault(net, []).append(x)
    points["drains"]["CLK"] = [0.0]

    # risers: the tail and CLK on the axis, the rest placed on the left and mirrored
    channels = {}
    for side, nets in points.items():
        for net in nets:
            low, high = channels.get(net, (99, -1))
            channels[net] = (min(low, channel_of[side]), max(high, channel_of[side]))
    channels["CLK"] = (LATCH_DRAINS, LATCH_DRAINS)
    for net in BOTTOM_PORTS:
        channels[net] = (BOTTOM, channels[net][1])
    for net in TOP_PORTS:
        channels[net] = (channels[net][0], TOP)
    for net, far in FAR.items():
        channels[far] = channels[net]
    for net in ("clock_x", "clock_r"):
        channels[net] = (PAIR_SOURCES, CROSSING)
    fixed = {"tail": (0.0, channels["tail"]), "CLK": (0.0, channels["CLK"])}
    riser_x = place_risers([
        ("latch_x", -RISER_PITCH, channels["latch_x"], 0),
        ("di_x", beside, channels["di_x"], -1),
        ("VX", beside, channels["VX"], -1),
    ], fixed)

    # the neutralisers outside the inputs' risers, their gates on the inputs' lower gate tracks
    neutral_right = min(riser_x["VX"], riser_x["di_x"]) - PAIR_CLEAR
    placements[neutral_x.name] = neutral_right - neutral_x.width
    placements[neutral_r.name] = -neutral_right
    for part in neutrals:
        for x, net in finger_xs(part, placements[part.name]):
            points["gates_low"][net].append(x)

    # The outputs rise at the outer edges beside their NAND gates, moving only
    # outward past a riser in the way. Swap the right-hand places that
    # place_risers mirrors, so that each output's far riser stands at its own
    # riser's mirror image and both of its risers and its crossing are symmetric
    # about the axis.
    own = points["drains"]["OUTN"]
    riser_x = place_risers([
        ("clock_x", placements[neutral_x.name] - PAIR_CLEAR, channels["clock_x"], -1),
        ("OUTN", sum(own) / len(own), channels["OUTN"], -1),
        ("OUTP_far", min(points["latch_gates"]["OUTP_far"]), channels["OUTP_far"], -1),
    ], {net: (x, channels[net]) for net, x in riser_x.items()})
    riser_x["OUTP"], riser_x["OUTN_far"] = riser_x["OUTN_far"], riser_x["OUTP"]

    # A VDD riser inside each NAND gate screens the outputs' risers and strips
    # from the pair's drain riser, since Magic couples each edge to the nearest
    # facing metal within 8 um.
    shield_reach = (LATCH_SOURCES, CROSSING)
    shield_x = place_risers([("shield_x", columns[0].x + columns[0].width + SHIELD_INSET, shield_reach, 1)],
                            {net: (x, channels[net]) for net, x in riser_x.items()})["shield_x"]
    if max(riser_x["OUTN"], riser_x["OUTP_far"]) > shield_x or shield_x + RISER_PITCH > riser_x["di_x"] + 1e-9:
        raise LayoutError(f"the shield riser at {shield_x} um does not stand between the outputs' risers at "
                          f"{riser_x['OUTN']} and {riser_x['OUTP_far']} um and di_x's at {riser_x['di_x']} um")
    shields = {"shield_x": shield_x, "shield_r": -shield_x}

    # tracks of each side of each channel
    rails = {"strips_high": "VSS"}
    tracks = {}
    for side in points:
        risers = {net: x for net, x in riser_x.items() if net in points[side]}
        tracks[side] = assign(points[side], risers, rails.get(side), AXIS_SLOTS)
    count = {side: max(1, tracks[side][2]) for side in tracks}

    # heights from the bottom up, with room under the neutralisers for their CLK bars
    lowest = RING + FLOOR
    lower_y = lowest + STRIP_FIRST + max((count["sources_low"] - 1) * TRACK_PITCH,
                                         neutral_x.height - lower.height)
    lower_top = lower_y + lower.height
    upper_y = lower_top + 2 * GATE_FIRST + (count["gates_low"] + count["gates_high"] - 1) * TRACK_PITCH
    upper_top = upper_y + upper.height
    n_height = max(part.height for part in n_parts)
    n_far = upper_top + 2 * STRIP_FIRST + (count["strips_low"] + count["strips_high"] - 1) * TRACK_PITCH
    n_top = n_far + n_height
    p_y = n_top + max(WELL_GAP, 2 * GATE_FIRST + (count["latch_gates"] - 1) * TRACK_PITCH)
    p_far = p_y + max(part.height for part in p_parts)

    def track_y(side, net):
        index = tracks[side][0][net]
        return {
            "sources_low": lower_y - STRIP_FIRST - index * TRACK_PITCH,
            "gates_low": lower_top + GATE_FIRST + index * TRACK_PITCH,
            "gates_high": upper_y - GATE_FIRST - index * TRACK_PITCH,
            "strips_low": upper_top + STRIP_FIRST + index * TRACK_PITCH,
            "strips_high": n_far - STRIP_FIRST - index * TRACK_PITCH,
            "latch_gates": n_top + GATE_FIRST + index * TRACK_PITCH,
            "drains": p_far + STRIP_FIRST + index * TRACK_PITCH,
        }[side]

    # transistors
    lower.place(top, -pair_half, lower_y)
    upper.place(top, -pair_half, upper_y)
    for part in neutrals:
        part.place(top, placements[part.name], lower_top - part.height)
    for part in n_parts:
        part.place(top, placements[part.name], n_top - part.height)
    for part in p_parts:
        part.place(top, placements[part.name], p_y)

    oxide = pya.DBox()
    for part in [lower, upper] + neutrals + n_parts + p_parts:
        oxide += part.box_of(layout, "ThickGateOx")
    last_drain = max((track_y("drains", net) for net in tracks["drains"][0]), default=p_far)
    tap_y = max(oxide.top + TAP_OXIDE_SPACE, last_drain + VIA_REACH + TAP_METAL_SPACE)
    tap_top = tap_y + TAP
    tap_centre = tap_y + TAP / 2
    shield_y = tap_y + SHIELD_FIRST
    crossing_y = {net: shield_y + (index + 1) * TRACK_PITCH for index, net in enumerate(("OUTN", "CLK", "OUTP"))}
    p_left = min(part.activ.left for part in p_parts)
    p_right = max(part.activ.right for part in p_parts)

    # Strips out to their tracks, VDD up to the n-tap. The VSS strip of the set
    # buffer beside each NAND gate reaches down past the output's strip, which
    # would otherwise face the latch's di strip below the VSS rail.
    screens = {columns[1].n[0].name: "OUTN", columns[-2].n[0].name: "OUTP"}
    vdd_xs = []
    faces = [(lower, "sources_low", -1), (upper, "strips_low", 1)] + [(part, "strips_high", -1) for part in n_parts] \
        + [(part, "drains", 1) for part in p_parts]
    for part, side, outward in faces:
        index = tracks[side][0]
        start = part.activ.top if outward > 0 else part.activ.bottom
        for box, net in part.strip_nets():
            centre = box.center().x
            if side == "drains" and net == "VDD":
                end = tap_centre
                vdd_xs.append(centre)
            elif net in index:
                end = track_y(side, net)
                draw.square("Via1", centre, end, VIA)
                end += outward * VIA_REACH
                if net == "VSS" and part.name in screens:
                    end = min(end, track_y(side, screens[part.name]) - VIA_REACH)
            elif part.height < LEAST_STRIP and net not in local:
                draw.box("Metal1", box.left, start - outward * part.height, box.right,
                         start + outward * (LEAST_STRIP - part.height))
                continue
            else:
                continue
            draw.box("Metal1", centre - STRIP_WIDTH / 2, start, centre + STRIP_WIDTH / 2, end)

    # each neutraliser's strips down to a CLK bar under it, out to its riser
    stops = {net: [] for net in riser_x}
    for part in neutrals:
        net = part.strips[0]
        y = part.activ.bottom - STRIP_FIRST
        xs = [box.center().x for box in part.strip_boxes]
        for x in xs:
            draw.square("Via1", x, y, VIA)
            draw.box("Metal1", x - STRIP_WIDTH / 2, part.activ.bottom, x + STRIP_WIDTH / 2, y - VIA_REACH)
        left, right = span(xs + [riser_x[net]])
        draw.box("Metal2", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
        stops[net].append(y)

    # gates of the pair and the neutralisers, a contact on each finger and Metal1 out to its track
    gates = [(lower, "gates_low", 1), (upper, "gates_high", -1)] + [(part, "gates_low", 1) for part in neutrals]
    for part, side, outward in gates:
        edge = part.activ.top if outward > 0 else part.activ.bottom
        contact = edge + outward * GATE_FIRST
        for box, net in part.finger_nets():
            centre = box.center().x
            draw.box("GatPoly", box.left, edge + outward * GATE_BAR[0], box.right, edge + outward * GATE_BAR[1])
            draw.square("Cont", centre, contact, CONTACT)
            y = track_y(side, net)
            reach = max(GATE_PAD[1] / 2, abs(y - contact) + VIA_REACH)
            draw.box("Metal1", centre - GATE_PAD[0] / 2, contact - outward * GATE_PAD[1] / 2,
                     centre + GATE_PAD[0] / 2, contact + outward * reach)
            draw.square("Via1", centre, y, VIA)

    # gate sheets and bars between the n and p rows, and their contacts
    sheet_low, sheet_high = n_top + GATE_BAR[0], p_y - GATE_BAR[0]
    for column in columns:
        fingers = [box for part in column.n + column.p for box in part.finger_boxes]
        if column.sheet:
            draw.box("GatPoly", min(box.left for box in fingers), sheet_low,
                     max(box.right for box in fingers), sheet_high)
        else:
            for box in column.n[0].finger_boxes:
                draw.box("GatPoly", box.left, sheet_low, box.right, sheet_high)
    jog_y = (n_top + p_y) / 2
    for x, net in contacts:
        y = jog_y if net in local else track_y("latch_gates", net)
        draw.square("Cont", x, y, CONTACT)
        draw.rect("Metal1", x, y, GATE_PAD)
        if net not in local:
            draw.square("Via1", x, y, VIA)

    # each buffer's drains joined across the channel, and on to the gate beside it
    for column in columns:
        if not column.output:
            continue
        ends = [box.center().x for part in (column.n[0], column.p[0]) for box, net in part.strip_nets()
                if net == column.output]
        if len(ends) != 2 or abs(ends[0] - ends[1]) > 1e-6:
            raise LayoutError(f"the drains of {column.output} do not line up")
        x = ends[0]
        draw.box("Metal1", x - CONTACT / 2, n_top - 0.1, x + CONTACT / 2, p_y + 0.1)
        target = min((x_gate for x_gate, net in contacts if net == column.output), key=lambda x_gate: abs(x_gate - x))
        draw.box("Metal1", min(x, target), jog_y - WIRE / 2, max(x, target), jog_y + WIRE / 2)

    # CLK's contact on a poly stub between the two reset devices, and Metal1 up
    # between them to its track over the p row. Its vias stand there, between the
    # latch nodes' drain tracks at one height, and not in the gap, where latch_r's
    # gate track would pass closer to them than latch_x's.
    clock_y = p_y + CLOCK_CONTACT
    draw.box("GatPoly", -CLOCK_STUB / 2, sheet_high - 0.01, CLOCK_STUB / 2, clock_y + CONTACT / 2 + 0.07)
    draw.square("Cont", 0.0, clock_y, CONTACT)
    draw.rect("Metal1", 0.0, clock_y, GATE_PAD)
    y = track_y("drains", "CLK")
    draw.box("Metal1", -STRIP_WIDTH / 2, clock_y, STRIP_WIDTH / 2, y + VIA_REACH)
    draw.square("Via1", 0.0, y, VIA)

    # VDD on Metal2 over the n-tap, a shield under the crossings
    draw.box("Metal2", p_left, shield_y - TRACK_WIDTH / 2, p_right, shield_y + TRACK_WIDTH / 2)
    for x in vdd_xs:
        draw.square("Via1", x, shield_y, VIA)

    # the shield risers, from the outputs' lowest track up to that VDD track
    low = min(track_y(side, net) for side in tracks for net in FAR if net in tracks[side][0]) - VIA_REACH
    for x in shields.values():
        draw.box("Metal3", x - RISER_WIDTH / 2, low, x + RISER_WIDTH / 2, shield_y + VIA_REACH)
        draw.square("Via2", x, shield_y, VIA)

    # Each output crosses over the shield from its own riser to its far riser, and
    # CLK between them to the neutralisers' risers, all clear of the latch nodes.
    for net, ends in (("OUTN", ("OUTN", "OUTN_far")), ("CLK", ("clock_x", "clock_r")),
                      ("OUTP", ("OUTP_far", "OUTP"))):
        y = crossing_y[net]
        left, right = sorted(riser_x[end] for end in ends)
        draw.box("Metal2", left - VIA_REACH, y - TRACK_WIDTH / 2, right + VIA_REACH, y + TRACK_WIDTH / 2)
        for end in ends:
            stops[end].append(y)
    stops["CLK"].append(crossing_y["CLK"])

    # Metal2 tracks
    for side, (index, intervals, _) in tracks.items():
        for net in index:
            if net == rails.get(side):
                continue
            left, right = intervals[net]
            y = track_y(side, net)
            draw.box("Metal2", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)

    # thick oxide over all rows, one NWell and one pSD over the p row
    draw.box("ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)
    nwell = pya.DBox(p_left - TAP_REACH, tap_y - TAP_REACH, p_right + TAP_REACH, tap_top + TAP_REACH)
    implant = pya.DBox()
    for part in p_parts:
        nwell += part.box_of(layout, "NWell")
        implant += part.box_of(layout, "pSD")
    draw.box("NWell", nwell.left, nwell.bottom, nwell.right, nwell.top)
    draw.box("pSD", implant.left, implant.bottom, implant.right, implant.top)

    # n-tap bar over the p row
    tap = pcell(layout, "ntap1", {"w": um(p_right - p_left), "l": um(TAP)})
    top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(p_left, tap_y)))
    draw.pin("Metal1", "VDD", p_left + 0.3, tap_y + 0.1, p_left + 1.0, tap_top - 0.1)

    # ring around everything drawn so far
    metal = pya.DBox()
    for x in riser_x.values():
        metal += pya.DBox(x - RISER_WIDTH / 2, lowest, x + RISER_WIDTH / 2, tap_top)
    for side, (index, intervals, _) in tracks.items():
        for net in index:
            if net != rails.get(side):
                metal += pya.DBox(intervals[net][0], lowest, intervals[net][1], tap_top)
    inner_left = min(oxide.left - OXIDE_CLEAR, nwell.left - OXIDE_CLEAR, metal.left - OXIDE_CLEAR)
    inner_right = max(oxide.right + OXIDE_CLEAR, nwell.right + OXIDE_CLEAR, metal.right + OXIDE_CLEAR)
    inner_top = tap_top + TAP_REACH + BURIED_CLEAR
    outer = pya.DBox(inner_left - RING, 0.0, inner_right + RING, inner_top + RING)
    drawing.tap_ring(layout, top, draw, outer, RING, RING_INSET)
    draw.pin("Metal1", "VSS", outer.left + RING_INSET, RING_INSET, outer.left + RING - RING_INSET, RING + 1.0)

    # VSS rail in the channel under the n row, down to the ring at both sides
    y = track_y("strips_high", "VSS")
    left, right = outer.left + RING / 2, outer.right - RING / 2
    draw.box("Metal2", left - VIA_REACH, y - TRACK_WIDTH / 2, right + VIA_REACH, y + TRACK_WIDTH / 2)
    for x in (left, right):
        draw.square("Via1", x, y, VIA)

    # risers and port pins
    for net, x in riser_x.items():
        ys = [track_y(side, net) for side in tracks if net in tracks[side][0]] + stops[net]
        for y in ys:
            draw.square("Via2", x, y, VIA)
        # a far riser spans as far down as its output's own riser, and up to the top edge
        if net in FAR.values():
            ys.append(min(track_y(side, NETS[net]) for side in tracks if NETS[net] in tracks[side][0]))
        low = 0.0 if net in BOTTOM_PORTS else min(ys) - VIA_REACH
        high = outer.top if net in TOP_PORTS or net in FAR.values() else max(ys) + VIA_REACH
        draw.box("Metal3", x - RISER_WIDTH / 2, low, x + RISER_WIDTH / 2, high)
        if net in BOTTOM_PORTS:
            draw.pin("Metal3", net, x - RISER_WIDTH / 2, 0.0, x + RISER_WIDTH / 2, PIN_LENGTH)
        elif net in TOP_PORTS:
            draw.pin("Metal3", net, x - RISER_WIDTH / 2, outer.top - PIN_LENGTH, x + RISER_WIDTH / 2, outer.top)

    # origin at the ring's lower left corner
    top.transform(pya.DTrans(pya.DVector(-outer.left, 0.0)))

    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    layout.write(output)
    print(f"wrote {output}: {outer.width():.2f} x {outer.height():.2f} um, {outer.area():.0f} um2")


generate(globals().get("sizing", "design/cdc.toml"), globals().get("output", "build/gds/comparator.gds"))
