"""Layout generator of the bottom-plate drivers, run by `klayout -zz -r`.

Every driver is a column of the kit's hv PCells, its nmos below and its pmos
above, with one poly sheet in the gap between them for the gates. The columns
stand in the bit order of the sizing file, so the outputs rise on Metal3 to the
top edge in that order while the inputs drop on Metal3 to the bottom edge. An
ntap1 rail over the pmos row carries VDD, and a p-tap ring around the cell VSS.

Usage: klayout -zz -r src/kokon_tune/layout/drivers.py -rd sizing=design/cdc.toml -rd output=build/gds/drivers.gds
"""

import os
import sys
from dataclasses import dataclass, field

import pya

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))

from kokon_tune import blocks  # noqa: E402
from kokon_tune import sizing as sizing_file  # noqa: E402
from kokon_tune.layout import drawing  # noqa: E402
from kokon_tune.layout.drawing import Drawing, LayoutError, pcell  # noqa: E402
from kokon_tune.layout.layers import LAYERS  # noqa: E402


# floor plan, from the kit's rules and its PCells
RING = 0.5              # p-tap ring width
COLUMN_SPACE = 0.21     # Act.b
WELL_GAP = 1.24         # nmos to pmos Activ, NW.d1 plus NW.c1
ENDCAP = 0.18           # Gat.c, the PCells' poly past Activ
NMOS_OXIDE = 0.52       # nmos ThickGateOx past Activ across its gates, Gat.c plus TGO.c
PMOS_REACH = 0.62       # pmos ThickGateOx and NWell past Activ, NW.c1
OXIDE_CLEAR = 0.27      # TGO.b
SELECT_SIDE = 0.18      # pSD.c
SELECT_END = 0.4        # pSD.i1
TAP = 1.0               # ntap1 height, NBL.a
TAP_REACH = 0.24        # ntap1 NWell and nBuLay past its Activ
BURIED_CLEAR = 0.5      # NBL.f
RING_INSET = 0.08

# wiring
CONTACT = 0.16
VIA = 0.19
VIA_END = 0.05                  # V1.c1 and V2.c1
WIRE = 0.2
VIA_PAD = (0.21, 0.29)          # Metal1 under a Via1 on a strip, V1.c and V1.c1
GATE_PAD = (0.26, 0.36)         # Metal1 over a gate contact, M1.c1 and M1.d
STACK_PAD = (0.26, 0.56)        # Metal2 between Via1 and Via2, M2.d
LEAST_BAR = 0.75                # Metal2 bar length for M2.d
LOW_DROP = 0.45                 # series bar under the nmos row
UPPER_SHEET = 0.4               # poly over the upper pmos row, for one contact
PIN_LENGTH = 0.5

SAMPLE_N = "sample_n"


def um(value):
    return f"{round(value, 4):g}u"


@dataclass
class Part:
    """One transistor PCell: its nets, and its Activ, strips and fingers once placed."""
    kind: str
    device: blocks.Device
    source: str
    drain: str
    low: str = ""           # net of the strips taken down to a bar under the nmos row
    cell: object = None
    activ: object = None
    strips: list = field(default_factory=list)
    fingers: list = field(default_factory=list)

    def make(self, layout):
        # The PCell's w is the total width, which it splits over the ng fingers.
        self.cell = pcell(layout, self.kind, {
            "w": um(self.device.w_um), "l": um(self.device.l_um), "ng": self.device.fingers})
        self.activ = self.cell.dbbox_per_layer(layout.layer(*LAYERS["Activ"]))
        metal = layout.layer(*LAYERS["Metal1"])
        poly = layout.layer(*LAYERS["GatPoly"])
        strips = sorted((shape.dbox for shape in self.cell.shapes(metal).each()), key=lambda box: box.left)
        fingers = sorted((shape.dbox for shape in self.cell.shapes(poly).each()), key=lambda box: box.left)
        if len(strips) != self.device.fingers + 1 or len(fingers) != self.device.fingers:
            raise LayoutError(f"{self.kind} of {self.device.name} has {len(strips)} strips and "
                              f"{len(fingers)} fingers, not {self.device.fingers + 1} and {self.device.fingers}")
        self.strips = strips
        self.fingers = fingers

    @property
    def width(self):
        return self.activ.width()

    @property
    def height(self):
        return self.activ.height()

    def place(self, top, x, y):
        """Put the PCell's Activ corner at (x, y) and move the strips and fingers with it."""
        move = pya.DTrans(x - self.activ.left, y - self.activ.bottom)
        top.insert(pya.DCellInstArray(self.cell.cell_index(), move))
        self.activ = move * self.activ
        self.strips = [move * box for box in self.strips]
        self.fingers = [move * box for box in self.fingers]

    def nets(self):
        """Each strip with its net: sources on the even strips, drains on the odd ones."""
        return [(box, self.drain if index % 2 else self.source) for index, box in enumerate(self.strips)]


@dataclass
class Gate:
    """An nmos and a pmos whose gates share one poly sheet and one input.

    A pmos of twice the nmos fingers is drawn in two halves, the upper one in a
    second pmos row over the VDD rail, so that both rows keep the nmos width.
    """
    input: str
    n: Part
    p: Part
    upper: Part = None
    output: str = ""        # drain net taken on Metal3 from the nmos bar through the pmos bars
    port: bool = False      # the output goes on to a pin at the top edge

    @property
    def width(self):
        return max(self.n.width, self.p.width)

    def parts(self):
        rows = [(self.n, "n"), (self.p, "p")]
        return rows + [(self.upper, "upper")] if self.upper else rows


def halves(device, fold):
    if not fold or device.fingers % 2:
        return device, None
    half = blocks.Device(device.name, round(device.w_um / 2, 6), device.l_um, device.fingers // 2)
    return half, half


def pmos(device, drain, fold):
    """The pmos of a gate, and its upper half when the pmos rows are folded."""
    lower, upper = halves(device, fold)
    return Part("pmosHV", lower, "VDD", drain), Part("pmosHV", upper, "VDD", drain) if upper else None


def gates_of(drivers, fold):
    """The gates from left to right: one a bit, and the pedestal's NAND in two after SAMPLE's inverter."""
    gates = []
    for driver in drivers.drivers():
        bit = driver.bit
        if not driver.pedestal:
            gates.append(Gate(f"{bit}_N", Part("nmosHV", driver.n, "VSS", bit), *pmos(driver.p, bit, fold),
                              output=bit, port=True))
            continue
        series = f"{bit.lower()}_series"
        gates.append(Gate("SAMPLE", Part("nmosHV", drivers["inverter_n"], "VSS", SAMPLE_N),
                          *pmos(drivers["inverter_p"], SAMPLE_N, fold), output=SAMPLE_N))
        gates.append(Gate(SAMPLE_N, Part("nmosHV", driver.n, "VSS", series, low=series), *pmos(driver.p, bit, fold)))
        gates.append(Gate(f"{bit}_N", Part("nmosHV", driver.n, series, bit, low=series), *pmos(driver.p, bit, fold),
                          output=bit, port=True))
    return gates


def generate(sizing_path, output):
    sizing = sizing_file.load(sizing_path)
    drivers = blocks.load_drivers(sizing_path, sizing)
    fold = drivers["unit_p"].fingers == 2 * drivers["unit_n"].fingers
    gates = gates_of(drivers, fold)

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("drivers")
    draw = Drawing(layout, top)
    for gate in gates:
        for part, _ in gate.parts():
            part.make(layout)

    # rows, from the bottom up
    n_height = max(gate.n.height for gate in gates)
    p_height = max(gate.p.height for gate in gates)
    n_bottom = RING + NMOS_OXIDE + OXIDE_CLEAR
    n_top = n_bottom + n_height
    p_bottom = n_top + WELL_GAP
    p_top = p_bottom + p_height
    gate_y = n_top + WELL_GAP / 2
    low_y = n_bottom - LOW_DROP
    tap_bottom = p_top + PMOS_REACH + OXIDE_CLEAR
    tap_top = tap_bottom + TAP
    if fold:
        upper_bottom = tap_top + PMOS_REACH + OXIDE_CLEAR
        upper_top = upper_bottom + max(gate.upper.height for gate in gates if gate.upper)
        upper_y = upper_top + ENDCAP + UPPER_SHEET / 2
        well_top = upper_top + PMOS_REACH
        ring_top = well_top + OXIDE_CLEAR
    else:
        well_top = tap_top + TAP_REACH
        ring_top = well_top + BURIED_CLEAR

    # columns, the nmos aligned at their gates
    x = RING + PMOS_REACH + OXIDE_CLEAR
    left = x
    for gate in gates:
        gate.n.place(top, x, n_top - gate.n.height)
        gate.p.place(top, x, p_bottom)
        if gate.upper:
            gate.upper.place(top, x, upper_bottom)
        x += gate.width + COLUMN_SPACE
    right = x - COLUMN_SPACE
    ring_right = right + PMOS_REACH + OXIDE_CLEAR
    width = ring_right + RING
    height = ring_top + RING

    # oxide, well and implant over the rows
    draw.box("ThickGateOx", left - PMOS_REACH, n_bottom - NMOS_OXIDE, right + PMOS_REACH, p_top + PMOS_REACH)
    draw.box("NWell", left - PMOS_REACH, p_bottom - PMOS_REACH, right + PMOS_REACH, well_top)
    p_rows = [[gate.p for gate in gates]]
    if fold:
        draw.box("ThickGateOx", left - PMOS_REACH, upper_bottom - PMOS_REACH, right + PMOS_REACH, well_top)
        p_rows.append([gate.upper for gate in gates if gate.upper])
    for row in p_rows:
        draw.box("pSD", min(part.activ.left for part in row) - SELECT_SIDE,
                 min(part.activ.bottom for part in row) - SELECT_END,
                 max(part.activ.right for part in row) + SELECT_SIDE,
                 max(part.activ.top for part in row) + SELECT_END)

    # gate sheets and contacts
    for gate in gates:
        fingers = gate.n.fingers + gate.p.fingers
        gate_x = gate.n.fingers[0].center().x
        draw.box("GatPoly", min(box.left for box in fingers), n_top + ENDCAP,
                 max(box.right for box in fingers), p_bottom - ENDCAP)
        draw.square("Cont", gate_x, gate_y, CONTACT)
        draw.rect("Metal1", gate_x, gate_y, GATE_PAD)
        if gate.upper:
            fingers = gate.upper.fingers
            draw.box("GatPoly", min(box.left for box in fingers), upper_top + ENDCAP,
                     max(box.right for box in fingers), upper_top + ENDCAP + UPPER_SHEET)
            draw.square("Cont", gate_x, upper_y, CONTACT)
            draw.rect("Metal1", gate_x, upper_y, GATE_PAD)

    # sources to the rails, other strips to Metal2 bars
    bars = {}
    for gate in gates:
        for part, row in gate.parts():
            for box, net in part.nets():
                if net == "VSS":
                    draw.box("Metal1", box.left, RING - RING_INSET - 0.1, box.right, box.bottom)
                elif net == "VDD" and row == "p":
                    draw.box("Metal1", box.left, box.top, box.right, tap_bottom + 0.1)
                elif net == "VDD":
                    draw.box("Metal1", box.left, tap_top - 0.1, box.right, box.bottom)
                elif net == part.low:
                    bars.setdefault((net, "low"), []).append((box.center().x, part.activ))
                    draw.box("Metal1", box.left, low_y, box.right, box.bottom)
                else:
                    bars.setdefault((net, row), []).append((box.center().x, part.activ))
    bar_y = {}
    for (net, level), vias in bars.items():
        if level == "low":
            y = low_y
        else:
            y = (max(activ.bottom for _, activ in vias) + min(activ.top for _, activ in vias)) / 2
        bar_y[net, level] = y
        xs = [x_via for x_via, _ in vias]
        x1, x2 = min(xs) - VIA / 2 - VIA_END, max(xs) + VIA / 2 + VIA_END
        stretch = max(0.0, LEAST_BAR - (x2 - x1)) / 2
        draw.box("Metal2", x1 - stretch, y - WIRE / 2, x2 + stretch, y + WIRE / 2)
        for x_via in xs:
            draw.rect("Metal1", x_via, y, VIA_PAD)
            draw.square("Via1", x_via, y, VIA)

    # outputs: nmos bar through the pmos bars on Metal3, and on to the top edge for a port
    for gate in gates:
        if not gate.output:
            continue
        x_line = min(box.center().x for box, net in gate.n.nets() if net == gate.output)
        levels = [bar_y[gate.output, row] for _, row in gate.parts()]
        for y in levels:
            draw.square("Via2", x_line, y, VIA)
        end = height if gate.port else max(levels) + VIA / 2 + VIA_END
        draw.box("Metal3", x_line - WIRE / 2, levels[0] - VIA / 2 - VIA_END, x_line + WIRE / 2, end)
        if gate.port:
            draw.pin("Metal3", gate.output, x_line - WIRE / 2, height - PIN_LENGTH, x_line + WIRE / 2, height)

    # inputs: Metal3 from the bottom edge to the gate contacts, and sample_n up to its upper row
    for gate in gates:
        port = gate.input != SAMPLE_N
        if not (port or gate.upper):
            continue
        gate_x = gate.n.fingers[0].center().x
        stacks = [gate_y, upper_y] if gate.upper else [gate_y]
        for y in stacks:
            draw.square("Via1", gate_x, y, VIA)
            draw.rect("Metal2", gate_x, y, STACK_PAD)
            draw.square("Via2", gate_x, y, VIA)
        bottom = 0 if port else gate_y - VIA / 2 - VIA_END
        draw.box("Metal3", gate_x - WIRE / 2, bottom, gate_x + WIRE / 2, stacks[-1] + VIA / 2 + VIA_END)
        if port:
            draw.pin("Metal3", gate.input, gate_x - WIRE / 2, 0, gate_x + WIRE / 2, PIN_LENGTH)

    # sample_n from the inverter to the pedestal gate
    # Run it on Metal1 from the inverter's nmos drain, since a Metal2 wire in the
    # gap would pass too close to the inverter's own input stack.
    source = next(gate for gate in gates if gate.output == SAMPLE_N)
    follower = next(gate for gate in gates if gate.input == SAMPLE_N)
    drain = next(box for box, net in source.n.nets() if net == SAMPLE_N)
    draw.box("Metal1", drain.left, drain.top, drain.right, gate_y + WIRE / 2)
    draw.box("Metal1", drain.left, gate_y - WIRE / 2, follower.n.fingers[0].center().x, gate_y + WIRE / 2)

    # VDD rail: one ntap1 across the pmos rows
    tap = pcell(layout, "ntap1", {"w": um(right - left), "l": um(TAP)})
    top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(left, tap_bottom)))
    draw.box("Metal1", left, tap_bottom, right, tap_top)
    draw.pin("Metal1", "VDD", left, tap_bottom + 0.1, left + TAP, tap_top - 0.1)

    # substrate ring of four ptap1 bars
    drawing.tap_ring(layout, top, draw, pya.DBox(0, 0, width, height), RING, RING_INSET)
    draw.pin("Metal1", "VSS", RING_INSET, RING_INSET, RING - RING_INSET, RING + 1.0)

    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    layout.write(output)
    print(f"wrote {output}: {width:.2f} x {height:.2f} um, {width * height:.0f} um2")


generate(globals().get("sizing", "design/cdc.toml"), globals().get("output", "build/gds/drivers.gds"))
