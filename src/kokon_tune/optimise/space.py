"""Design space of the array problem, read from the [space] and [kref] tables of the sizing file.

The search moves the unit and the two bridges. Each candidate's k is derived
from them with the equation model, as the largest k on a grid within its
bounds that keeps the 3 pF sensor's highest code over the offset row a guard
below full scale at every locked corner.
"""

import dataclasses
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..model import screens
from ..sizing import METAL5_ENCLOSURE_UM, WIDE_METAL5_SPACE_UM, SizingError, read_toml

# variables and their suggestion steps
VARIABLES = {
    "unit_um": 0.01,
    "cs_um": 0.01,
    "csr_um": 0.01,
}

# grid of the derived k
K_STEP = 0.001


@dataclass(frozen=True)
class Space:
    bounds: dict
    array_area_um2: float
    code_guard: float


@dataclass(frozen=True)
class Kref:
    string_ohm: float
    sensor_max_f: float
    drive_parasitic_f: float
    sample_s: float

    def resistance(self, k):
        """Thevenin resistance of the KREF tap on its string."""
        return k * (1 - k) * self.string_ohm


def _fail(path, key, problem):
    raise SizingError(f"{path}: {key}: {problem}")


def _positive(path, table, prefix, name):
    value = table.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        _fail(path, f"{prefix}.{name}", f"must be a finite number above 0, not {value!r}")
    return float(value)


def load(path):
    path = Path(path)
    data = read_toml(path)

    # design space
    table = data.get("space")
    if not isinstance(table, dict):
        _fail(path, "space", "missing")
    # a sub-table is a block's own space
    unknown = sorted(name for name in set(table) - set(VARIABLES) - {"k", "array_area_um2", "code_guard"}
                     if not isinstance(table[name], dict))
    if unknown:
        _fail(path, f"space.{unknown[0]}", "not a variable of the array problem")
    bounds = {}
    for name in (*VARIABLES, "k"):
        pair = table.get(name)
        if (not isinstance(pair, list) or len(pair) != 2
                or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in pair)):
            _fail(path, f"space.{name}", f"must be a pair of finite numbers [low, high], not {pair!r}")
        if not 0 < pair[0] < pair[1]:
            _fail(path, f"space.{name}", f"needs 0 < low < high, not {pair!r}")
        bounds[name] = (float(pair[0]), float(pair[1]))
    if bounds["k"][1] >= 1:
        _fail(path, "space.k", "k is a tap of VDD, so its bounds lie below 1")
    guard = table.get("code_guard")
    if isinstance(guard, bool) or not isinstance(guard, (int, float)) or not math.isfinite(guard) or guard < 0:
        _fail(path, "space.code_guard", f"must be a finite number of codes, 0 or more, not {guard!r}")
    space = Space(bounds=bounds, array_area_um2=_positive(path, table, "space", "array_area_um2"),
                  code_guard=float(guard))

    # KREF estimate
    kref = data.get("kref")
    if not isinstance(kref, dict):
        _fail(path, "kref", "missing")
    return space, Kref(
        string_ohm=_positive(path, kref, "kref", "string_ohm"),
        sensor_max_f=_positive(path, kref, "kref", "sensor_max_pf") * 1e-12,
        drive_parasitic_f=_positive(path, kref, "kref", "drive_parasitic_pf") * 1e-12,
        sample_s=_positive(path, kref, "kref", "sample_ns") * 1e-9,
    )


def sized(sizing, parameters):
    """The sizing with a point's unit, k and bridges, at the least pitch its unit allows."""
    unit = round(parameters["unit_um"], 3)
    bridges = tuple(dataclasses.replace(bridge, w_um=round(parameters[f"{bridge.name.lower()}_um"], 3),
                                        l_um=round(parameters[f"{bridge.name.lower()}_um"], 3))
                    for bridge in sizing.bridges)
    return dataclasses.replace(
        sizing,
        unit_w_um=unit,
        unit_l_um=unit,
        pitch_um=round(unit + 2 * METAL5_ENCLOSURE_UM + WIDE_METAL5_SPACE_UM, 3),
        bridges=bridges,
        k=round(parameters["k"], 4),
    )


def k_grid(space):
    """Values that k may take, K_STEP apart from the low bound up to the high bound."""
    low, high = space.bounds["k"]
    return np.round(low + K_STEP * np.arange(math.floor(round((high - low) / K_STEP, 6)) + 1), 6)


def derived(space, sizing, parameters, corners, offset_limit, sensor=screens.SENSOR_F):
    """The sizing of a candidate with its derived k, and the sensor's offset span at that k at every corner.

    The guard holds at every corner given. The array problem gives all three
    locked corners, whichever a search judges on.
    """
    missing = sorted(set(VARIABLES) - set(parameters))
    if missing:
        raise ValueError(f"a candidate needs {', '.join(missing)}")
    ks = k_grid(space)
    base = sized(sizing, {**parameters, "k": ks[0]})
    arrays = [(screens.corner_array(base, corner), corner.vdd) for corner in corners]
    full_scale = 2 ** len(arrays[0][0].main) - 1
    found = screens.derive_k(arrays, sensor, ks, full_scale - space.code_guard, offset_limit)
    spans = {corner.name: span for corner, span in zip(corners, found.spans)}
    return dataclasses.replace(base, k=round(found.k, 4)), spans


def parameters_of(sizing):
    """The committed sizing as a point of the space."""
    bridges = {bridge.name: bridge.w_um for bridge in sizing.bridges}
    return {"unit_um": sizing.unit_w_um, "cs_um": bridges["Cs"], "csr_um": bridges["Csr"]}


def on_grid(space, parameters, variables=VARIABLES):
    """The point of the space nearest to parameters, on the suggestion steps counted from each low bound."""
    point = {}
    for name, step in variables.items():
        low, high = space.bounds[name]
        value = low + round((float(parameters[name]) - low) / step) * step
        point[name] = round(min(max(value, low), high), 6)
    return point


def start(space, sizing):
    """Every search's first trial: the committed sizing, or the nearest point of the space."""
    return on_grid(space, parameters_of(sizing))


def write(text, sizing, note, flag="--write"):
    """The sizing file's text with the array candidate `sizing` in it, marked with the run that found it."""
    from . import writing

    unit = writing.number(sizing.unit_w_um)
    text = writing.set_keys(text, "unit", {"w_um": unit, "l_um": unit})
    text = writing.set_keys(text, "array", {"pitch_um": writing.number(sizing.pitch_um)})
    text = writing.set_keys(text, "converter", {"k": writing.number(sizing.k)})
    for bridge in sizing.bridges:
        side = writing.number(bridge.w_um)
        text = writing.set_keys(text, f"bridges.{bridge.name}", {"w_um": side, "l_um": side})
    return writing.mark(text, "unit", note, flag)
