"""Drawing helpers that every layout generator shares, run inside KLayout's own Python."""

import pya

from kokon_tune.layout.layers import LAYERS

# corner joints of the substrate ring, where its bars stop short
RING_JOINT = 0.3


class LayoutError(RuntimeError):
    pass


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x1, y1, x2, y2):
        self.cell.shapes(self.layer(name)).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def rect(self, name, x, y, size):
        width, height = size
        self.box(name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def square(self, name, x, y, size):
        self.rect(name, x, y, (size, size))

    def pin(self, metal, text, x1, y1, x2, y2):
        """Pin shape and text on the pin layer, and the same text on the text layer."""
        self.box(f"{metal}.pin", x1, y1, x2, y2)
        label = pya.DText(text, (x1 + x2) / 2, (y1 + y2) / 2)
        self.cell.shapes(self.layer(f"{metal}.pin")).insert(label)
        self.cell.shapes(self.layer(f"{metal}.text")).insert(label)


def pcell(layout, name, parameters):
    cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None:
        raise LayoutError(f"the SG13_dev library has no {name} PCell; set KLAYOUT_PATH to the kit's klayout folder")
    return cell


def tap_ring(layout, top, draw, outer, width, inset):
    """A closed ring of four ptap1 bars along the inside of `outer`, with one Metal1 ring over them.

    Stop the side bars short of the corners and close the ring with plain Activ,
    so that the contacts of two bars never come closer than the contact space.
    The Metal1 ring, drawn `inset` inside the bars, leaves no notch at the joints.
    """
    outer_x1, outer_y1, outer_x2, outer_y2 = outer.left, outer.bottom, outer.right, outer.top
    inner_x1, inner_y1 = outer_x1 + width, outer_y1 + width
    inner_x2, inner_y2 = outer_x2 - width, outer_y2 - width
    joint = RING_JOINT
    bars = [
        (outer_x1, outer_y1, outer_x2 - outer_x1, width),
        (outer_x1, inner_y2, outer_x2 - outer_x1, width),
        (outer_x1, inner_y1 + joint, width, inner_y2 - inner_y1 - 2 * joint),
        (inner_x2, inner_y1 + joint, width, inner_y2 - inner_y1 - 2 * joint),
    ]
    for x, y, w, length in bars:
        bar = pcell(layout, "ptap1", {"w": f"{w:.3f}u", "l": f"{length:.3f}u"})
        top.insert(pya.DCellInstArray(bar.cell_index(), pya.DTrans(x, y)))
    for x in (outer_x1, inner_x2):
        for y in (inner_y1, inner_y2 - joint):
            draw.box("Activ", x, y - 0.01, x + width, y + joint + 0.01)
            draw.box("pSD", x - 0.03, y - 0.01, x + width + 0.03, y + joint + 0.01)
    for x1, y1, x2, y2 in [(outer_x1, outer_y1, outer_x2, inner_y1), (outer_x1, inner_y2, outer_x2, outer_y2),
                           (outer_x1, outer_y1, inner_x1, outer_y2), (inner_x2, outer_y1, outer_x2, outer_y2)]:
        draw.box("Metal1", x1 + inset, y1 + inset, x2 - inset, y2 - inset)
