"""Reader of the sizing file design/cdc.toml.

The sizing file is the one source of every netlist and layout. This module reads
it with the standard library only, because the layout generators run inside
KLayout's own Python, and checks every key that a generator relies on.
"""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

KITS = ("ihp-sg13g2",)
NODES = ("VX", "VY", "VYR")
BIT_NAME = re.compile(r"[BR][0-9]+")
# main bits reach VX or VY, ranging bits VX or VYR
BIT_NODES = {"B": ("VX", "VY"), "R": ("VX", "VYR")}
DUMMY = "D"

# The generator centres wiring on units and bridges, so their sides keep to twice the 5 nm drawing grid
SIDE_GRID_UM = 0.01

# cap_cmim Metal5 enclosure of MIM and Metal5 space between plates over 10 um wide
METAL5_ENCLOSURE_UM = 0.6
WIDE_METAL5_SPACE_UM = 0.6


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Bit:
    name: str
    node: str
    units: int


@dataclass(frozen=True)
class Bridge:
    name: str
    top: str
    bottom: str
    w_um: float
    l_um: float


@dataclass(frozen=True)
class Sizing:
    path: str
    kit: str
    unit_w_um: float
    unit_l_um: float
    bits: tuple
    bridges: tuple
    pitch_um: float
    placement: tuple
    dummy_rings: int
    guard_width_um: float
    guard_space_um: float
    k: float
    pedestal: str
    load: dict

    def bit(self, name):
        for bit in self.bits:
            if bit.name == name:
                return bit
        raise KeyError(name)

    @property
    def rows(self):
        return len(self.placement)

    @property
    def columns(self):
        return len(self.placement[0])

    @property
    def dummy_units(self):
        """Every dummy unit drawn: the ring and the dummies inside the array."""
        ring_rows = self.rows + 2 * self.dummy_rings
        ring_columns = self.columns + 2 * self.dummy_rings
        ring = ring_rows * ring_columns - self.rows * self.columns
        inner = sum(row.count(DUMMY) for row in self.placement)
        return ring + inner


def _fail(path, key, problem):
    raise SizingError(f"{path}: {key}: {problem}")


def _table(path, data, key):
    node = data
    for part in key.split("."):
        if not isinstance(node, dict) or part not in node:
            _fail(path, key, "missing")
        node = node[part]
    if not isinstance(node, dict):
        _fail(path, key, "must be a table")
    return node


def _number(path, table, prefix, name, minimum=0.0):
    key = f"{prefix}.{name}"
    if name not in table:
        _fail(path, key, "missing")
    value = table[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        _fail(path, key, f"must be a number, not {value!r}")
    if not math.isfinite(value) or value <= minimum:
        _fail(path, key, f"must be a finite number above {minimum}, not {value!r}")
    return float(value)


def _side(path, table, prefix, name):
    value = _number(path, table, prefix, name)
    if abs(value / SIDE_GRID_UM - round(value / SIDE_GRID_UM)) > 1e-6:
        _fail(path, f"{prefix}.{name}", f"{value} is off the {SIDE_GRID_UM} um grid of sides")
    return value


def _integer(path, table, prefix, name, minimum=1):
    key = f"{prefix}.{name}"
    if name not in table:
        _fail(path, key, "missing")
    value = table[name]
    if isinstance(value, bool) or not isinstance(value, int) or value < minimum:
        _fail(path, key, f"must be a whole number of at least {minimum}, not {value!r}")
    return value


def _node(path, table, prefix, name):
    key = f"{prefix}.{name}"
    value = table.get(name)
    if value is None:
        _fail(path, key, "missing")
    if value not in NODES:
        _fail(path, key, f"must be one of {', '.join(NODES)}, not {value!r}")
    return value


def read_toml(path, error=None):
    """A TOML file as a dict; an unreadable or garbled file raises `error`, SizingError by default."""
    error = error or SizingError
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as problem:
        raise error(f"{path}: cannot be read: {problem.strerror}") from None
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: not valid TOML: {problem}") from None


def load(path):
    path = Path(path)
    data = read_toml(path)

    # process kit
    kit = data.get("kit")
    if kit is None:
        _fail(path, "kit", "missing")
    if kit not in KITS:
        _fail(path, "kit", f"{kit!r} is not a kit the generators draw for ({', '.join(KITS)})")

    # unit capacitor
    unit = _table(path, data, "unit")
    unit_w = _side(path, unit, "unit", "w_um")
    unit_l = _side(path, unit, "unit", "l_um")

    # bits
    bits_table = _table(path, data, "bits")
    if not bits_table:
        _fail(path, "bits", "holds no bit")
    bits = []
    for name, entry in bits_table.items():
        prefix = f"bits.{name}"
        if not BIT_NAME.fullmatch(name):
            _fail(path, prefix, "a bit is named B or R and its number, such as B7 or R0")
        if not isinstance(entry, dict):
            _fail(path, prefix, "must be a table with node and units")
        node = _node(path, entry, prefix, "node")
        if node not in BIT_NODES[name[0]]:
            _fail(path, f"{prefix}.node", f"a bit of the {'main' if name[0] == 'B' else 'ranging'} array "
                  f"sits on {' or '.join(BIT_NODES[name[0]])}, not {node}")
        bits.append(Bit(name, node, _integer(path, entry, prefix, "units")))

    # bridges
    bridges_table = _table(path, data, "bridges")
    bridges = []
    for name in ("Cs", "Csr"):
        entry = _table(path, data, f"bridges.{name}")
        prefix = f"bridges.{name}"
        top = _node(path, entry, prefix, "top")
        bottom = _node(path, entry, prefix, "bottom")
        if top == bottom:
            _fail(path, prefix, "joins a node to itself")
        bridges.append(Bridge(name, top, bottom, _side(path, entry, prefix, "w_um"),
                              _side(path, entry, prefix, "l_um")))
    extra = sorted(set(bridges_table) - {"Cs", "Csr"})
    if extra:
        _fail(path, f"bridges.{extra[0]}", "unknown bridge")

    # array and placement
    array = _table(path, data, "array")
    pitch = _number(path, array, "array", "pitch_um")
    least_pitch = max(unit_w, unit_l) + 2 * METAL5_ENCLOSURE_UM + WIDE_METAL5_SPACE_UM
    if pitch < least_pitch - 1e-9:
        _fail(path, "array.pitch_um",
              f"{pitch} leaves less than {WIDE_METAL5_SPACE_UM} um between Metal5 plates "
              f"(least pitch {least_pitch:.2f})")
    rows = array.get("placement")
    if not isinstance(rows, list) or not rows or not all(isinstance(r, str) for r in rows):
        _fail(path, "array.placement", "must be a list of rows of bit names")
    placement = tuple(tuple(row.split()) for row in rows)
    if len({len(row) for row in placement}) != 1:
        _fail(path, "array.placement", "rows differ in length")
    names = {bit.name for bit in bits}
    for index, row in enumerate(placement):
        for token in row:
            if token != DUMMY and token not in names:
                _fail(path, f"array.placement[{index}]", f"unknown bit {token!r}")
    for bit in bits:
        placed = sum(row.count(bit.name) for row in placement)
        if placed != bit.units:
            _fail(path, "array.placement", f"{bit.name} has {placed} units, bits.{bit.name}.units is {bit.units}")

    # dummies and guard ring
    dummy = _table(path, data, "dummy")
    rings = _integer(path, dummy, "dummy", "rings")
    guard = _table(path, data, "guard")

    # reference tap and pedestal
    converter = _table(path, data, "converter")
    k = _number(path, converter, "converter", "k")
    if k >= 1:
        _fail(path, "converter.k", f"is a tap of VDD, so it lies below 1, not {k!r}")
    pedestal = converter.get("pedestal")
    if pedestal is None:
        _fail(path, "converter.pedestal", "missing")
    if pedestal not in names or not pedestal.startswith("R"):
        _fail(path, "converter.pedestal", f"must be a bit of the ranging array, not {pedestal!r}")
    if next(b for b in bits if b.name == pedestal).node != "VX":
        _fail(path, "converter.pedestal", f"{pedestal} must sit on VX")

    # loads that the benches put on the array
    load_table = _table(path, data, "load")
    load = {name: _number(path, load_table, "load", name)
            for name in ("sensor_pf", "vx_comparator_ff")}
    return Sizing(
        path=str(path),
        kit=kit,
        unit_w_um=unit_w,
        unit_l_um=unit_l,
        bits=tuple(bits),
        bridges=tuple(bridges),
        pitch_um=pitch,
        placement=placement,
        dummy_rings=rings,
        guard_width_um=_number(path, guard, "guard", "width_um"),
        guard_space_um=_number(path, guard, "guard", "space_um"),
        k=k,
        pedestal=pedestal,
        load=load,
    )
