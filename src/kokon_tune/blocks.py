"""Device sizes of the transistor-level blocks, read from their tables in the sizing file.

Like sizing.py this reads with the standard library only, because the layout
generators run inside KLayout's own Python. Every device is a width and a
length in micrometres. A device wider than one finger is drawn in equal
fingers, each on the 10 nm grid.
"""

import dataclasses
import math
from dataclasses import dataclass
from pathlib import Path

from .sizing import SizingError, read_toml

# widest finger drawn, and the grid and least width of one finger
FINGER_UM = 4.0
FINGER_GRID_UM = 0.01
LEAST_FINGER_UM = 0.3
LEAST_LENGTH_UM = 0.45

SWITCH_DEVICES = ("vx_n", "vx_p", "vr_n", "vr_p", "vy_n", "vyr_n", "kref_n", "kref_p", "cxd_n",
                  "inverter_n", "inverter_p")
DRIVER_DEVICES = ("unit_n", "unit_p")
COMPARATOR_DEVICES = ("input_n", "neutral_n", "tail_n", "latch_n", "latch_p", "reset_p", "buffer_n", "buffer_p",
                      "nand_n", "nand_p")

# how many times each comparator device is drawn: the pair and its two neutralisers, the
# cross-coupled inverters, the four reset devices, two buffer inverters a side and the two NAND gates
COMPARATOR_COPIES = {"input_n": 2, "neutral_n": 2, "tail_n": 1, "latch_n": 2, "latch_p": 2, "reset_p": 4, "buffer_n": 4,
                     "buffer_p": 4, "nand_n": 4, "nand_p": 4}


@dataclass(frozen=True)
class Device:
    """A device of total width w_um, in the fewest fingers unless a count is given."""
    name: str
    w_um: float
    l_um: float
    count: int = 0

    @property
    def fingers(self):
        return self.count or fingers(self.w_um)

    @property
    def finger_um(self):
        return round(self.w_um / self.fingers, 6)

    @property
    def gate_area_um2(self):
        return self.w_um * self.l_um


def fingers(w_um):
    """Fingers of a device of total width w_um, the fewest of at most FINGER_UM each."""
    return max(1, math.ceil(w_um / FINGER_UM - 1e-9))


def paired_fingers(w_um):
    """Fingers of one side of the input pair: an even count, so that the pair interleaves about its centre."""
    return 2 * max(1, math.ceil(w_um / (2 * FINGER_UM) - 1e-9))


def on_finger_grid(w_um, count=None):
    """The total width nearest to w_um whose fingers each lie on the 10 nm grid."""
    count = count or fingers(w_um)
    finger = max(LEAST_FINGER_UM, round(round(w_um / count / FINGER_GRID_UM) * FINGER_GRID_UM, 6))
    return round(finger * count, 6)


@dataclass(frozen=True)
class Hold:
    """The VR hold capacitor, cap_cmim units in parallel."""
    count: int
    w_um: float
    l_um: float


@dataclass(frozen=True)
class Switches:
    path: str
    devices: dict
    hold: Hold

    def __getitem__(self, name):
        return self.devices[name]

    @property
    def gate_area_um2(self):
        """W L of every device drawn; the inverter's sizes serve both SAMPLE's and CHARGE's inverter."""
        inverters = self.devices["inverter_n"].gate_area_um2 + self.devices["inverter_p"].gate_area_um2
        return sum(device.gate_area_um2 for device in self.devices.values()) + inverters


@dataclass(frozen=True)
class Driver:
    """The inverter of one bit, or the pedestal's NAND gate, with its devices' total widths."""
    bit: str
    units: int
    n: Device
    p: Device
    pedestal: bool


@dataclass(frozen=True)
class Drivers:
    path: str
    devices: dict
    bits: tuple
    pedestal: str

    def __getitem__(self, name):
        return self.devices[name]

    def drivers(self):
        """Every bit's driver. A bit of u units takes u times the fingers of the one-unit devices.

        The pedestal bit's gate is a NAND of its inverted input and inverted
        SAMPLE, so its two series n devices have twice an inverter's fingers.
        """
        unit_n, unit_p = self.devices["unit_n"], self.devices["unit_p"]
        out = []
        for bit in self.bits:
            pedestal = bit.name == self.pedestal
            n_count = unit_n.fingers * bit.units * (2 if pedestal else 1)
            p_count = unit_p.fingers * bit.units
            out.append(Driver(bit.name, bit.units,
                              Device(f"{bit.name.lower()}_n", round(unit_n.finger_um * n_count, 6), unit_n.l_um,
                                     n_count),
                              Device(f"{bit.name.lower()}_p", round(unit_p.finger_um * p_count, 6), unit_p.l_um,
                                     p_count),
                              pedestal))
        return out

    @property
    def gate_area_um2(self):
        area = self.devices["unit_n"].gate_area_um2 + self.devices["unit_p"].gate_area_um2
        for driver in self.drivers():
            series = 2 if driver.pedestal else 1
            area += series * (driver.n.gate_area_um2 + driver.p.gate_area_um2)
        return area


@dataclass(frozen=True)
class Comparator:
    path: str
    devices: dict

    def __getitem__(self, name):
        return self.devices[name]

    @property
    def gate_area_um2(self):
        return sum(COMPARATOR_COPIES[name] * device.gate_area_um2 for name, device in self.devices.items())

    @property
    def pair_area_um2(self):
        """W L of one input device, which sets the offset."""
        return self.devices["input_n"].gate_area_um2


def _fail(path, key, problem):
    raise SizingError(f"{path}: {key}: {problem}")


def _length(path, table, key, name):
    value = table.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        _fail(path, f"{key}.{name}", f"must be a finite number, not {value!r}")
    return float(value)


def _device(path, table, prefix, name, split=None):
    key = f"{prefix}.{name}"
    entry = table.get(name)
    if not isinstance(entry, dict):
        _fail(path, key, "missing, or not a table with w_um and l_um")
    unknown = sorted(set(entry) - {"w_um", "l_um"})
    if unknown:
        _fail(path, f"{key}.{unknown[0]}", "unknown key")
    w = _length(path, entry, key, "w_um")
    length = _length(path, entry, key, "l_um")
    if length < LEAST_LENGTH_UM - 1e-9:
        _fail(path, f"{key}.l_um", f"{length} is under the least hv length of {LEAST_LENGTH_UM} um")
    count = split(w) if split else fingers(w)
    if w / count < LEAST_FINGER_UM - 1e-9:
        _fail(path, f"{key}.w_um", f"{w} in {count} fingers is under the least finger of {LEAST_FINGER_UM} um")
    if abs(on_finger_grid(w, count) - w) > 1e-6:
        _fail(path, f"{key}.w_um", f"{w} does not split into {count} fingers on the "
              f"{FINGER_GRID_UM} um grid; {on_finger_grid(w, count):g} does")
    if abs(length / FINGER_GRID_UM - round(length / FINGER_GRID_UM)) > 1e-6:
        _fail(path, f"{key}.l_um", f"{length} is off the {FINGER_GRID_UM} um grid")
    return Device(name, w, length, count if split else 0)


def _devices(path, data, block, names, splits=None):
    table = data.get(block, {}).get("devices") if isinstance(data.get(block), dict) else None
    if not isinstance(table, dict):
        _fail(path, f"{block}.devices", "missing")
    unknown = sorted(set(table) - set(names))
    if unknown:
        _fail(path, f"{block}.devices.{unknown[0]}", "not a device of the cell")
    splits = splits or {}
    return {name: _device(path, table, f"{block}.devices", name, splits.get(name)) for name in names}


def load_switches(path):
    path = Path(path)
    data = read_toml(path)
    devices = _devices(path, data, "switches", SWITCH_DEVICES)
    hold = data["switches"].get("hold")
    if not isinstance(hold, dict):
        _fail(path, "switches.hold", "missing")
    # the layout brings VR up between two units
    count = hold.get("count")
    if isinstance(count, bool) or not isinstance(count, int) or count < 2:
        _fail(path, "switches.hold.count", f"must be a whole number of at least 2, not {count!r}")
    sides = [_length(path, hold, "switches.hold", name) for name in ("w_um", "l_um")]
    for name, side in zip(("w_um", "l_um"), sides):
        if not side > 0 or abs(side / FINGER_GRID_UM - round(side / FINGER_GRID_UM)) > 1e-6:
            _fail(path, f"switches.hold.{name}", f"must be above 0 and on the {FINGER_GRID_UM} um grid, not {side}")
    return Switches(str(path), devices, Hold(count, *sides))


def with_inverter(devices):
    """The one-unit devices, and SAMPLE's inverter drawn as their copy.

    The inverter drives only the pedestal gate's two inputs, and a device of
    its own set the height of the drivers' p row whenever it was the widest.
    """
    return {**devices, "inverter_n": dataclasses.replace(devices["unit_n"], name="inverter_n"),
            "inverter_p": dataclasses.replace(devices["unit_p"], name="inverter_p")}


def load_drivers(path, sizing):
    """The drivers of every bit of `sizing`, the array's sizing from the same file."""
    path = Path(path)
    data = read_toml(path)
    devices = _devices(path, data, "drivers", DRIVER_DEVICES)
    return Drivers(str(path), with_inverter(devices), tuple(sizing.bits), sizing.pedestal)


def load_comparator(path):
    path = Path(path)
    data = read_toml(path)
    return Comparator(str(path), _devices(path, data, "comparator", COMPARATOR_DEVICES, {"input_n": paired_fingers}))
