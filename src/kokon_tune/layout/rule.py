"""Our own layout rule of the capacitor array, checked on the drawn GDS.

The rule reads the units from the layout, traces every bottom plate and top
plate through the drawn wiring to its labelled port, and judges the bits that
the wiring gives, not the map they were drawn from. It needs the klayout
Python module, which the project's environment takes from the kit's Python.
"""

from pathlib import Path

from .. import placement
from .. import sizing as sizing_file
from ..sizing import DUMMY
from .layers import LAYERS, PINS

STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
         "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
POSITION_TOLERANCE_UM = 0.005


class LayoutRuleError(RuntimeError):
    pass


def _import_db():
    try:
        import klayout.db as db
    except ImportError as error:
        raise LayoutRuleError(f"the klayout Python module is missing: {error}") from None
    return db


def _top_cell(layout, path, name):
    cell = layout.cell(name)
    if cell is None:
        raise LayoutRuleError(f"{path}: no cell named {name}")
    return cell


def _mim_instances(db, layout, top):
    """Every instance in the top cell that draws a MIM, with its MIM box in um."""
    mim = layout.find_layer(*LAYERS["MIM"])
    if mim is None:
        return []
    units = []
    for instance in top.each_inst():
        child = layout.cell(instance.cell_index)
        box = child.dbbox_per_layer(mim)
        if box.empty():
            continue
        units.append((child.name, box.transformed(instance.dcplx_trans)))
    return units


def _netlist(db, layout, top):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {}
    for name in STACK:
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            index = layout.layer(*LAYERS[name])
        regions[name] = l2n.make_layer(index, name)
    for name in STACK:
        l2n.connect(regions[name])
    for low, via, high in zip(STACK[0::2], STACK[1::2], STACK[2::2]):
        l2n.connect(regions[low], regions[via])
        l2n.connect(regions[via], regions[high])
    for name, spec in PINS.items():
        index = layout.find_layer(*spec)
        if index is None:
            continue
        texts = l2n.make_text_layer(index, f"{name}.text")
        l2n.connect(regions[name], texts)
    l2n.extract_netlist()
    return l2n, regions


def _net_name(db, l2n, region, x, y):
    net = l2n.probe_net(region, db.DPoint(x, y))
    if net is None:
        return None
    return net.name or net.expanded_name()


def _guard_ring_problems(db, layout, top, array_box):
    activ = layout.find_layer(*LAYERS["Activ"])
    psd = layout.find_layer(*LAYERS["pSD"])
    if activ is None or psd is None:
        return ["no p-tap guard ring: the layout has no Activ or pSD"]
    scale = 1 / layout.dbu
    taps = (db.Region(top.begin_shapes_rec(activ)) & db.Region(top.begin_shapes_rec(psd))).merged()
    inner = db.Box(int(array_box.left * scale), int(array_box.bottom * scale),
                   int(array_box.right * scale), int(array_box.top * scale))
    for polygon in taps.each():
        for hole in range(polygon.holes()):
            hole_polygon = db.Polygon(list(polygon.each_point_hole(hole)))
            if (db.Region(inner) - db.Region(hole_polygon)).is_empty():
                return []
    return ["the p-tap guard ring is not closed around the array"]


def check(gds, sizing_path, cell="cdac"):
    """Problems found on the drawn array, an empty list when the rule holds."""
    db = _import_db()
    gds = Path(gds)
    if not gds.is_file():
        raise LayoutRuleError(f"{gds}: no such layout")
    sizing = sizing_file.load(sizing_path)
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LayoutRuleError(f"{gds}: cannot be read: {error}") from None
    top = _top_cell(layout, gds, cell)
    problems = []

    # units on the grid, all of one cell
    rows, columns = placement.grid_size(sizing)
    instances = _mim_instances(db, layout, top)
    drawn = {}
    for name, box in instances:
        drawn.setdefault((round(box.left, 3), round(box.bottom, 3)), []).append((name, box))
    unit_cells = set()
    positions = {}
    for row in range(rows):
        for column in range(columns):
            x, y = placement.unit_origin(sizing, row, column)
            found = [item for key, items in drawn.items()
                     if abs(key[0] - x) <= POSITION_TOLERANCE_UM and abs(key[1] - y) <= POSITION_TOLERANCE_UM
                     for item in items]
            if len(found) != 1:
                problems.append(f"grid position ({row}, {column}) holds {len(found)} units, not one")
                continue
            name, box = found[0]
            unit_cells.add(name)
            if abs(box.width() - sizing.unit_w_um) > POSITION_TOLERANCE_UM or \
                    abs(box.height() - sizing.unit_l_um) > POSITION_TOLERANCE_UM:
                problems.append(f"unit at ({row}, {column}) is {box.width():.3f} x {box.height():.3f} um")
            positions[(row, column)] = box
    if len(unit_cells) > 1:
        problems.append(f"units are drawn from {len(unit_cells)} different cells: {', '.join(sorted(unit_cells))}")
    on_grid = sum(len(items) for items in drawn.values()) - len(positions)
    if on_grid > len(sizing.bridges):
        problems.append(f"{on_grid} MIM instances lie off the grid, more than the {len(sizing.bridges)} bridges")
    if not positions:
        return problems + ["no unit on the grid"]

    # bits and nodes as the wiring gives them
    l2n, regions = _netlist(db, layout, top)
    centres = {}
    names = {}
    for (row, column), box in positions.items():
        cx, cy = box.center().x, box.center().y
        bottom = _net_name(db, l2n, regions["Metal5"], cx, cy)
        top_plate = _net_name(db, l2n, regions["TopMetal1"], cx, cy)
        if bottom == "VSS" and top_plate == "VSS":
            names[(row, column)] = DUMMY
            continue
        try:
            bit = sizing.bit(bottom)
        except KeyError:
            problems.append(f"unit at ({row}, {column}) has its bottom plate on {bottom}, "
                            f"which is no bit and not a dummy")
            continue
        if top_plate != bit.node:
            problems.append(f"unit at ({row}, {column}) of {bit.name} has its top plate on "
                            f"{top_plate}, not {bit.node}")
        names[(row, column)] = bit.name
        centres.setdefault(bit.name, []).append((cx, cy))
    for bit in sizing.bits:
        drawn_units = len(centres.get(bit.name, []))
        if drawn_units != bit.units:
            problems.append(f"{bit.name} is wired to {drawn_units} units, not {bit.units}")

    # common centroid about the centre of the drawn grid
    boxes = list(positions.values())
    left = min(b.left for b in boxes)
    right = max(b.right for b in boxes)
    bottom_edge = min(b.bottom for b in boxes)
    top_edge = max(b.top for b in boxes)
    centre = ((left + right) / 2, (bottom_edge + top_edge) / 2)
    problems += placement.centroid_problems(centres, centre, sizing.pitch_um)
    problems += placement.edge_problems(names, rows, columns)
    problems += _guard_ring_problems(db, layout, top, db.DBox(left, bottom_edge, right, top_edge))
    return problems
